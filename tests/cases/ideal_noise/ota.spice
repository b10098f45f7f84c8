* ota: noiseless high-gain amplifier behind an input resistor, whose thermal noise is the only source

.subckt ota vdd vss inp inn out pb nb a0=1e6 rin=100k
rseries inp internal {rin}
eout out vss internal inn {a0}
.ends ota
