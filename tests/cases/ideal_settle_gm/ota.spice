* ota: transconductor with a resistive output, so the load sets the time constant

.subckt ota vdd vss inp inn out pb nb gm=200u ro=100meg
gout vss out inp inn {gm}
rout out vss {ro}
.ends ota
