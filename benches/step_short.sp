* integrator code 1 step, short: one cycle at code 0, then two at code 1 up
.include ../build/netlist/params.spice
.include phases.inc
.option klu
vdd vdd 0 {vdd}
vref vref 0 {vref_level}
vcm vcm 0 {vcm_level}
vrsw rsw 0 0
xdut vdd 0 vref vcm p1 p2 p1e p2e sel0 sel1 sel2 sel3 upq rsw out integrator
cl out 0 {bus_load}

vperiod period 0 {clock_period}
vfirst start 0 {first}

vsel0 sel0 0 pwl(0 0 {code_at+clock_period} 0 {code_at+clock_period+phase_edge} {vdd})
vsel1 sel1 0 0
vsel2 sel2 0 0
vsel3 sel3 0 0
vupq upq 0 {vdd}

.tran 10n {first + 3.5*clock_period} 0 500n
.ic v(out)=1.65 v(xdut.sum)={vcm_level}
.nodeset v(xdut.pb)=2.2 v(xdut.nb)=0.9

.control
* the step bench's options, so that both read the same packet
option reltol=1e-4 vntol=1e-6 chgtol=1e-17 trtol=40 method=gear gmin=1e-15 pivtol=1e-18 itl4=100
run
let period = v(period)[0]
let start = v(start)[0]
let relative = v(out) - 1.65
let samples = vector(4)
let index = 0
while index < 4
  let when = start + index * period + period / 2 - 0.2e-6
  meas tran sample find relative at = $&when
  let samples[index] = sample
  let index = index + 1
end
let first_step = (samples[2] - samples[1]) * 1e6
let second_step = (samples[3] - samples[2]) * 1e6
echo step_cu_uv = $&first_step
echo second_step_uv = $&second_step
.endc
.end
