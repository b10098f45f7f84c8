* bias: divider holding PB at 2.2 V and NB at 0.9 V on 3.3 V

.subckt bias vdd vss pb nb rtop=110k rmid=130k rbottom=90k
rtop vdd pb {rtop}
rmid pb nb {rmid}
rbottom nb vss {rbottom}
.ends bias
