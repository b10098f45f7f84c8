* ota: high-gain amplifier whose supply current rises with OUT

.subckt ota vdd vss inp inn out pb nb a0=1e6 idd=20u slope=10u
eout out vss inp inn {a0}
bsupply vdd vss i = idd + slope*v(out, vss)
.ends ota
