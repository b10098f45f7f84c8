* integrator step: code 0 drift, codes 1 to 15 up, code 1 down, one transient
.include ../build/netlist/params.spice
.include phases.inc

* KLU in place of Sparse 1.3: 13 % less CPU on the extracted integrator, and the same step and down/up ratio
* within 0.05 %
.option klu
vdd vdd 0 {vdd}
vref vref 0 {vref_level}
vcm vcm 0 {vcm_level}
vrsw rsw 0 0
xdut vdd 0 vref vcm p1 p2 p1e p2e sel0 sel1 sel2 sel3 upq rsw out integrator
cl out 0 {bus_load}

* the control reads its timing from these nodes
vperiod period 0 {clock_period}
vfirst start 0 {first}

* cycles 0 and 1 at code 0, cycles 2 to 16 at codes 1 to 15, cycle 17 at code 1 stepping down;
* SEL1 rises again in phase 1 of cycle 19, after the last sample
vsel0 sel0 0 pwl(0 0 {code_at+2*clock_period} 0 {code_at+2*clock_period+phase_edge} {vdd}
+ {code_at+3*clock_period} {vdd} {code_at+3*clock_period+phase_edge} 0 {code_at+4*clock_period} 0
+ {code_at+4*clock_period+phase_edge} {vdd} {code_at+5*clock_period} {vdd} {code_at+5*clock_period+phase_edge} 0
+ {code_at+6*clock_period} 0 {code_at+6*clock_period+phase_edge} {vdd} {code_at+7*clock_period} {vdd}
+ {code_at+7*clock_period+phase_edge} 0 {code_at+8*clock_period} 0 {code_at+8*clock_period+phase_edge} {vdd}
+ {code_at+9*clock_period} {vdd} {code_at+9*clock_period+phase_edge} 0 {code_at+10*clock_period} 0
+ {code_at+10*clock_period+phase_edge} {vdd} {code_at+11*clock_period} {vdd}
+ {code_at+11*clock_period+phase_edge} 0 {code_at+12*clock_period} 0 {code_at+12*clock_period+phase_edge} {vdd}
+ {code_at+13*clock_period} {vdd} {code_at+13*clock_period+phase_edge} 0 {code_at+14*clock_period} 0
+ {code_at+14*clock_period+phase_edge} {vdd} {code_at+15*clock_period} {vdd}
+ {code_at+15*clock_period+phase_edge} 0 {code_at+16*clock_period} 0 {code_at+16*clock_period+phase_edge} {vdd})
vsel1 sel1 0 pulse(0 {vdd} {code_at+3*clock_period} {phase_edge} {phase_edge} {2*clock_period-phase_edge} {4*clock_period})
vsel2 sel2 0 pulse(0 {vdd} {code_at+5*clock_period} {phase_edge} {phase_edge} {4*clock_period-phase_edge} {8*clock_period})
vsel3 sel3 0 pulse(0 {vdd} {code_at+9*clock_period} {phase_edge} {phase_edge} {8*clock_period-phase_edge} {16*clock_period})
vupq upq 0 pwl(0 {vdd} {code_at+17*clock_period} {vdd} {code_at+17*clock_period+phase_edge} 0)

.tran 10n {first + 18.5*clock_period} 0 500n
.ic v(out)=1.65 v(xdut.sum)={vcm_level}

* starting values for the bias lines of the amplifier
.nodeset v(xdut.pb)=2.2 v(xdut.nb)=0.9

.control
* gmin at 1e-15 in place of 1e-12: some mismatch samples stopped at the operating point with every node at nan.
* trtol = 40 and vntol = 1e-6 take 23 % fewer time points than trtol = 20 and vntol = 1e-9 and read the same
* step, ratios and down/up ratio within 0.15 % at tt (reference manual, Integrator, Run time)
* pivtol = 1e-18: at ff_cold the extracted integrator's matrix took eleven times the fill-in at the default
* and a run took three times as long; the step moved by 0.003 %. itl4 = 100 gives the Newton iteration more
* tries before a time step is cut, against the rare stops at node P1E; whether it ends them is not shown
option reltol=1e-4 vntol=1e-6 chgtol=1e-17 trtol=40 method=gear gmin=1e-15 pivtol=1e-18 itl4=100
run
let period = v(period)[0]
let start = v(start)[0]
* sampled against mid-scale, because meas keeps 7 digits and 1 uV of 1.65 V is a step's 1.3 %
let relative = v(out) - 1.65
let samples = vector(19)
let index = 0
while index < 19
  let when = start + index * period + period / 2 - 0.2e-6
  meas tran sample find relative at = $&when
  let samples[index] = sample
  let index = index + 1
end

* code 0 drift, mean of two cycles
let drift = (samples[2] - samples[0]) / 2 * 1e6
let step1 = (samples[3] - samples[2]) * 1e6
let ratios = vector(15)
let code = 1
while code < 16
  let ratios[code - 1] = (samples[code + 2] - samples[code + 1]) * 1e6 / (code * step1)
  let code = code + 1
end
let down = (samples[17] - samples[18]) * 1e6
let ratio_low = vecmin(ratios)
let ratio_high = vecmax(ratios)
let down_up = down / step1

* SUM against VCM late in phase 1 of cycle 1, where the amplifier holds SUM at VCM plus its own offset
let when = start + period + period / 2 - 0.2e-6
meas tran sum_at find v(xdut.sum) at = $&when
meas tran vcm_at find v(vcm) at = $&when
let sum_offset = (sum_at - vcm_at) * 1e3
let drift_pct = 100 * abs(drift) / step1
let ratio15 = ratios[14]
echo step_cu_uv = $&step1
echo ratio_min = $&ratio_low
echo ratio_max = $&ratio_high
echo ratio_15 = $&ratio15
echo down_up_ratio = $&down_up
echo drift_uv = $&drift
echo drift_pct = $&drift_pct
echo sum_offset_mv = $&sum_offset
.endc
.end
