* the larger coupling first
.subckt order SUM TS3 TC1 P1E_N VREF VSS
C1 TS3 SUM 7e-16
C2 P1E_N SUM 5e-16
C3 TC1 SUM 2e-16
C4 SUM VSS 1e-15
.ends order
