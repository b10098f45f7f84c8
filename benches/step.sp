* integrator step: code 0 drift, codes 1 to 15 up, code 1 down, one transient
vdd vdd 0 {vdd}
vref vref 0 0.65
vcm vcm 0 0.40
vrst rst 0 0
xdut vdd 0 vref vcm clk rst up b0 b1 b2 b3 out integrator
cl out 0 150p

* 62.5 kHz; cycle i starts when CLK rises at 1 us + 16 us i
vclk clk 0 pulse(0 {vdd} 1u 5n 5n 7.995u 16u)

* codes change 4 us before their cycle: cycles 0 to 2 at code 0, cycles 3 to 17 at codes 1 to 15,
* cycles 18 and 19 at code 1 stepping down
vb0 b0 0 pwl(0 0 45u 0 45.005u {vdd} 61u {vdd} 61.005u 0 77u 0 77.005u {vdd} 93u {vdd} 93.005u 0 109u 0 109.005u {vdd}
+ 125u {vdd} 125.005u 0 141u 0 141.005u {vdd} 157u {vdd} 157.005u 0 173u 0 173.005u {vdd} 189u {vdd} 189.005u 0
+ 205u 0 205.005u {vdd} 221u {vdd} 221.005u 0 237u 0 237.005u {vdd} 253u {vdd} 253.005u 0 269u 0 269.005u {vdd})
vb1 b1 0 pwl(0 0 61u 0 61.005u {vdd} 93u {vdd} 93.005u 0 125u 0 125.005u {vdd} 157u {vdd} 157.005u 0 189u 0
+ 189.005u {vdd} 221u {vdd} 221.005u 0 253u 0 253.005u {vdd} 285u {vdd} 285.005u 0)
vb2 b2 0 pwl(0 0 93u 0 93.005u {vdd} 157u {vdd} 157.005u 0 221u 0 221.005u {vdd} 285u {vdd} 285.005u 0)
vb3 b3 0 pwl(0 0 157u 0 157.005u {vdd} 285u {vdd} 285.005u 0)
vup up 0 pwl(0 {vdd} 285u {vdd} 285.005u 0)

* start at mid-scale with the code flops at 0 and the reset released; with RST low and CLK static
* their state is otherwise free
.ic v(out)=1.65 v(xdut.sum)=0.4 v(xdut.xctl.sel0)=0 v(xdut.xctl.sel1)=0 v(xdut.xctl.sel2)=0 v(xdut.xctl.sel3)=0 v(xdut.xctl.reset_q)={vdd}

* starting values for the bias lines of the amplifier
.nodeset v(xdut.pb)=2.2 v(xdut.nb)=0.9

.control
* gmin at 1e-15 in place of 1e-12: some mismatch samples stop at the operating point with every node at nan,
* after gmin and source stepping, and converge with the lower gmin, which reads the step 0.02 uV lower at tt
option reltol=1e-4 vntol=1e-9 chgtol=1e-17 method=gear gmin=1e-15
tran 10n 329u 0 50n
* sampled against mid-scale, because meas keeps 7 digits and 1 uV of 1.65 V is a step's 1.3 %
let relative = v(out) - 1.65
let samples = vector(21)
let index = 0
while index < 21
  let when = 1e-6 + index * 16e-6 + 7.8e-6
  meas tran sample find relative at = $&when
  let samples[index] = sample
  let index = index + 1
end

* code 0 drift, mean of three cycles
let drift = (samples[3] - samples[0]) / 3 * 1e6
let step1 = (samples[4] - samples[3]) * 1e6
let ratios = vector(15)
let code = 1
while code < 16
  let ratios[code - 1] = (samples[code + 3] - samples[code + 2]) * 1e6 / (code * step1)
  let code = code + 1
end
let down = (samples[18] - samples[20]) / 2 * 1e6
let ratio_low = vecmin(ratios)
let ratio_high = vecmax(ratios)
let down_up = down / step1
let drift_pct = 100 * abs(drift) / step1
let ratio15 = ratios[14]
echo step_cu_uv = $&step1
echo ratio_min = $&ratio_low
echo ratio_max = $&ratio_high
echo ratio_15 = $&ratio15
echo down_up_ratio = $&down_up
echo drift_uv = $&drift
echo drift_pct = $&drift_pct
.endc
.end
