* ota: two-pole amplifier with a stiff output

.subckt ota vdd vss inp inn out pb nb a0=1e4 f1=100 f2=2meg
gfirst vss first inp inn 1
rfirst first vss {a0}
cfirst first vss {1/(6.283185307179586*f1*a0)}
gsecond vss second first vss 1
rsecond second vss 1
csecond second vss {1/(6.283185307179586*f2)}
eout out vss second vss 1
.ends ota
