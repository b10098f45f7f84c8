.subckt garbled SUM TC0 VSS
C1 SUM TC0 1e-15
C2 SUM VSS 2.0e-1x5
.ends garbled
