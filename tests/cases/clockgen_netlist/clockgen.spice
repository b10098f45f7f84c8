* clockgen: non-overlapping phases, capture flops of code, direction and reset
* written by luabias size spec/bias_dac.toml from templates/clockgen.spice.j2

.subckt clockgen VDD VSS CLK RST UP B0 B1 B2 B3 P1 P2 P1E P2E SEL0 SEL1 SEL2 SEL3 UPQ RSW

* clock input
XMNCLKN CLKN CLK VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMPCLKN CLKN CLK VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMNCLKP CLKP CLKN VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMPCLKP CLKP CLKN VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1

* delayed clock, which sets the gap between the phases
XMNCLK_S1 CLK_S1 CLKP VSS VSS sg13_hv_nmos w=0.6u l=4.0u ng=1
XMPCLK_S1 CLK_S1 CLKP VDD VDD sg13_hv_pmos w=1.2u l=4.0u ng=1
XMNCLK_S2 CLK_S2 CLK_S1 VSS VSS sg13_hv_nmos w=0.6u l=4.0u ng=1
XMPCLK_S2 CLK_S2 CLK_S1 VDD VDD sg13_hv_pmos w=1.2u l=4.0u ng=1
XMNCLK_S3 CLK_S3 CLK_S2 VSS VSS sg13_hv_nmos w=0.6u l=4.0u ng=1
XMPCLK_S3 CLK_S3 CLK_S2 VDD VDD sg13_hv_pmos w=1.2u l=4.0u ng=1
XMNCLK_S4 CLK_S4 CLK_S3 VSS VSS sg13_hv_nmos w=0.6u l=4.0u ng=1
XMPCLK_S4 CLK_S4 CLK_S3 VDD VDD sg13_hv_pmos w=1.2u l=4.0u ng=1
XMNCLK_S5 CLK_S5 CLK_S4 VSS VSS sg13_hv_nmos w=0.6u l=4.0u ng=1
XMPCLK_S5 CLK_S5 CLK_S4 VDD VDD sg13_hv_pmos w=1.2u l=4.0u ng=1
XMNCLK_S6 CLK_S6 CLK_S5 VSS VSS sg13_hv_nmos w=0.6u l=4.0u ng=1
XMPCLK_S6 CLK_S6 CLK_S5 VDD VDD sg13_hv_pmos w=1.2u l=4.0u ng=1
XMNCLK_S7 CLK_S7 CLK_S6 VSS VSS sg13_hv_nmos w=0.6u l=4.0u ng=1
XMPCLK_S7 CLK_S7 CLK_S6 VDD VDD sg13_hv_pmos w=1.2u l=4.0u ng=1
XMNCLK_S8 CLK_S8 CLK_S7 VSS VSS sg13_hv_nmos w=0.6u l=4.0u ng=1
XMPCLK_S8 CLK_S8 CLK_S7 VDD VDD sg13_hv_pmos w=1.2u l=4.0u ng=1
XMNCLK_S9 CLK_S9 CLK_S8 VSS VSS sg13_hv_nmos w=0.6u l=4.0u ng=1
XMPCLK_S9 CLK_S9 CLK_S8 VDD VDD sg13_hv_pmos w=1.2u l=4.0u ng=1
XMNCLK_S10 CLK_S10 CLK_S9 VSS VSS sg13_hv_nmos w=0.6u l=4.0u ng=1
XMPCLK_S10 CLK_S10 CLK_S9 VDD VDD sg13_hv_pmos w=1.2u l=4.0u ng=1
XMNCLK_S11 CLK_S11 CLK_S10 VSS VSS sg13_hv_nmos w=0.6u l=4.0u ng=1
XMPCLK_S11 CLK_S11 CLK_S10 VDD VDD sg13_hv_pmos w=1.2u l=4.0u ng=1
XMNCLK_S12 CLK_S12 CLK_S11 VSS VSS sg13_hv_nmos w=0.6u l=4.0u ng=1
XMPCLK_S12 CLK_S12 CLK_S11 VDD VDD sg13_hv_pmos w=1.2u l=4.0u ng=1
XMNCLKD_N CLKD_N CLK_S12 VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMPCLKD_N CLKD_N CLK_S12 VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMNCLKD CLKD CLKD_N VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMPCLKD CLKD CLKD_N VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1

* phase 1: early phase, lead delay, late phase
XMNPH1_A PH1 CLKN VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMNPH1_B PH1 CLKD_N VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMPPH1_A PH1 CLKN PH1_P VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMPPH1_B PH1_P CLKD_N VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMNPH1E_N PH1E_N PH1 VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMPPH1E_N PH1E_N PH1 VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMNPH1E P1E PH1E_N VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMPPH1E P1E PH1E_N VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMNPH1_S1 PH1_S1 P1E VSS VSS sg13_hv_nmos w=0.6u l=4.0u ng=1
XMPPH1_S1 PH1_S1 P1E VDD VDD sg13_hv_pmos w=1.2u l=4.0u ng=1
XMNPH1_S2 PH1_S2 PH1_S1 VSS VSS sg13_hv_nmos w=0.6u l=4.0u ng=1
XMPPH1_S2 PH1_S2 PH1_S1 VDD VDD sg13_hv_pmos w=1.2u l=4.0u ng=1
XMNPH1_S3 PH1_S3 PH1_S2 VSS VSS sg13_hv_nmos w=0.6u l=4.0u ng=1
XMPPH1_S3 PH1_S3 PH1_S2 VDD VDD sg13_hv_pmos w=1.2u l=4.0u ng=1
XMNPH1_S4 PH1_S4 PH1_S3 VSS VSS sg13_hv_nmos w=0.6u l=4.0u ng=1
XMPPH1_S4 PH1_S4 PH1_S3 VDD VDD sg13_hv_pmos w=1.2u l=4.0u ng=1
XMNPH1L_N PH1L_N PH1_S4 VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMPPH1L_N PH1L_N PH1_S4 VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMNPH1L P1 PH1L_N VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMPPH1L P1 PH1L_N VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1

* phase 2: early phase, lead delay, late phase
XMNPH2_A PH2 CLKP VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMNPH2_B PH2 CLKD VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMPPH2_A PH2 CLKP PH2_P VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMPPH2_B PH2_P CLKD VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMNPH2E_N PH2E_N PH2 VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMPPH2E_N PH2E_N PH2 VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMNPH2E P2E PH2E_N VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMPPH2E P2E PH2E_N VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMNPH2_S1 PH2_S1 P2E VSS VSS sg13_hv_nmos w=0.6u l=4.0u ng=1
XMPPH2_S1 PH2_S1 P2E VDD VDD sg13_hv_pmos w=1.2u l=4.0u ng=1
XMNPH2_S2 PH2_S2 PH2_S1 VSS VSS sg13_hv_nmos w=0.6u l=4.0u ng=1
XMPPH2_S2 PH2_S2 PH2_S1 VDD VDD sg13_hv_pmos w=1.2u l=4.0u ng=1
XMNPH2_S3 PH2_S3 PH2_S2 VSS VSS sg13_hv_nmos w=0.6u l=4.0u ng=1
XMPPH2_S3 PH2_S3 PH2_S2 VDD VDD sg13_hv_pmos w=1.2u l=4.0u ng=1
XMNPH2_S4 PH2_S4 PH2_S3 VSS VSS sg13_hv_nmos w=0.6u l=4.0u ng=1
XMPPH2_S4 PH2_S4 PH2_S3 VDD VDD sg13_hv_pmos w=1.2u l=4.0u ng=1
XMNPH2L_N PH2L_N PH2_S4 VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMPPH2L_N PH2L_N PH2_S4 VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMNPH2L P2 PH2L_N VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMPPH2L P2 PH2L_N VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1

* the flops load when the late phase 2 ends, before phase 1 begins
XMNCK CK P2 VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMPCK CK P2 VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMNCKN CKN CK VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMPCKN CKN CK VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1

* B0 flop, cleared by RST
XMNB0_MI_C B0_M1 CKN B0_MI_N VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMNB0_MI_D B0_MI_N B0 VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMPB0_MI_C B0_M1 CK B0_MI_P VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMPB0_MI_D B0_MI_P B0 VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMNB0_MR_A B0_M2 B0_M1 VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMNB0_MR_B B0_M2 RST VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMPB0_MR_A B0_M2 B0_M1 B0_MR_P VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMPB0_MR_B B0_MR_P RST VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMNB0_MF_C B0_M1 CK B0_MF_N VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMNB0_MF_D B0_MF_N B0_M2 VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMPB0_MF_C B0_M1 CKN B0_MF_P VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMPB0_MF_D B0_MF_P B0_M2 VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMNB0_SI_C B0_S1 CK B0_SI_N VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMNB0_SI_D B0_SI_N B0_M2 VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMPB0_SI_C B0_S1 CKN B0_SI_P VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMPB0_SI_D B0_SI_P B0_M2 VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMNB0_SR_A SEL0 B0_S1 VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMNB0_SR_B SEL0 RST VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMPB0_SR_A SEL0 B0_S1 B0_SR_P VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMPB0_SR_B B0_SR_P RST VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMNB0_SF_C B0_S1 CKN B0_SF_N VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMNB0_SF_D B0_SF_N SEL0 VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMPB0_SF_C B0_S1 CK B0_SF_P VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMPB0_SF_D B0_SF_P SEL0 VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1

* B1 flop, cleared by RST
XMNB1_MI_C B1_M1 CKN B1_MI_N VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMNB1_MI_D B1_MI_N B1 VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMPB1_MI_C B1_M1 CK B1_MI_P VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMPB1_MI_D B1_MI_P B1 VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMNB1_MR_A B1_M2 B1_M1 VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMNB1_MR_B B1_M2 RST VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMPB1_MR_A B1_M2 B1_M1 B1_MR_P VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMPB1_MR_B B1_MR_P RST VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMNB1_MF_C B1_M1 CK B1_MF_N VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMNB1_MF_D B1_MF_N B1_M2 VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMPB1_MF_C B1_M1 CKN B1_MF_P VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMPB1_MF_D B1_MF_P B1_M2 VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMNB1_SI_C B1_S1 CK B1_SI_N VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMNB1_SI_D B1_SI_N B1_M2 VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMPB1_SI_C B1_S1 CKN B1_SI_P VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMPB1_SI_D B1_SI_P B1_M2 VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMNB1_SR_A SEL1 B1_S1 VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMNB1_SR_B SEL1 RST VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMPB1_SR_A SEL1 B1_S1 B1_SR_P VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMPB1_SR_B B1_SR_P RST VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMNB1_SF_C B1_S1 CKN B1_SF_N VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMNB1_SF_D B1_SF_N SEL1 VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMPB1_SF_C B1_S1 CK B1_SF_P VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMPB1_SF_D B1_SF_P SEL1 VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1

* B2 flop, cleared by RST
XMNB2_MI_C B2_M1 CKN B2_MI_N VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMNB2_MI_D B2_MI_N B2 VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMPB2_MI_C B2_M1 CK B2_MI_P VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMPB2_MI_D B2_MI_P B2 VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMNB2_MR_A B2_M2 B2_M1 VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMNB2_MR_B B2_M2 RST VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMPB2_MR_A B2_M2 B2_M1 B2_MR_P VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMPB2_MR_B B2_MR_P RST VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMNB2_MF_C B2_M1 CK B2_MF_N VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMNB2_MF_D B2_MF_N B2_M2 VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMPB2_MF_C B2_M1 CKN B2_MF_P VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMPB2_MF_D B2_MF_P B2_M2 VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMNB2_SI_C B2_S1 CK B2_SI_N VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMNB2_SI_D B2_SI_N B2_M2 VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMPB2_SI_C B2_S1 CKN B2_SI_P VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMPB2_SI_D B2_SI_P B2_M2 VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMNB2_SR_A SEL2 B2_S1 VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMNB2_SR_B SEL2 RST VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMPB2_SR_A SEL2 B2_S1 B2_SR_P VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMPB2_SR_B B2_SR_P RST VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMNB2_SF_C B2_S1 CKN B2_SF_N VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMNB2_SF_D B2_SF_N SEL2 VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMPB2_SF_C B2_S1 CK B2_SF_P VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMPB2_SF_D B2_SF_P SEL2 VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1

* B3 flop, cleared by RST
XMNB3_MI_C B3_M1 CKN B3_MI_N VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMNB3_MI_D B3_MI_N B3 VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMPB3_MI_C B3_M1 CK B3_MI_P VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMPB3_MI_D B3_MI_P B3 VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMNB3_MR_A B3_M2 B3_M1 VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMNB3_MR_B B3_M2 RST VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMPB3_MR_A B3_M2 B3_M1 B3_MR_P VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMPB3_MR_B B3_MR_P RST VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMNB3_MF_C B3_M1 CK B3_MF_N VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMNB3_MF_D B3_MF_N B3_M2 VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMPB3_MF_C B3_M1 CKN B3_MF_P VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMPB3_MF_D B3_MF_P B3_M2 VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMNB3_SI_C B3_S1 CK B3_SI_N VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMNB3_SI_D B3_SI_N B3_M2 VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMPB3_SI_C B3_S1 CKN B3_SI_P VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMPB3_SI_D B3_SI_P B3_M2 VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMNB3_SR_A SEL3 B3_S1 VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMNB3_SR_B SEL3 RST VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMPB3_SR_A SEL3 B3_S1 B3_SR_P VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMPB3_SR_B B3_SR_P RST VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMNB3_SF_C B3_S1 CKN B3_SF_N VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMNB3_SF_D B3_SF_N SEL3 VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMPB3_SF_C B3_S1 CK B3_SF_P VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMPB3_SF_D B3_SF_P SEL3 VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1

* UP flop, cleared by RST
XMNUP_MI_C UP_M1 CKN UP_MI_N VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMNUP_MI_D UP_MI_N UP VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMPUP_MI_C UP_M1 CK UP_MI_P VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMPUP_MI_D UP_MI_P UP VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMNUP_MR_A UP_M2 UP_M1 VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMNUP_MR_B UP_M2 RST VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMPUP_MR_A UP_M2 UP_M1 UP_MR_P VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMPUP_MR_B UP_MR_P RST VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMNUP_MF_C UP_M1 CK UP_MF_N VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMNUP_MF_D UP_MF_N UP_M2 VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMPUP_MF_C UP_M1 CKN UP_MF_P VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMPUP_MF_D UP_MF_P UP_M2 VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMNUP_SI_C UP_S1 CK UP_SI_N VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMNUP_SI_D UP_SI_N UP_M2 VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMPUP_SI_C UP_S1 CKN UP_SI_P VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMPUP_SI_D UP_SI_P UP_M2 VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMNUP_SR_A UPQ UP_S1 VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMNUP_SR_B UPQ RST VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMPUP_SR_A UPQ UP_S1 UP_SR_P VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMPUP_SR_B UP_SR_P RST VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMNUP_SF_C UP_S1 CKN UP_SF_N VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMNUP_SF_D UP_SF_N UPQ VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMPUP_SF_C UP_S1 CK UP_SF_P VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMPUP_SF_D UP_SF_P UPQ VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1

* RESET flop, cleared by RST
XMNRESET_MI_C RESET_M1 CKN RESET_MI_N VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMNRESET_MI_D RESET_MI_N VDD VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMPRESET_MI_C RESET_M1 CK RESET_MI_P VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMPRESET_MI_D RESET_MI_P VDD VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMNRESET_MR_A RESET_M2 RESET_M1 VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMNRESET_MR_B RESET_M2 RST VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMPRESET_MR_A RESET_M2 RESET_M1 RESET_MR_P VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMPRESET_MR_B RESET_MR_P RST VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMNRESET_MF_C RESET_M1 CK RESET_MF_N VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMNRESET_MF_D RESET_MF_N RESET_M2 VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMPRESET_MF_C RESET_M1 CKN RESET_MF_P VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMPRESET_MF_D RESET_MF_P RESET_M2 VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMNRESET_SI_C RESET_S1 CK RESET_SI_N VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMNRESET_SI_D RESET_SI_N RESET_M2 VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMPRESET_SI_C RESET_S1 CKN RESET_SI_P VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMPRESET_SI_D RESET_SI_P RESET_M2 VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMNRESET_SR_A RESET_Q RESET_S1 VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMNRESET_SR_B RESET_Q RST VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMPRESET_SR_A RESET_Q RESET_S1 RESET_SR_P VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMPRESET_SR_B RESET_SR_P RST VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMNRESET_SF_C RESET_S1 CKN RESET_SF_N VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMNRESET_SF_D RESET_SF_N RESET_Q VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMPRESET_SF_C RESET_S1 CK RESET_SF_P VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMPRESET_SF_D RESET_SF_P RESET_Q VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMNRESET_Q RSW RESET_Q VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMPRESET_Q RSW RESET_Q VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1

.ends clockgen
