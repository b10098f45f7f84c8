* integrator code 1 up and down with the early phases' edges set apart, for the unequal-edge test
.include params.spice
.include phases.inc
vdd vdd 0 {vdd}
vref vref 0 {vref_level}
vcm vcm 0 {vcm_level}
vrsw rsw 0 0
xdut vdd 0 vref vcm p1 p2 p1e p2e sel0 sel1 sel2 sel3 upq rsw out integrator
cl out 0 {bus_load}

vperiod period 0 {clock_period}
vfirst start 0 {first}

* cycle 0 at code 0, cycles 1 and 2 at code 1 up, cycles 3 and 4 at code 1 down
vsel0 sel0 0 pwl(0 0 {code_at+clock_period} 0 {code_at+clock_period+phase_edge} {vdd})
vsel1 sel1 0 0
vsel2 sel2 0 0
vsel3 sel3 0 0
vupq upq 0 pwl(0 {vdd} {code_at+3*clock_period} {vdd} {code_at+3*clock_period+phase_edge} 0)

.tran 10n {first + 5.5*clock_period} 0 500n
.ic v(out)=1.65 v(xdut.sum)={vcm_level}
.nodeset v(xdut.pb)=2.2 v(xdut.nb)=0.9

.control
option reltol=1e-4 vntol=1e-6 chgtol=1e-17 trtol=40 method=gear gmin=1e-15 pivtol=1e-18 itl4=100
run
let period = v(period)[0]
let start = v(start)[0]
let relative = v(out) - 1.65
let samples = vector(6)
let index = 0
while index < 6
  let when = start + index * period + period / 2 - 0.2e-6
  meas tran sample find relative at = $&when
  let samples[index] = sample
  let index = index + 1
end
let up = (samples[3] - samples[1]) / 2 * 1e6
let down = (samples[3] - samples[5]) / 2 * 1e6
let down_up = down / up
echo step_cu_uv = $&up
echo down_up_ratio = $&down_up
.endc
.end
