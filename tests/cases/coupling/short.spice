.subckt short SUM TC0 VSS
C1 SUM TC0
.ends short
