* ota: gain that falls with the distance of OUT from the centre, least at the top of the range

.subckt ota vdd vss inp inn out pb nb a0=1e4 centre=1.5 swing=1.5
bout out vss v = centre + swing*tanh(a0*(v(inp)-v(inn))/swing)
.ends ota
