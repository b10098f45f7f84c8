* integrator output range: levels set by .ic, local step of 3 cycles at code 8, bisection to 10 mV at each end
.param level=1.65
vdd vdd 0 {vdd}
vref vref 0 0.65
vcm vcm 0 0.40
vrst rst 0 0
vclk clk 0 pulse(0 {vdd} 1u 5n 5n 7.995u 16u)
vup up 0 {vdd}
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 {vdd}
xdut vdd 0 vref vcm clk rst up b0 b1 b2 b3 out integrator
cl out 0 150p

* the code flops at 0 and the reset released; with RST low and CLK static their state is otherwise free
.ic v(out)={level} v(xdut.sum)=0.4 v(xdut.xctl.sel0)=0 v(xdut.xctl.sel1)=0 v(xdut.xctl.sel2)=0 v(xdut.xctl.sel3)=0 v(xdut.xctl.reset_q)={vdd}

* starting values for the bias lines of the amplifier
.nodeset v(xdut.pb)=2.2 v(xdut.nb)=0.9

.control
* kept before any analysis, so that destroy leaves it: reference step, low, high, bottom end, top end
let state = vector(5)

* local step at a level: OUT before phase 2 of cycles 1 and 4, three packets apart
alterparam level = 1.65
* reset parses the circuit again and drops the options, so they follow every reset
reset
option reltol=1e-4 vntol=1e-9 chgtol=1e-17 method=gear
tran 10n 73u 0 100n
meas tran first find v(out) at = 24.8u
meas tran last find v(out) at = 72.8u
let state[0] = (last - first) / 3
destroy all

* bottom end: fails at 0, passes at 1.65
let state[1] = 0
let state[2] = 1.65
while state[2] - state[1] > 0.01
  let probe = (state[1] + state[2]) / 2
  alterparam level = $&probe
  reset
  option reltol=1e-4 vntol=1e-9 chgtol=1e-17 method=gear
  tran 10n 73u 0 100n
  meas tran first find v(out) at = 24.8u
  meas tran last find v(out) at = 72.8u
  let local = (last - first) / 3
  if abs(local / state[0] - 1) <= 0.05
    let state[2] = probe
  else
    let state[1] = probe
  end
  destroy all
end
let state[3] = state[2]

* top end: passes at 1.65, fails at 3.3
let state[1] = 1.65
let state[2] = 3.3
while state[2] - state[1] > 0.01
  let probe = (state[1] + state[2]) / 2
  alterparam level = $&probe
  reset
  option reltol=1e-4 vntol=1e-9 chgtol=1e-17 method=gear
  tran 10n 73u 0 100n
  meas tran first find v(out) at = 24.8u
  meas tran last find v(out) at = 72.8u
  let local = (last - first) / 3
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
