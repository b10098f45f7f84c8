* gate level of sim_include
.param gate_level=1.25
vg g 0 {gate_level}
