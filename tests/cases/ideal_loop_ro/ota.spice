* ota: one-pole amplifier behind an output resistance, so the load sets the second pole

.subckt ota vdd vss inp inn out pb nb a0=1e4 f1=100 ro=1k
gfirst vss first inp inn 1
rfirst first vss {a0}
cfirst first vss {1/(6.283185307179586*f1*a0)}
einternal internal vss first vss 1
rout internal out {ro}
.ends ota
