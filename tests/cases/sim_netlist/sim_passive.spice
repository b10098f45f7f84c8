* sim_passive: one MIM unit and one rppd resistor

.subckt sim_passive T R S
XC1 T S cap_cmim w=5u l=5u m=1
XR1 R S S rppd w=0.5u l=5u m=1
.ends sim_passive
