* sim_include_control: an included file that holds a control section
.include sim_control.inc
xdut d1 d2 g 0 t r sim_pair
.control
op
.endc
.end
