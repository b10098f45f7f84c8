# sim_pair: the corners of the integrator's limits, and rows on the figures of the sim_pair bench
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 3.0
temp = 125
res = "wcs"
cap = "wcs"

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 3.3
temp = -40
res = "bcs"
cap = "bcs"

# a figure with a row for each bound
[[spec]]
name = "c_ff_low"
figure = "sim_pair.c_ff"
min = 15
unit = "fF"
cell = "sim_pair"

[[spec]]
name = "c_ff_high"
figure = "sim_pair.c_ff"
max = 25
unit = "fF"
cell = "sim_pair"

# both bounds in one row, whose unit stands in place of the one from the figure's name
[[spec]]
name = "mismatch"
figure = "sim_pair.mismatch_pct"
min = -0.5
max = 0.5
unit = "% of I2"
cell = "sim_pair"

[[spec]]
name = "resistance"
figure = "sim_pair.r_kohm"
max = 2.5
unit = "kOhm"
cell = "sim_pair"
stretch = true
at = {vdd = 3.3}

# a figure that the bench does not print, and a row of another bench
[[spec]]
name = "leakage"
figure = "sim_pair.leak_na"
max = 1
unit = "nA"
cell = "sim_pair"

[[spec]]
name = "gate"
figure = "sim_include.gate_v"
min = 1
unit = "V"
cell = "sim_pair"
