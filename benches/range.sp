* integrator output range: levels set by .ic, local step of one packet at code 8, bisection to 10 mV at each end
.include ../build/netlist/params.spice
.include phases.inc
.param level={vdd/2}
vdd vdd 0 {vdd}
vref vref 0 {vref_level}
vcm vcm 0 {vcm_level}
vrsw rsw 0 0
vupq upq 0 {vdd}
vsel0 sel0 0 0
vsel1 sel1 0 0
vsel2 sel2 0 0
vsel3 sel3 0 pwl(0 0 {code_at} 0 {code_at+phase_edge} {vdd})
xdut vdd 0 vref vcm p1 p2 p1e p2e sel0 sel1 sel2 sel3 upq rsw out integrator
cl out 0 {bus_load}

* the control reads its timing from these nodes
vperiod period 0 {clock_period}
vfirst start 0 {first}

.tran 10n {first + 2.5*clock_period} 0 100n
.save v(out) v(vdd) v(period) v(start)
.ic v(out)={level} v(xdut.sum)={vcm_level}

* starting values for the bias lines of the amplifier
.nodeset v(xdut.pb)=2.2 v(xdut.nb)=0.9

.control
* kept before any analysis, so that destroy leaves it: reference step, low, high, bottom end, top end, supply
let state = vector(6)

* local step at mid-scale: OUT before phase 2 of cycles 1 and 2, one packet apart
* chgtol stays at its default, which reads every local step 0.4 % high, runs 3 times faster than at 1e-17 and
* finds the same ends; one packet a level in place of three, with vntol = 1e-6 and trtol = 40, read the same
* range at tt (3.274 V, both ends 6 to 7 mV higher) in a third of the time
option reltol=1e-4 vntol=1e-6 trtol=40 method=gear pivtol=1e-18
run
let state[5] = v(vdd)[0]
* taken against the level, because meas keeps 7 digits
let relative = v(out) - v(out)[0]
let first_at = v(start)[0] + 1.5 * v(period)[0] - 0.2e-6
let last_at = v(start)[0] + 2.5 * v(period)[0] - 0.2e-6
meas tran first find relative at = $&first_at
meas tran last find relative at = $&last_at
let state[0] = last - first
destroy all

* bottom end: fails at 0, passes at mid-scale
let state[1] = 0
let state[2] = state[5] / 2
while state[2] - state[1] > 0.01
  let probe = (state[1] + state[2]) / 2
  alterparam level = $&probe
  * reset parses the circuit again and drops the options, so they follow every reset
  reset
  option reltol=1e-4 vntol=1e-6 trtol=40 method=gear pivtol=1e-18
  run
  let relative = v(out) - v(out)[0]
  let first_at = v(start)[0] + 1.5 * v(period)[0] - 0.2e-6
  let last_at = v(start)[0] + 2.5 * v(period)[0] - 0.2e-6
  meas tran first find relative at = $&first_at
  meas tran last find relative at = $&last_at
  let local = last - first
  if abs(local / state[0] - 1) <= 0.05
    let state[2] = probe
  else
    let state[1] = probe
  end
  destroy all
end
let state[3] = state[2]

* top end: passes at mid-scale, fails at the supply
let state[1] = state[5] / 2
let state[2] = state[5]
while state[2] - state[1] > 0.01
  let probe = (state[1] + state[2]) / 2
  alterparam level = $&probe
  reset
  option reltol=1e-4 vntol=1e-6 trtol=40 method=gear pivtol=1e-18
  run
  let relative = v(out) - v(out)[0]
  let first_at = v(start)[0] + 1.5 * v(period)[0] - 0.2e-6
  let last_at = v(start)[0] + 2.5 * v(period)[0] - 0.2e-6
  meas tran first find relative at = $&first_at
  meas tran last find relative at = $&last_at
  let local = last - first
  if abs(local / state[0] - 1) <= 0.05
    let state[1] = probe
  else
    let state[2] = probe
  end
  destroy all
end
let state[4] = state[1]
let bottom = state[3]
let top = state[4]
let span = top - bottom
let reference_uv = state[0] * 1e6
echo range_low_v = $&bottom
echo range_high_v = $&top
echo range_v = $&span
echo range_step_uv = $&reference_uv
.endc
.end
