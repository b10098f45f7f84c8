* demux8 of plausible sizes for the layout tests
.subckt demux8 VDD VSS BUS S0 S1 S2 S3 S4 S5 S6 S7 H0 H1 H2 H3 H4 H5 H6 H7
XMINV0N G0N S0 VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
XMINV0P G0N S0 VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
XMBUF0N G0 G0N VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
XMBUF0P G0 G0N VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
XMSWN0 BUS G0 H0 VSS sg13_hv_nmos w=4u l=0.6u ng=1
XMSWP0 BUS G0N H0 VDD sg13_hv_pmos w=8u l=0.5u ng=2
XMDMN0 H0 G0N H0 VSS sg13_hv_nmos w=2u l=0.6u ng=1
XMDMP0 H0 G0 H0 VDD sg13_hv_pmos w=4u l=0.5u ng=1
XCH0_0 H0 VSS cap_cmim w=68u l=68u
XCH0_1 H0 VSS cap_cmim w=68u l=68u
XMINV1N G1N S1 VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
XMINV1P G1N S1 VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
XMBUF1N G1 G1N VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
XMBUF1P G1 G1N VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
XMSWN1 BUS G1 H1 VSS sg13_hv_nmos w=4u l=0.6u ng=1
XMSWP1 BUS G1N H1 VDD sg13_hv_pmos w=8u l=0.5u ng=2
XMDMN1 H1 G1N H1 VSS sg13_hv_nmos w=2u l=0.6u ng=1
XMDMP1 H1 G1 H1 VDD sg13_hv_pmos w=4u l=0.5u ng=1
XCH1_0 H1 VSS cap_cmim w=68u l=68u
XCH1_1 H1 VSS cap_cmim w=68u l=68u
XMINV2N G2N S2 VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
XMINV2P G2N S2 VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
XMBUF2N G2 G2N VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
XMBUF2P G2 G2N VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
XMSWN2 BUS G2 H2 VSS sg13_hv_nmos w=4u l=0.6u ng=1
XMSWP2 BUS G2N H2 VDD sg13_hv_pmos w=8u l=0.5u ng=2
XMDMN2 H2 G2N H2 VSS sg13_hv_nmos w=2u l=0.6u ng=1
XMDMP2 H2 G2 H2 VDD sg13_hv_pmos w=4u l=0.5u ng=1
XCH2_0 H2 VSS cap_cmim w=68u l=68u
XCH2_1 H2 VSS cap_cmim w=68u l=68u
XMINV3N G3N S3 VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
XMINV3P G3N S3 VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
XMBUF3N G3 G3N VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
XMBUF3P G3 G3N VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
XMSWN3 BUS G3 H3 VSS sg13_hv_nmos w=4u l=0.6u ng=1
XMSWP3 BUS G3N H3 VDD sg13_hv_pmos w=8u l=0.5u ng=2
XMDMN3 H3 G3N H3 VSS sg13_hv_nmos w=2u l=0.6u ng=1
XMDMP3 H3 G3 H3 VDD sg13_hv_pmos w=4u l=0.5u ng=1
XCH3_0 H3 VSS cap_cmim w=68u l=68u
XCH3_1 H3 VSS cap_cmim w=68u l=68u
XMINV4N G4N S4 VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
XMINV4P G4N S4 VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
XMBUF4N G4 G4N VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
XMBUF4P G4 G4N VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
XMSWN4 BUS G4 H4 VSS sg13_hv_nmos w=4u l=0.6u ng=1
XMSWP4 BUS G4N H4 VDD sg13_hv_pmos w=8u l=0.5u ng=2
XMDMN4 H4 G4N H4 VSS sg13_hv_nmos w=2u l=0.6u ng=1
XMDMP4 H4 G4 H4 VDD sg13_hv_pmos w=4u l=0.5u ng=1
XCH4_0 H4 VSS cap_cmim w=68u l=68u
XCH4_1 H4 VSS cap_cmim w=68u l=68u
XMINV5N G5N S5 VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
XMINV5P G5N S5 VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
XMBUF5N G5 G5N VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
XMBUF5P G5 G5N VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
XMSWN5 BUS G5 H5 VSS sg13_hv_nmos w=4u l=0.6u ng=1
XMSWP5 BUS G5N H5 VDD sg13_hv_pmos w=8u l=0.5u ng=2
XMDMN5 H5 G5N H5 VSS sg13_hv_nmos w=2u l=0.6u ng=1
XMDMP5 H5 G5 H5 VDD sg13_hv_pmos w=4u l=0.5u ng=1
XCH5_0 H5 VSS cap_cmim w=68u l=68u
XCH5_1 H5 VSS cap_cmim w=68u l=68u
XMINV6N G6N S6 VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
XMINV6P G6N S6 VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
XMBUF6N G6 G6N VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
XMBUF6P G6 G6N VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
XMSWN6 BUS G6 H6 VSS sg13_hv_nmos w=4u l=0.6u ng=1
XMSWP6 BUS G6N H6 VDD sg13_hv_pmos w=8u l=0.5u ng=2
XMDMN6 H6 G6N H6 VSS sg13_hv_nmos w=2u l=0.6u ng=1
XMDMP6 H6 G6 H6 VDD sg13_hv_pmos w=4u l=0.5u ng=1
XCH6_0 H6 VSS cap_cmim w=68u l=68u
XCH6_1 H6 VSS cap_cmim w=68u l=68u
XMINV7N G7N S7 VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
XMINV7P G7N S7 VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
XMBUF7N G7 G7N VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
XMBUF7P G7 G7N VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
XMSWN7 BUS G7 H7 VSS sg13_hv_nmos w=4u l=0.6u ng=1
XMSWP7 BUS G7N H7 VDD sg13_hv_pmos w=8u l=0.5u ng=2
XMDMN7 H7 G7N H7 VSS sg13_hv_nmos w=2u l=0.6u ng=1
XMDMP7 H7 G7 H7 VDD sg13_hv_pmos w=4u l=0.5u ng=1
XCH7_0 H7 VSS cap_cmim w=68u l=68u
XCH7_1 H7 VSS cap_cmim w=68u l=68u
.ends demux8
