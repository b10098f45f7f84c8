* ota: ideal high-gain amplifier that draws no supply current

.subckt ota vdd vss inp inn out pb nb a0=1e6
eout out vss inp inn {a0}
.ends ota
