* sim_include_models: loads the kit's models through an include
.include /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib
xdut d1 d2 g 0 t r sim_pair
.control
op
.endc
.end
