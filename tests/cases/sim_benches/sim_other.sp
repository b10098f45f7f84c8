* sim_other: the passives of sim_pair on their own, a cell that no limits file covers
xdut t r 0 sim_passive
vt t 0 dc 0 ac 1
ir 0 r 10u
.control
op
let r_kohm = v(r) / 10e-6 / 1e3
print r_kohm
.endc
.end
