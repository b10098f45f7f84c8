* sim_include: the gate level of sim_pair read from an included file
.include sim_gate.inc
xdut d1 d2 g 0 t r sim_pair
vd1 d1 0 {vdd}
vd2 d2 0 {vdd}
vt t 0 0
ir 0 r 10u
.control
op
let gate_v = v(g)
print gate_v
.endc
.end
