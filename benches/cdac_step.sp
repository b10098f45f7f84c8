* cdac step: charge packets of codes 1 and 15 up and down, and drift at code 0, with an ideal amplifier
vvref vref 0 0.65
vvcm vcm 0 0.40
xdut vref vcm sum 0 dr0 dc0 tc0 ts0 dr1 dc1 tc1 ts1 dr2 dc2 tc2 ts2 dr3 dc3 tc3 ts3 cdac

* the sized Cf at tt
cf sum out 32.58p

* OUT is referred to VCM, so SUM rests at VCM. Referred to ground, the offset OUT / 1e3 on SUM would add
* the same charge to every packet, up or down.
eamp out vcm vcm sum 1e3

* 62.5 khz, with cycle k starting at 8 us + k 16 us. Cycles 0 to 2 hold code 0, 3 to 5 step code 1 up,
* 6 to 8 code 1 down, 9 to 11 code 15 up and 12 to 14 code 15 down. Phase 1 starts with the cycle and phase 2
* 8 us later. TC and TS lead DR and DC by 5 ns, the phases are 20 ns apart, and an unselected branch holds
* TC and DC on. The sources below are written by benches/cdac_step_sources.py.
vdr0 dr0 0 pwl(0 0 56.01u 0 56.011u {vdd} 63.99u {vdd} 63.991u 0 72.01u 0 72.011u {vdd} 79.99u {vdd} 79.991u 0
+ 88.01u 0 88.011u {vdd} 95.99u {vdd} 95.991u 0 112.01u 0 112.011u {vdd} 119.99u {vdd} 119.991u 0 128.01u 0
+ 128.011u {vdd} 135.99u {vdd} 135.991u 0 144.01u 0 144.011u {vdd} 151.99u {vdd} 151.991u 0 152.01u 0
+ 152.011u {vdd} 159.99u {vdd} 159.991u 0 168.01u 0 168.011u {vdd} 175.99u {vdd} 175.991u 0 184.01u 0
+ 184.011u {vdd} 191.99u {vdd} 191.991u 0 208.01u 0 208.011u {vdd} 215.99u {vdd} 215.991u 0 224.01u 0
+ 224.011u {vdd} 231.99u {vdd} 231.991u 0 240.01u 0 240.011u {vdd} 247.99u {vdd} 247.991u 0)
vdc0 dc0 0 pwl(0 {vdd} 56u {vdd} 56.001u 0 64.01u 0 64.011u {vdd} 72u {vdd} 72.001u 0 80.01u 0 80.011u {vdd}
+ 88u {vdd} 88.001u 0 96.01u 0 96.011u {vdd} 111.99u {vdd} 111.991u 0 120u 0 120.001u {vdd} 127.99u {vdd}
+ 127.991u 0 136u 0 136.001u {vdd} 143.99u {vdd} 143.991u 0 160.01u 0 160.011u {vdd} 168u {vdd} 168.001u 0
+ 176.01u 0 176.011u {vdd} 184u {vdd} 184.001u 0 192.01u 0 192.011u {vdd} 207.99u {vdd} 207.991u 0 216u 0
+ 216.001u {vdd} 223.99u {vdd} 223.991u 0 232u 0 232.001u {vdd} 239.99u {vdd} 239.991u 0 248u 0 248.001u {vdd})
vtc0 tc0 0 pwl(0 {vdd} 63.985u {vdd} 63.986u 0 72.005u 0 72.006u {vdd} 79.985u {vdd} 79.986u 0 88.005u 0
+ 88.006u {vdd} 95.985u {vdd} 95.986u 0 104.005u 0 104.006u {vdd} 111.985u {vdd} 111.986u 0 120.005u 0
+ 120.006u {vdd} 127.985u {vdd} 127.986u 0 136.005u 0 136.006u {vdd} 143.985u {vdd} 143.986u 0 152.005u 0
+ 152.006u {vdd} 159.985u {vdd} 159.986u 0 168.005u 0 168.006u {vdd} 175.985u {vdd} 175.986u 0 184.005u 0
+ 184.006u {vdd} 191.985u {vdd} 191.986u 0 200.005u 0 200.006u {vdd} 207.985u {vdd} 207.986u 0 216.005u 0
+ 216.006u {vdd} 223.985u {vdd} 223.986u 0 232.005u 0 232.006u {vdd} 239.985u {vdd} 239.986u 0 248.005u 0
+ 248.006u {vdd})
vts0 ts0 0 pwl(0 0 64.005u 0 64.006u {vdd} 71.985u {vdd} 71.986u 0 80.005u 0 80.006u {vdd} 87.985u {vdd}
+ 87.986u 0 96.005u 0 96.006u {vdd} 103.985u {vdd} 103.986u 0 112.005u 0 112.006u {vdd} 119.985u {vdd}
+ 119.986u 0 128.005u 0 128.006u {vdd} 135.985u {vdd} 135.986u 0 144.005u 0 144.006u {vdd} 151.985u {vdd}
+ 151.986u 0 160.005u 0 160.006u {vdd} 167.985u {vdd} 167.986u 0 176.005u 0 176.006u {vdd} 183.985u {vdd}
+ 183.986u 0 192.005u 0 192.006u {vdd} 199.985u {vdd} 199.986u 0 208.005u 0 208.006u {vdd} 215.985u {vdd}
+ 215.986u 0 224.005u 0 224.006u {vdd} 231.985u {vdd} 231.986u 0 240.005u 0 240.006u {vdd} 247.985u {vdd}
+ 247.986u 0)
vdr1 dr1 0 pwl(0 0 152.01u 0 152.011u {vdd} 159.99u {vdd} 159.991u 0 168.01u 0 168.011u {vdd} 175.99u {vdd}
+ 175.991u 0 184.01u 0 184.011u {vdd} 191.99u {vdd} 191.991u 0 208.01u 0 208.011u {vdd} 215.99u {vdd}
+ 215.991u 0 224.01u 0 224.011u {vdd} 231.99u {vdd} 231.991u 0 240.01u 0 240.011u {vdd} 247.99u {vdd}
+ 247.991u 0)
vdc1 dc1 0 pwl(0 {vdd} 152u {vdd} 152.001u 0 160.01u 0 160.011u {vdd} 168u {vdd} 168.001u 0 176.01u 0
+ 176.011u {vdd} 184u {vdd} 184.001u 0 192.01u 0 192.011u {vdd} 207.99u {vdd} 207.991u 0 216u 0 216.001u {vdd}
+ 223.99u {vdd} 223.991u 0 232u 0 232.001u {vdd} 239.99u {vdd} 239.991u 0 248u 0 248.001u {vdd})
vtc1 tc1 0 pwl(0 {vdd} 159.985u {vdd} 159.986u 0 168.005u 0 168.006u {vdd} 175.985u {vdd} 175.986u 0
+ 184.005u 0 184.006u {vdd} 191.985u {vdd} 191.986u 0 200.005u 0 200.006u {vdd} 207.985u {vdd} 207.986u 0
+ 216.005u 0 216.006u {vdd} 223.985u {vdd} 223.986u 0 232.005u 0 232.006u {vdd} 239.985u {vdd} 239.986u 0
+ 248.005u 0 248.006u {vdd})
vts1 ts1 0 pwl(0 0 160.005u 0 160.006u {vdd} 167.985u {vdd} 167.986u 0 176.005u 0 176.006u {vdd}
+ 183.985u {vdd} 183.986u 0 192.005u 0 192.006u {vdd} 199.985u {vdd} 199.986u 0 208.005u 0 208.006u {vdd}
+ 215.985u {vdd} 215.986u 0 224.005u 0 224.006u {vdd} 231.985u {vdd} 231.986u 0 240.005u 0 240.006u {vdd}
+ 247.985u {vdd} 247.986u 0)
vdr2 dr2 0 pwl(0 0 152.01u 0 152.011u {vdd} 159.99u {vdd} 159.991u 0 168.01u 0 168.011u {vdd} 175.99u {vdd}
+ 175.991u 0 184.01u 0 184.011u {vdd} 191.99u {vdd} 191.991u 0 208.01u 0 208.011u {vdd} 215.99u {vdd}
+ 215.991u 0 224.01u 0 224.011u {vdd} 231.99u {vdd} 231.991u 0 240.01u 0 240.011u {vdd} 247.99u {vdd}
+ 247.991u 0)
vdc2 dc2 0 pwl(0 {vdd} 152u {vdd} 152.001u 0 160.01u 0 160.011u {vdd} 168u {vdd} 168.001u 0 176.01u 0
+ 176.011u {vdd} 184u {vdd} 184.001u 0 192.01u 0 192.011u {vdd} 207.99u {vdd} 207.991u 0 216u 0 216.001u {vdd}
+ 223.99u {vdd} 223.991u 0 232u 0 232.001u {vdd} 239.99u {vdd} 239.991u 0 248u 0 248.001u {vdd})
vtc2 tc2 0 pwl(0 {vdd} 159.985u {vdd} 159.986u 0 168.005u 0 168.006u {vdd} 175.985u {vdd} 175.986u 0
+ 184.005u 0 184.006u {vdd} 191.985u {vdd} 191.986u 0 200.005u 0 200.006u {vdd} 207.985u {vdd} 207.986u 0
+ 216.005u 0 216.006u {vdd} 223.985u {vdd} 223.986u 0 232.005u 0 232.006u {vdd} 239.985u {vdd} 239.986u 0
+ 248.005u 0 248.006u {vdd})
vts2 ts2 0 pwl(0 0 160.005u 0 160.006u {vdd} 167.985u {vdd} 167.986u 0 176.005u 0 176.006u {vdd}
+ 183.985u {vdd} 183.986u 0 192.005u 0 192.006u {vdd} 199.985u {vdd} 199.986u 0 208.005u 0 208.006u {vdd}
+ 215.985u {vdd} 215.986u 0 224.005u 0 224.006u {vdd} 231.985u {vdd} 231.986u 0 240.005u 0 240.006u {vdd}
+ 247.985u {vdd} 247.986u 0)
vdr3 dr3 0 pwl(0 0 152.01u 0 152.011u {vdd} 159.99u {vdd} 159.991u 0 168.01u 0 168.011u {vdd} 175.99u {vdd}
+ 175.991u 0 184.01u 0 184.011u {vdd} 191.99u {vdd} 191.991u 0 208.01u 0 208.011u {vdd} 215.99u {vdd}
+ 215.991u 0 224.01u 0 224.011u {vdd} 231.99u {vdd} 231.991u 0 240.01u 0 240.011u {vdd} 247.99u {vdd}
+ 247.991u 0)
vdc3 dc3 0 pwl(0 {vdd} 152u {vdd} 152.001u 0 160.01u 0 160.011u {vdd} 168u {vdd} 168.001u 0 176.01u 0
+ 176.011u {vdd} 184u {vdd} 184.001u 0 192.01u 0 192.011u {vdd} 207.99u {vdd} 207.991u 0 216u 0 216.001u {vdd}
+ 223.99u {vdd} 223.991u 0 232u 0 232.001u {vdd} 239.99u {vdd} 239.991u 0 248u 0 248.001u {vdd})
vtc3 tc3 0 pwl(0 {vdd} 159.985u {vdd} 159.986u 0 168.005u 0 168.006u {vdd} 175.985u {vdd} 175.986u 0
+ 184.005u 0 184.006u {vdd} 191.985u {vdd} 191.986u 0 200.005u 0 200.006u {vdd} 207.985u {vdd} 207.986u 0
+ 216.005u 0 216.006u {vdd} 223.985u {vdd} 223.986u 0 232.005u 0 232.006u {vdd} 239.985u {vdd} 239.986u 0
+ 248.005u 0 248.006u {vdd})
vts3 ts3 0 pwl(0 0 160.005u 0 160.006u {vdd} 167.985u {vdd} 167.986u 0 176.005u 0 176.006u {vdd}
+ 183.985u {vdd} 183.986u 0 192.005u 0 192.006u {vdd} 199.985u {vdd} 199.986u 0 208.005u 0 208.006u {vdd}
+ 215.985u {vdd} 215.986u 0 224.005u 0 224.006u {vdd} 231.985u {vdd} 231.986u 0 240.005u 0 240.006u {vdd}
+ 247.985u {vdd} 247.986u 0)

.ic v(out)=0.4 v(sum)=0.4

.control
option reltol=1e-4 vntol=1e-9 chgtol=1e-17 method=gear
* steps of at most 50 ns, because 1 ns moved no packet by more than 0.05 % and took ten times as long
tran 10n 253u 0 50n

* OUT sampled 4 us into each cycle, against the start level because meas keeps 7 digits
let relative = v(out) - 0.4
let samples = vector(16)
let index = 0
while index < 16
  let when = 8e-6 + index * 16e-6 + 4e-6
  meas tran sample find relative at = $&when
  let samples[index] = sample
  let index = index + 1
end

* means over three cycles
let drift = (samples[3] - samples[0]) / 3 * 1e6
let up1 = (samples[6] - samples[3]) / 3 * 1e6
let down1 = (samples[6] - samples[9]) / 3 * 1e6
let up15 = (samples[12] - samples[9]) / 3 * 1e6
let down15 = (samples[12] - samples[15]) / 3 * 1e6
let down_up = down1 / up1
let ratio_up = up15 / (15 * up1)
let ratio_down = down15 / (15 * down1)
let drift_pct = 100 * abs(drift) / up1
echo step1_up_uv = $&up1
echo step1_down_uv = $&down1
echo step15_up_uv = $&up15
echo step15_down_uv = $&down15
echo down_up_ratio = $&down_up
echo ratio15_up = $&ratio_up
echo ratio15_down = $&ratio_down
echo drift_uv = $&drift
echo drift_pct = $&drift_pct
.endc
.end
