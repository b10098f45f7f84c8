* integrator: ideal switches, capacitors and a high-gain amplifier with one pole, with behavioural phases and code
* latches

.subckt integrator VDD VSS VREF VCM CLK RST UP B0 B1 B2 B3 OUT cu=9.775f cf=32.584p a0=1e5 tau=40m

* ron near that of a drawn top-plate switch, roff leaking under 2 fA at 1.25 V
.model switch sw vt=0.5 vh=0.1 ron=2k roff=1e15

* logic levels as fractions of VDD
bclk ck VSS v = v(CLK,VSS) / v(VDD,VSS)
brst rs VSS v = 0.5 * (1 + tanh((v(RST,VSS) / v(VDD,VSS) - 0.5) / 0.02))
bbit0 bit0 VSS v = 0.5 * (1 + tanh((v(B0,VSS) / v(VDD,VSS) - 0.5) / 0.02))
bbit1 bit1 VSS v = 0.5 * (1 + tanh((v(B1,VSS) / v(VDD,VSS) - 0.5) / 0.02))
bbit2 bit2 VSS v = 0.5 * (1 + tanh((v(B2,VSS) / v(VDD,VSS) - 0.5) / 0.02))
bbit3 bit3 VSS v = 0.5 * (1 + tanh((v(B3,VSS) / v(VDD,VSS) - 0.5) / 0.02))
bbitup bitup VSS v = 0.5 * (1 + tanh((v(UP,VSS) / v(VDD,VSS) - 0.5) / 0.02))

* phases from a 10 ns copy of the clock
* The delayed copy crosses 0.3 and 0.7 about 8 ns apart on each edge, which sets the non-overlap. The early phases
* also follow CLK itself, so they end about 4 ns before their phase and start with it.
rdelay ck ckd 10k
cdelay ckd VSS 1p
bp1 p1 VSS v = 0.5 * (1 + tanh((v(ckd,VSS) - 0.7) / 0.02))
bp2 p2 VSS v = 0.5 * (1 + tanh((0.3 - v(ckd,VSS)) / 0.02))
bp1e p1e VSS v = v(p1,VSS) * 0.5 * (1 + tanh((v(ck,VSS) - 0.5) / 0.02))
bp2e p2e VSS v = v(p2,VSS) * 0.5 * (1 + tanh((0.5 - v(ck,VSS)) / 0.02))

* code and direction latches, open only on the rising edge between phase 2 and phase 1
* The resistors to VSS hold the latches at 0 in the operating point, so the code is 0 until the first edge.
blatch latch VSS v = (1 - v(rs,VSS)) * 0.5 * (1 + tanh((v(ck,VSS) - 0.7) / 0.02))
+ * 0.5 * (1 + tanh((v(ckd,VSS) - 0.4) / 0.02)) * 0.5 * (1 + tanh((0.6 - v(ckd,VSS)) / 0.02))
slatch0 bit0 q0 latch VSS switch
slatch1 bit1 q1 latch VSS switch
slatch2 bit2 q2 latch VSS switch
slatch3 bit3 q3 latch VSS switch
slatchup bitup qup latch VSS switch
cq0 q0 VSS 0.1p
cq1 q1 VSS 0.1p
cq2 q2 VSS 0.1p
cq3 q3 VSS 0.1p
cqup qup VSS 0.1p
rq0 q0 VSS 1e13
rq1 q1 VSS 1e13
rq2 q2 VSS 1e13
rq3 q3 VSS 1e13
rqup qup VSS 1e13

* reset clears the code
sclear0 q0 VSS rs VSS switch
sclear1 q1 VSS rs VSS switch
sclear2 q2 VSS rs VSS switch
sclear3 q3 VSS rs VSS switch

bsel0 sel0 VSS v = 0.5 * (1 + tanh((v(q0,VSS) - 0.5) / 0.02))
bsel1 sel1 VSS v = 0.5 * (1 + tanh((v(q1,VSS) - 0.5) / 0.02))
bsel2 sel2 VSS v = 0.5 * (1 + tanh((v(q2,VSS) - 0.5) / 0.02))
bsel3 sel3 VSS v = 0.5 * (1 + tanh((v(q3,VSS) - 0.5) / 0.02))
bselup selup VSS v = 0.5 * (1 + tanh((v(qup,VSS) - 0.5) / 0.02))

* switch gating, with both plates of an unselected branch at VCM
bdr0 DR0 VSS v = v(sel0,VSS) * (v(selup,VSS) * v(p1,VSS) + (1 - v(selup,VSS)) * v(p2,VSS))
bdr1 DR1 VSS v = v(sel1,VSS) * (v(selup,VSS) * v(p1,VSS) + (1 - v(selup,VSS)) * v(p2,VSS))
bdr2 DR2 VSS v = v(sel2,VSS) * (v(selup,VSS) * v(p1,VSS) + (1 - v(selup,VSS)) * v(p2,VSS))
bdr3 DR3 VSS v = v(sel3,VSS) * (v(selup,VSS) * v(p1,VSS) + (1 - v(selup,VSS)) * v(p2,VSS))
bdc0 DC0 VSS v = 1 - v(sel0,VSS) + v(sel0,VSS) * (v(selup,VSS) * v(p2,VSS) + (1 - v(selup,VSS)) * v(p1,VSS))
bdc1 DC1 VSS v = 1 - v(sel1,VSS) + v(sel1,VSS) * (v(selup,VSS) * v(p2,VSS) + (1 - v(selup,VSS)) * v(p1,VSS))
bdc2 DC2 VSS v = 1 - v(sel2,VSS) + v(sel2,VSS) * (v(selup,VSS) * v(p2,VSS) + (1 - v(selup,VSS)) * v(p1,VSS))
bdc3 DC3 VSS v = 1 - v(sel3,VSS) + v(sel3,VSS) * (v(selup,VSS) * v(p2,VSS) + (1 - v(selup,VSS)) * v(p1,VSS))
btc0 TC0 VSS v = 1 - v(sel0,VSS) + v(sel0,VSS) * v(p1e,VSS)
btc1 TC1 VSS v = 1 - v(sel1,VSS) + v(sel1,VSS) * v(p1e,VSS)
btc2 TC2 VSS v = 1 - v(sel2,VSS) + v(sel2,VSS) * v(p1e,VSS)
btc3 TC3 VSS v = 1 - v(sel3,VSS) + v(sel3,VSS) * v(p1e,VSS)
bts0 TS0 VSS v = v(sel0,VSS) * v(p2e,VSS)
bts1 TS1 VSS v = v(sel1,VSS) * v(p2e,VSS)
bts2 TS2 VSS v = v(sel2,VSS) * v(p2e,VSS)
bts3 TS3 VSS v = v(sel3,VSS) * v(p2e,VSS)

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

* amplifier with one pole at 1 / (2 pi tau), VCM on the non-inverting input
* A unity buffer drives OUT through 1 ohm, so the load makes no second pole of note and every load settles alike.
* The resistor still lets the bench's initial condition hold OUT at mid-scale in the operating point.
eamp amp VSS VCM SUM {a0}
rpole amp pole 1meg
cpole pole VSS {tau / 1meg}
ebuffer buffer VSS pole VSS 1
rout buffer OUT 1

* feedback capacitor and reset switch
cf SUM OUT {cf}
sreset SUM OUT rs VSS switch
* nets that the benches name inside the transistor integrator: the bias lines and the control's
* state, which the benches set or start from; here they only hang on large resistors
RPB PB VSS 1g
RNB NB VSS 1g
XCTL VSS control_state
.ends integrator

.subckt control_state VSS
RSEL0 SEL0 VSS 1g
RSEL1 SEL1 VSS 1g
RSEL2 SEL2 VSS 1g
RSEL3 SEL3 VSS 1g
RRESET RESET_Q VSS 1g
.ends control_state
