* ota: high-gain amplifier with an offset source in series with INP

.subckt ota vdd vss inp inn out pb nb vos=-1m a0=1e6
voffset internal inp {vos}
eout out vss internal inn {a0}
.ends ota
