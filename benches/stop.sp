* integrator stop and reversal: OUT movement beyond the called-for packets, in code 1 steps
.include ../build/netlist/params.spice
.include phases.inc
vdd vdd 0 {vdd}
vref vref 0 {vref_level}
vcm vcm 0 {vcm_level}
vrsw rsw 0 0
xdut vdd 0 vref vcm p1 p2 p1e p2e sel0 sel1 sel2 sel3 upq rsw out integrator
cl out 0 {bus_load}

* the control reads its timing from these nodes
vperiod period 0 {clock_period}
vfirst start 0 {first}

* cycles 0 to 2 at code 1 down, 3 to 5 at code 1 up, 6 to 8 at code 15 down, then code 0 with UPQ still low
vsel0 sel0 0 pwl(0 0 {code_at} 0 {code_at+phase_edge} {vdd} {code_at+9*clock_period} {vdd}
+ {code_at+9*clock_period+phase_edge} 0)
vsel1 sel1 0 pwl(0 0 {code_at+6*clock_period} 0 {code_at+6*clock_period+phase_edge} {vdd}
+ {code_at+9*clock_period} {vdd} {code_at+9*clock_period+phase_edge} 0)
vsel2 sel2 0 pwl(0 0 {code_at+6*clock_period} 0 {code_at+6*clock_period+phase_edge} {vdd}
+ {code_at+9*clock_period} {vdd} {code_at+9*clock_period+phase_edge} 0)
vsel3 sel3 0 pwl(0 0 {code_at+6*clock_period} 0 {code_at+6*clock_period+phase_edge} {vdd}
+ {code_at+9*clock_period} {vdd} {code_at+9*clock_period+phase_edge} 0)
vupq upq 0 pwl(0 0 {code_at+3*clock_period} 0 {code_at+3*clock_period+phase_edge} {vdd}
+ {code_at+6*clock_period} {vdd} {code_at+6*clock_period+phase_edge} 0)

.tran 10n {first + 10.5*clock_period} 0 50n
.ic v(out)=1.65 v(xdut.sum)={vcm_level}

* starting values for the bias lines of the amplifier
.nodeset v(xdut.pb)=2.2 v(xdut.nb)=0.9

.control
* chgtol at its default reads the step 0.2 % higher than at 1e-17 and the errors within 0.001 step, in a third
* of the time
option reltol=1e-4 vntol=1e-9 method=gear gmin=1e-15 pivtol=1e-18
run
let period = v(period)[0]
let start = v(start)[0]

* OUT before phase 2 of cycles 0 to 10, against mid-scale
let relative = v(out) - 1.65
let samples = vector(11)
let index = 0
while index < 11
  let when = start + index * period + period / 2 - 0.2e-6
  meas tran sample find relative at = $&when
  let samples[index] = sample
  let index = index + 1
end

* reference packets from cycles with no change at either end
let down1 = samples[2] - samples[1]
let up1 = samples[5] - samples[4]
let down15 = samples[8] - samples[7]

* cycle 2 down and cycle 3 up across the reversal; cycle 8 down and cycle 9 idle across the stop
let reversal = (samples[4] - samples[2] - down1 - up1) / up1
let stop = (samples[10] - samples[8] - down15) / up1
let errors = vector(2)
let errors[0] = abs(stop)
let errors[1] = abs(reversal)
let worst = vecmax(errors)
let step_uv = up1 * 1e6
echo stop_error_steps = $&stop
echo reversal_error_steps = $&reversal
echo error_steps = $&worst
echo step_cu_uv = $&step_uv
.endc
.end
