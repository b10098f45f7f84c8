* integrator settling of a code 15 step to 0.1 % within phase 2, at 100, 150 and 300 pF
vdd vdd 0 {vdd}
vref vref 0 0.65
vcm vcm 0 0.40
vrst rst 0 0
vclk clk 0 pulse(0 {vdd} 1u 5n 5n 7.995u 16u)
vup up 0 {vdd}
vb0 b0 0 {vdd}
vb1 b1 0 {vdd}
vb2 b2 0 {vdd}
vb3 b3 0 {vdd}
xdut vdd 0 vref vcm clk rst up b0 b1 b2 b3 out integrator
cl out 0 150p

* the code flops at 0 and the reset released; with RST low and CLK static their state is otherwise free
.ic v(out)=1.65 v(xdut.sum)=0.4 v(xdut.xctl.sel0)=0 v(xdut.xctl.sel1)=0 v(xdut.xctl.sel2)=0 v(xdut.xctl.sel3)=0 v(xdut.xctl.reset_q)={vdd}

* starting values for the bias lines of the amplifier
.nodeset v(xdut.pb)=2.2 v(xdut.nb)=0.9

.control
option reltol=1e-4 vntol=1e-9 method=gear
foreach load 100p 150p 300p
  alter cl $load
  tran 10n 33u 0 50n
  * sampled against mid-scale, because meas keeps 7 digits and 1 uV of 1.65 V is a whole band
  let relative = v(out) - 1.65

  * the code 15 packet of cycle 1 integrates in its phase 2, from 25 us to 33 us
  meas tran before find relative at = 16.9u
  meas tran start find relative at = 24.9u
  meas tran end find relative at = 32.9u
  let moved = relative - start
  let final = end - start
  * the top-plate switches take their channel charge back from SUM as phase 2 opens, so OUT
  * moves by more than the packet within the phase; the band is 0.1 % of the packet of the whole cycle
  let packet = end - before
  let band = 1e-3 * abs(packet)
  let error = abs(moved - final)
  meas tran last when error = band fall = last
  let settle = (last - 25e-6) * 1e6
  let packet_uv = packet * 1e6
  echo settle_{$load}_us = $&settle
  echo packet_{$load}_uv = $&packet_uv
  destroy
end
.endc
.end
