* sim_include_missing: names a file that is not there
.include sim_nothere.inc
xdut d1 d2 g 0 t r sim_pair
.control
op
.endc
.end
