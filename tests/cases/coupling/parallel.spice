* SUM to TC0 in three pieces, one of them on a piece of an rc extraction
.subckt parallel SUM OUT TC0 VSS
C1 SUM TC0 1e-15
C2 TC0 SUM 0.5f
C3 SUM__2 TC0 2.5e-16
C4 SUM__1 SUM__2 9e-15
C5 SUM VSS 2e-15
C6 SUM 0 1e-15
C7 SUM VCM 4e-16
C8 OUT SUM 3e-16
C9 OUT VSS 1e-14
.ends parallel
