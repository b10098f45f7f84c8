* a deck with devices and no wiring capacitor
.subckt empty SUM TC0 VCM VSS
X1 SUM TC0 VCM VSS sg13_hv_nmos w=0.6u l=0.6u
.ends empty
