* integrator ramp: 100 cycles at code 1 from reset, largest deviation from the least-squares line
vdd vdd 0 {vdd}
vref vref 0 0.65
vcm vcm 0 0.40
vrst rst 0 pwl(0 {vdd} 10u {vdd} 10.005u 0)
vclk clk 0 pulse(0 {vdd} 1u 5n 5n 7.995u 16u)
vup up 0 {vdd}
vb0 b0 0 {vdd}
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
xdut vdd 0 vref vcm clk rst up b0 b1 b2 b3 out integrator
cl out 0 150p

* starting values for the bias lines of the amplifier
.nodeset v(out)=0.4 v(xdut.sum)=0.4 v(xdut.pb)=2.2 v(xdut.nb)=0.9

.control
* the operating point in reset does not converge without a path to ground from every node, probably for
* the control's stack nodes that float between two off devices; 1 pS from every node gives one, and the
* 0.3 uV a cycle that it draws from SUM and the top plate tilts the line, which raises ramp_step_uv by
* 0.4 %, and leaves the deviation from that line alone
* the step bench's options and step limit otherwise; with steps of up to 100 ns the run stopped at cycle 39
* with a time step too small
option reltol=1e-4 vntol=1e-9 chgtol=1e-17 method=gear gmin=1e-15 rshunt=1e12
tran 10n 1625u 0 50n
* OUT before the phase 2 of cycles 1 to 101; the first packet integrates in cycle 1
let relative = v(out) - 0.4
let count = 101
let samples = vector(101)
let places = vector(101)
let index = 0
while index < count
  let when = 1e-6 + (index + 1) * 16e-6 + 7.8e-6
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
