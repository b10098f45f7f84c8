* sim_pair: two equal switches and the passives of sim_passive

.subckt sim_pair D1 D2 G S T R
XM1 D1 G S S sg13_hv_nmos w=1u l=1u ng=1 m=1
XM2 D2 G S S sg13_hv_nmos w=1u l=1u ng=1 m=1
XP T R S sim_passive
.ends sim_pair
