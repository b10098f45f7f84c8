* the smaller coupling first
.subckt order SUM TS3 TC1 P1E_N VREF VSS
C1 SUM TC1 2e-16
C2 SUM P1E_N 5e-16
C3 SUM TS3 7e-16
C4 SUM VSS 1e-15
.ends order
