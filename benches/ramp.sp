* integrator ramp: 100 cycles at code 1 from reset, largest deviation from the least-squares line
.include ../build/netlist/params.spice
.include phases.inc
vdd vdd 0 {vdd}
vref vref 0 {vref_level}
vcm vcm 0 {vcm_level}
vupq upq 0 {vdd}
vsel1 sel1 0 0
vsel2 sel2 0 0
vsel3 sel3 0 0
xdut vdd 0 vref vcm p1 p2 p1e p2e sel0 sel1 sel2 sel3 upq rsw out integrator
cl out 0 {bus_load}

* the control reads its timing from these nodes
vperiod period 0 {clock_period}
vfirst start 0 {first}

* reset released, and code 1 loaded, where the clock generator would load them after the end of reset
vrsw rsw 0 pwl(0 {vdd} {code_at} {vdd} {code_at+phase_edge} 0)
vsel0 sel0 0 pwl(0 0 {code_at} 0 {code_at+phase_edge} {vdd})

.tran 10n {first + 100.5*clock_period} 0 50n

* only what the control reads is kept, because 100 cycles of every node take several gigabytes
.save v(out) v(vcm) v(period) v(start)

* starting values for the bias lines of the amplifier
.nodeset v(out)={vcm_level} v(xdut.sum)={vcm_level} v(xdut.pb)=2.2 v(xdut.nb)=0.9

.control
* chgtol at its default runs 3 times faster than at 1e-17 and reads the step 0.3 % higher, with a numerical
* bow of 0.03 step in the deviation, where 1e-17 reads 0.0005 step
option reltol=1e-4 vntol=1e-9 method=gear gmin=1e-15 pivtol=1e-18
run
let period = v(period)[0]
let start = v(start)[0]

* OUT before the phase 2 of cycles 0 to 100; the first packet integrates in cycle 0
let relative = v(out) - v(vcm)
let count = 101
let samples = vector(101)
let places = vector(101)
let index = 0
while index < count
  let when = start + index * period + period / 2 - 0.2e-6
  meas tran sample find relative at = $&when
  let samples[index] = sample
  let places[index] = index
  let index = index + 1
end
let centre = mean(places)
let level = mean(samples)
let slope = mean((places - centre) * (samples - level)) / mean((places - centre) * (places - centre))
let residual = samples - level - slope * (places - centre)
let largest = vecmax(abs(residual))
let deviation = largest / slope
let step = slope * 1e6
echo ramp_step_uv = $&step
echo deviation_steps = $&deviation
.endc
.end
