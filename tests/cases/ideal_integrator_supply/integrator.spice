* integrator: ideal switches, capacitors and a high-gain amplifier, gated from the phase and code inputs,
* drawing a set supply current

.subckt integrator VDD VSS VREF VCM P1 P2 P1E P2E SEL0 SEL1 SEL2 SEL3 UPQ RSW OUT cu=9.775f cf=32.584p a0=1e5 irun=30u ireset=20u

* ron near that of a drawn top-plate switch, roff leaking under 2 fA at 1.25 V
.model switch sw vt=0.5 vh=0.1 ron=2k roff=1e15

* inputs as logic levels from 0 to 1
bphase1 phase1 VSS v = 0.5 * (1 + tanh((v(P1,VSS) / v(VDD,VSS) - 0.5) / 0.02))
bphase2 phase2 VSS v = 0.5 * (1 + tanh((v(P2,VSS) / v(VDD,VSS) - 0.5) / 0.02))
bearly1 early1 VSS v = 0.5 * (1 + tanh((v(P1E,VSS) / v(VDD,VSS) - 0.5) / 0.02))
bearly2 early2 VSS v = 0.5 * (1 + tanh((v(P2E,VSS) / v(VDD,VSS) - 0.5) / 0.02))
bselect0 select0 VSS v = 0.5 * (1 + tanh((v(SEL0,VSS) / v(VDD,VSS) - 0.5) / 0.02))
bselect1 select1 VSS v = 0.5 * (1 + tanh((v(SEL1,VSS) / v(VDD,VSS) - 0.5) / 0.02))
bselect2 select2 VSS v = 0.5 * (1 + tanh((v(SEL2,VSS) / v(VDD,VSS) - 0.5) / 0.02))
bselect3 select3 VSS v = 0.5 * (1 + tanh((v(SEL3,VSS) / v(VDD,VSS) - 0.5) / 0.02))
bupward upward VSS v = 0.5 * (1 + tanh((v(UPQ,VSS) / v(VDD,VSS) - 0.5) / 0.02))
bresetting resetting VSS v = 0.5 * (1 + tanh((v(RSW,VSS) / v(VDD,VSS) - 0.5) / 0.02))

* switch gating, with both plates of an unselected branch at VCM
bdr0 DR0 VSS v = v(select0,VSS) * (v(upward,VSS) * v(phase1,VSS) + (1 - v(upward,VSS)) * v(phase2,VSS))
bdr1 DR1 VSS v = v(select1,VSS) * (v(upward,VSS) * v(phase1,VSS) + (1 - v(upward,VSS)) * v(phase2,VSS))
bdr2 DR2 VSS v = v(select2,VSS) * (v(upward,VSS) * v(phase1,VSS) + (1 - v(upward,VSS)) * v(phase2,VSS))
bdr3 DR3 VSS v = v(select3,VSS) * (v(upward,VSS) * v(phase1,VSS) + (1 - v(upward,VSS)) * v(phase2,VSS))
bdc0 DC0 VSS v = 1 - v(select0,VSS) + v(select0,VSS) * (v(upward,VSS) * v(phase2,VSS) + (1 - v(upward,VSS)) * v(phase1,VSS))
bdc1 DC1 VSS v = 1 - v(select1,VSS) + v(select1,VSS) * (v(upward,VSS) * v(phase2,VSS) + (1 - v(upward,VSS)) * v(phase1,VSS))
bdc2 DC2 VSS v = 1 - v(select2,VSS) + v(select2,VSS) * (v(upward,VSS) * v(phase2,VSS) + (1 - v(upward,VSS)) * v(phase1,VSS))
bdc3 DC3 VSS v = 1 - v(select3,VSS) + v(select3,VSS) * (v(upward,VSS) * v(phase2,VSS) + (1 - v(upward,VSS)) * v(phase1,VSS))
btc0 TC0 VSS v = 1 - v(select0,VSS) + v(select0,VSS) * v(early1,VSS)
btc1 TC1 VSS v = 1 - v(select1,VSS) + v(select1,VSS) * v(early1,VSS)
btc2 TC2 VSS v = 1 - v(select2,VSS) + v(select2,VSS) * v(early1,VSS)
btc3 TC3 VSS v = 1 - v(select3,VSS) + v(select3,VSS) * v(early1,VSS)
bts0 TS0 VSS v = v(select0,VSS) * v(early2,VSS)
bts1 TS1 VSS v = v(select1,VSS) * v(early2,VSS)
bts2 TS2 VSS v = v(select2,VSS) * v(early2,VSS)
bts3 TS3 VSS v = v(select3,VSS) * v(early2,VSS)

* driven-plate switches, one pair a branch
sdr0 D0 VREF DR0 VSS switch
sdc0 D0 VCM DC0 VSS switch
sdr1 D1 VREF DR1 VSS switch
sdc1 D1 VCM DC1 VSS switch
sdr2 D2 VREF DR2 VSS switch
sdc2 D2 VCM DC2 VSS switch
sdr3 D3 VREF DR3 VSS switch
sdc3 D3 VCM DC3 VSS switch

* unit capacitors, each with its own top-plate switch pair
c1 T1 D0 {cu}
stc1 T1 VCM TC0 VSS switch
sts1 T1 SUM TS0 VSS switch
c2 T2 D1 {cu}
stc2 T2 VCM TC1 VSS switch
sts2 T2 SUM TS1 VSS switch
c3 T3 D1 {cu}
stc3 T3 VCM TC1 VSS switch
sts3 T3 SUM TS1 VSS switch
c4 T4 D2 {cu}
stc4 T4 VCM TC2 VSS switch
sts4 T4 SUM TS2 VSS switch
c5 T5 D2 {cu}
stc5 T5 VCM TC2 VSS switch
sts5 T5 SUM TS2 VSS switch
c6 T6 D2 {cu}
stc6 T6 VCM TC2 VSS switch
sts6 T6 SUM TS2 VSS switch
c7 T7 D2 {cu}
stc7 T7 VCM TC2 VSS switch
sts7 T7 SUM TS2 VSS switch
c8 T8 D3 {cu}
stc8 T8 VCM TC3 VSS switch
sts8 T8 SUM TS3 VSS switch
c9 T9 D3 {cu}
stc9 T9 VCM TC3 VSS switch
sts9 T9 SUM TS3 VSS switch
c10 T10 D3 {cu}
stc10 T10 VCM TC3 VSS switch
sts10 T10 SUM TS3 VSS switch
c11 T11 D3 {cu}
stc11 T11 VCM TC3 VSS switch
sts11 T11 SUM TS3 VSS switch
c12 T12 D3 {cu}
stc12 T12 VCM TC3 VSS switch
sts12 T12 SUM TS3 VSS switch
c13 T13 D3 {cu}
stc13 T13 VCM TC3 VSS switch
sts13 T13 SUM TS3 VSS switch
c14 T14 D3 {cu}
stc14 T14 VCM TC3 VSS switch
sts14 T14 SUM TS3 VSS switch
c15 T15 D3 {cu}
stc15 T15 VCM TC3 VSS switch
sts15 T15 SUM TS3 VSS switch

* amplifier, VCM on the non-inverting input
* The output resistance lets the bench's initial condition hold OUT at mid-scale in the operating point, which an
* ideal source would overrule.
eamp amp VSS VCM SUM {a0}
rout amp OUT 100

* feedback capacitor and reset switch
cf SUM OUT {cf}
sreset SUM OUT resetting VSS switch

* supply current, irun with RSW low and ireset with RSW high
bsupply VDD VSS i = irun + (ireset - irun) * v(resetting,VSS)

* bias lines that the benches start from in the transistor integrator
RPB PB VSS 1g
RNB NB VSS 1g
.ends integrator
