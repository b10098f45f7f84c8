* sim_include_self: includes itself
.include sim_include_self.sp
xdut d1 d2 g 0 t r sim_pair
.control
op
.endc
.end
