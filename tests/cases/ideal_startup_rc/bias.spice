* bias: NB follows VDD through a divider and a capacitor

.subckt bias vdd vss pb nb rtop=200k rbottom=200k cnb=100p
rpb vdd pb 1meg
rtop vdd nb {rtop}
rbottom nb vss {rbottom}
cnb nb vss {cnb}
.ends bias
