* ota: gain that falls with the distance of OUT from the centre, least at the bottom of the range

.subckt ota vdd vss inp inn out pb nb a0=3e4 centre=1.8 swing=1.5
bout out vss v = centre + swing*tanh(a0*(v(inp)-v(inn))/swing)
.ends ota
