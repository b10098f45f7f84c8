* ota: macromodel whose output expression has an unbalanced parenthesis

.subckt ota vdd vss inp inn out pb nb
bout out vss v = 1.65 + 1e4*(v(inp) - v(inn)
.ends ota
