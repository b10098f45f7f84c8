* integrator drivers: the sg13_hv devices of .subckt integrator but XMRST, from build/netlist/integrator.spice
.subckt drivers P1 P2 P1E P2E SEL0 SEL1 SEL2 SEL3 UPQ RSW DR0 DR1 DR2 DR3 DC0 DC1 DC2 DC3 TC0 TC1 TC2 TC3 TS0 TS1 TS2 TS3 RSW_G VDD VSS
XMNP1E_I1 P1E_I1 P1E VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMPP1E_I1 P1E_I1 P1E VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMNP1E_I2 P1E_I2 P1E_I1 VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMPP1E_I2 P1E_I2 P1E_I1 VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMNP1E_N P1E_N P1E_I2 VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMPP1E_N P1E_N P1E_I2 VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMNP2E_I1 P2E_I1 P2E VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMPP2E_I1 P2E_I1 P2E VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMNP2E_I2 P2E_I2 P2E_I1 VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMPP2E_I2 P2E_I2 P2E_I1 VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMNP2E_N P2E_N P2E_I2 VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMPP2E_N P2E_N P2E_I2 VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMNP1_I1 P1_I1 P1 VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMPP1_I1 P1_I1 P1 VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMNP1_I2 P1_I2 P1_I1 VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMPP1_I2 P1_I2 P1_I1 VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMNP2_I1 P2_I1 P2 VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMPP2_I1 P2_I1 P2 VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMNP2_I2 P2_I2 P2_I1 VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMPP2_I2 P2_I2 P2_I1 VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMNUPQ_LI_C UPQ_LN P1E_I2 UPQ_LI_N VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMNUPQ_LI_D UPQ_LI_N UPQ VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMPUPQ_LI_C UPQ_LN P1E_N UPQ_LI_P VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMPUPQ_LI_D UPQ_LI_P UPQ VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMNUPQ_D_A UPQ_D UPQ_LN VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMNUPQ_D_B UPQ_D RSW_G VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMPUPQ_D_A UPQ_D UPQ_LN UPQ_D_P VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMPUPQ_D_B UPQ_D_P RSW_G VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMNUPQ_LF_C UPQ_LN P1E_N UPQ_LF_N VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMNUPQ_LF_D UPQ_LF_N UPQ_D VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMPUPQ_LF_C UPQ_LN P1E_I2 UPQ_LF_P VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMPUPQ_LF_D UPQ_LF_P UPQ_D VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMNUPQ_N UPQ_N UPQ_D VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMPUPQ_N UPQ_N UPQ_D VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMNSEL0_LI_C SEL0_LN P1E_I2 SEL0_LI_N VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMNSEL0_LI_D SEL0_LI_N SEL0 VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMPSEL0_LI_C SEL0_LN P1E_N SEL0_LI_P VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMPSEL0_LI_D SEL0_LI_P SEL0 VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMNSEL0_D_A SEL0_D SEL0_LN VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMNSEL0_D_B SEL0_D RSW_G VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMPSEL0_D_A SEL0_D SEL0_LN SEL0_D_P VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMPSEL0_D_B SEL0_D_P RSW_G VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMNSEL0_LF_C SEL0_LN P1E_N SEL0_LF_N VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMNSEL0_LF_D SEL0_LF_N SEL0_D VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMPSEL0_LF_C SEL0_LN P1E_I2 SEL0_LF_P VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMPSEL0_LF_D SEL0_LF_P SEL0_D VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMNSEL0_N SEL0_N SEL0_D VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMPSEL0_N SEL0_N SEL0_D VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMNSEL1_LI_C SEL1_LN P1E_I2 SEL1_LI_N VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMNSEL1_LI_D SEL1_LI_N SEL1 VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMPSEL1_LI_C SEL1_LN P1E_N SEL1_LI_P VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMPSEL1_LI_D SEL1_LI_P SEL1 VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMNSEL1_D_A SEL1_D SEL1_LN VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMNSEL1_D_B SEL1_D RSW_G VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMPSEL1_D_A SEL1_D SEL1_LN SEL1_D_P VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMPSEL1_D_B SEL1_D_P RSW_G VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMNSEL1_LF_C SEL1_LN P1E_N SEL1_LF_N VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMNSEL1_LF_D SEL1_LF_N SEL1_D VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMPSEL1_LF_C SEL1_LN P1E_I2 SEL1_LF_P VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMPSEL1_LF_D SEL1_LF_P SEL1_D VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMNSEL1_N SEL1_N SEL1_D VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMPSEL1_N SEL1_N SEL1_D VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMNSEL2_LI_C SEL2_LN P1E_I2 SEL2_LI_N VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMNSEL2_LI_D SEL2_LI_N SEL2 VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMPSEL2_LI_C SEL2_LN P1E_N SEL2_LI_P VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMPSEL2_LI_D SEL2_LI_P SEL2 VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMNSEL2_D_A SEL2_D SEL2_LN VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMNSEL2_D_B SEL2_D RSW_G VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMPSEL2_D_A SEL2_D SEL2_LN SEL2_D_P VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMPSEL2_D_B SEL2_D_P RSW_G VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMNSEL2_LF_C SEL2_LN P1E_N SEL2_LF_N VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMNSEL2_LF_D SEL2_LF_N SEL2_D VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMPSEL2_LF_C SEL2_LN P1E_I2 SEL2_LF_P VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMPSEL2_LF_D SEL2_LF_P SEL2_D VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMNSEL2_N SEL2_N SEL2_D VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMPSEL2_N SEL2_N SEL2_D VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMNSEL3_LI_C SEL3_LN P1E_I2 SEL3_LI_N VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMNSEL3_LI_D SEL3_LI_N SEL3 VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMPSEL3_LI_C SEL3_LN P1E_N SEL3_LI_P VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMPSEL3_LI_D SEL3_LI_P SEL3 VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMNSEL3_D_A SEL3_D SEL3_LN VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMNSEL3_D_B SEL3_D RSW_G VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMPSEL3_D_A SEL3_D SEL3_LN SEL3_D_P VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMPSEL3_D_B SEL3_D_P RSW_G VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMNSEL3_LF_C SEL3_LN P1E_N SEL3_LF_N VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMNSEL3_LF_D SEL3_LF_N SEL3_D VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMPSEL3_LF_C SEL3_LN P1E_I2 SEL3_LF_P VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMPSEL3_LF_D SEL3_LF_P SEL3_D VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMNSEL3_N SEL3_N SEL3_D VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMPSEL3_N SEL3_N SEL3_D VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMNDRIVE_A1 DRIVE_N UPQ_D DRIVE_NA VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMNDRIVE_A2 DRIVE_NA P1_I2 VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMNDRIVE_B1 DRIVE_N UPQ_N DRIVE_NB VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMNDRIVE_B2 DRIVE_NB P2_I2 VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMPDRIVE_A1 DRIVE_P UPQ_D VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMPDRIVE_A2 DRIVE_P P1_I2 VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMPDRIVE_B1 DRIVE_N UPQ_N DRIVE_P VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMPDRIVE_B2 DRIVE_N P2_I2 DRIVE_P VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMNCLEAR_A1 CLEAR_N UPQ_D CLEAR_NA VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMNCLEAR_A2 CLEAR_NA P2_I2 VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMNCLEAR_B1 CLEAR_N UPQ_N CLEAR_NB VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMNCLEAR_B2 CLEAR_NB P1_I2 VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMPCLEAR_A1 CLEAR_P UPQ_D VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMPCLEAR_A2 CLEAR_P P2_I2 VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMPCLEAR_B1 CLEAR_N UPQ_N CLEAR_P VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMPCLEAR_B2 CLEAR_N P1_I2 CLEAR_P VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMNTC0_G_A TC0_G SEL0_D TC0_G_N VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMNTC0_G_B TC0_G_N P1E_N VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMPTC0_G_A TC0_G SEL0_D VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMPTC0_G_B TC0_G P1E_N VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMNTC0_B TC0_BN TC0_G VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMPTC0_B TC0_BN TC0_G VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMNTC0_D TC0 TC0_BN VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMPTC0_D TC0 TC0_BN VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMNTS0_G_A TS0_G SEL0_N VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMNTS0_G_B TS0_G P2E_N VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMPTS0_G_A TS0_G SEL0_N TS0_G_P VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMPTS0_G_B TS0_G_P P2E_N VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMNTS0_B TS0_BN TS0_G VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMPTS0_B TS0_BN TS0_G VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMNTS0_D TS0 TS0_BN VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMPTS0_D TS0 TS0_BN VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMNDR0_G_A DR0_G SEL0_N VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMNDR0_G_B DR0_G DRIVE_N VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMPDR0_G_A DR0_G SEL0_N DR0_G_P VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMPDR0_G_B DR0_G_P DRIVE_N VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMNDR0_B DR0_BN DR0_G VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMPDR0_B DR0_BN DR0_G VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMNDR0_D DR0 DR0_BN VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMPDR0_D DR0 DR0_BN VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMNDC0_G_A DC0_G SEL0_D DC0_G_N VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMNDC0_G_B DC0_G_N CLEAR_N VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMPDC0_G_A DC0_G SEL0_D VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMPDC0_G_B DC0_G CLEAR_N VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMNDC0_B DC0_BN DC0_G VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMPDC0_B DC0_BN DC0_G VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMNDC0_D DC0 DC0_BN VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMPDC0_D DC0 DC0_BN VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMNTC1_G_A TC1_G SEL1_D TC1_G_N VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMNTC1_G_B TC1_G_N P1E_N VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMPTC1_G_A TC1_G SEL1_D VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMPTC1_G_B TC1_G P1E_N VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMNTC1_B TC1_BN TC1_G VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMPTC1_B TC1_BN TC1_G VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMNTC1_D TC1 TC1_BN VSS VSS sg13_hv_nmos w=1.2u l=0.6u ng=2
XMPTC1_D TC1 TC1_BN VDD VDD sg13_hv_pmos w=2.4u l=0.5u ng=2
XMNTS1_G_A TS1_G SEL1_N VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMNTS1_G_B TS1_G P2E_N VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMPTS1_G_A TS1_G SEL1_N TS1_G_P VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMPTS1_G_B TS1_G_P P2E_N VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMNTS1_B TS1_BN TS1_G VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMPTS1_B TS1_BN TS1_G VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMNTS1_D TS1 TS1_BN VSS VSS sg13_hv_nmos w=1.2u l=0.6u ng=2
XMPTS1_D TS1 TS1_BN VDD VDD sg13_hv_pmos w=2.4u l=0.5u ng=2
XMNDR1_G_A DR1_G SEL1_N VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMNDR1_G_B DR1_G DRIVE_N VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMPDR1_G_A DR1_G SEL1_N DR1_G_P VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMPDR1_G_B DR1_G_P DRIVE_N VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMNDR1_B DR1_BN DR1_G VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMPDR1_B DR1_BN DR1_G VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMNDR1_D DR1 DR1_BN VSS VSS sg13_hv_nmos w=1.2u l=0.6u ng=2
XMPDR1_D DR1 DR1_BN VDD VDD sg13_hv_pmos w=2.4u l=0.5u ng=2
XMNDC1_G_A DC1_G SEL1_D DC1_G_N VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMNDC1_G_B DC1_G_N CLEAR_N VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMPDC1_G_A DC1_G SEL1_D VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMPDC1_G_B DC1_G CLEAR_N VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMNDC1_B DC1_BN DC1_G VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMPDC1_B DC1_BN DC1_G VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMNDC1_D DC1 DC1_BN VSS VSS sg13_hv_nmos w=1.2u l=0.6u ng=2
XMPDC1_D DC1 DC1_BN VDD VDD sg13_hv_pmos w=2.4u l=0.5u ng=2
XMNTC2_G_A TC2_G SEL2_D TC2_G_N VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMNTC2_G_B TC2_G_N P1E_N VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMPTC2_G_A TC2_G SEL2_D VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMPTC2_G_B TC2_G P1E_N VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMNTC2_B TC2_BN TC2_G VSS VSS sg13_hv_nmos w=1.2u l=0.6u ng=2
XMPTC2_B TC2_BN TC2_G VDD VDD sg13_hv_pmos w=2.4u l=0.5u ng=2
XMNTC2_D TC2 TC2_BN VSS VSS sg13_hv_nmos w=2.4u l=0.6u ng=4
XMPTC2_D TC2 TC2_BN VDD VDD sg13_hv_pmos w=4.8u l=0.5u ng=4
XMNTS2_G_A TS2_G SEL2_N VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMNTS2_G_B TS2_G P2E_N VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMPTS2_G_A TS2_G SEL2_N TS2_G_P VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMPTS2_G_B TS2_G_P P2E_N VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMNTS2_B TS2_BN TS2_G VSS VSS sg13_hv_nmos w=1.2u l=0.6u ng=2
XMPTS2_B TS2_BN TS2_G VDD VDD sg13_hv_pmos w=2.4u l=0.5u ng=2
XMNTS2_D TS2 TS2_BN VSS VSS sg13_hv_nmos w=2.4u l=0.6u ng=4
XMPTS2_D TS2 TS2_BN VDD VDD sg13_hv_pmos w=4.8u l=0.5u ng=4
XMNDR2_G_A DR2_G SEL2_N VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMNDR2_G_B DR2_G DRIVE_N VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMPDR2_G_A DR2_G SEL2_N DR2_G_P VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMPDR2_G_B DR2_G_P DRIVE_N VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMNDR2_B DR2_BN DR2_G VSS VSS sg13_hv_nmos w=1.2u l=0.6u ng=2
XMPDR2_B DR2_BN DR2_G VDD VDD sg13_hv_pmos w=2.4u l=0.5u ng=2
XMNDR2_D DR2 DR2_BN VSS VSS sg13_hv_nmos w=2.4u l=0.6u ng=4
XMPDR2_D DR2 DR2_BN VDD VDD sg13_hv_pmos w=4.8u l=0.5u ng=4
XMNDC2_G_A DC2_G SEL2_D DC2_G_N VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMNDC2_G_B DC2_G_N CLEAR_N VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMPDC2_G_A DC2_G SEL2_D VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMPDC2_G_B DC2_G CLEAR_N VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMNDC2_B DC2_BN DC2_G VSS VSS sg13_hv_nmos w=1.2u l=0.6u ng=2
XMPDC2_B DC2_BN DC2_G VDD VDD sg13_hv_pmos w=2.4u l=0.5u ng=2
XMNDC2_D DC2 DC2_BN VSS VSS sg13_hv_nmos w=2.4u l=0.6u ng=4
XMPDC2_D DC2 DC2_BN VDD VDD sg13_hv_pmos w=4.8u l=0.5u ng=4
XMNTC3_G_A TC3_G SEL3_D TC3_G_N VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMNTC3_G_B TC3_G_N P1E_N VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMPTC3_G_A TC3_G SEL3_D VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMPTC3_G_B TC3_G P1E_N VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMNTC3_B TC3_BN TC3_G VSS VSS sg13_hv_nmos w=1.2u l=0.6u ng=2
XMPTC3_B TC3_BN TC3_G VDD VDD sg13_hv_pmos w=2.4u l=0.5u ng=2
XMNTC3_D TC3 TC3_BN VSS VSS sg13_hv_nmos w=4.8u l=0.6u ng=8
XMPTC3_D TC3 TC3_BN VDD VDD sg13_hv_pmos w=9.6u l=0.5u ng=8
XMNTS3_G_A TS3_G SEL3_N VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMNTS3_G_B TS3_G P2E_N VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMPTS3_G_A TS3_G SEL3_N TS3_G_P VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMPTS3_G_B TS3_G_P P2E_N VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMNTS3_B TS3_BN TS3_G VSS VSS sg13_hv_nmos w=1.2u l=0.6u ng=2
XMPTS3_B TS3_BN TS3_G VDD VDD sg13_hv_pmos w=2.4u l=0.5u ng=2
XMNTS3_D TS3 TS3_BN VSS VSS sg13_hv_nmos w=4.8u l=0.6u ng=8
XMPTS3_D TS3 TS3_BN VDD VDD sg13_hv_pmos w=9.6u l=0.5u ng=8
XMNDR3_G_A DR3_G SEL3_N VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMNDR3_G_B DR3_G DRIVE_N VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMPDR3_G_A DR3_G SEL3_N DR3_G_P VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMPDR3_G_B DR3_G_P DRIVE_N VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMNDR3_B DR3_BN DR3_G VSS VSS sg13_hv_nmos w=1.2u l=0.6u ng=2
XMPDR3_B DR3_BN DR3_G VDD VDD sg13_hv_pmos w=2.4u l=0.5u ng=2
XMNDR3_D DR3 DR3_BN VSS VSS sg13_hv_nmos w=4.8u l=0.6u ng=8
XMPDR3_D DR3 DR3_BN VDD VDD sg13_hv_pmos w=9.6u l=0.5u ng=8
XMNDC3_G_A DC3_G SEL3_D DC3_G_N VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMNDC3_G_B DC3_G_N CLEAR_N VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMPDC3_G_A DC3_G SEL3_D VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMPDC3_G_B DC3_G CLEAR_N VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMNDC3_B DC3_BN DC3_G VSS VSS sg13_hv_nmos w=1.2u l=0.6u ng=2
XMPDC3_B DC3_BN DC3_G VDD VDD sg13_hv_pmos w=2.4u l=0.5u ng=2
XMNDC3_D DC3 DC3_BN VSS VSS sg13_hv_nmos w=4.8u l=0.6u ng=8
XMPDC3_D DC3 DC3_BN VDD VDD sg13_hv_pmos w=9.6u l=0.5u ng=8
XMNRSW_N RSW_N RSW VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMPRSW_N RSW_N RSW VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMNRSW_G RSW_G RSW_N VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMPRSW_G RSW_G RSW_N VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
.ends drivers
