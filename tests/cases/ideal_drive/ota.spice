* ota: transconductor whose output current is clipped at unequal source and sink limits

.subckt ota vdd vss inp inn out pb nb gm=10m source=40u sink=25u
bout vss out i = min(source, max(-sink, gm*v(inp, inn)))
.ends ota
