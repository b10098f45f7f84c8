* bias: NB is half of a start node, which sits at VDD in the operating point but charges through 1e12 ohm

.subckt bias vdd vss pb nb
rpb vdd pb 1meg
rstart vdd start 1e12
cstart start vss 1u
enb nb vss start vss 0.5
.ends bias
