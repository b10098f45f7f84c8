* ota: one-pole amplifier with a stiff output

.subckt ota vdd vss inp inn out pb nb a0=1e4 tau=10m
gfirst vss first inp inn 1
rfirst first vss {a0}
cfirst first vss {tau/a0}
eout out vss first vss 1
.ends ota
