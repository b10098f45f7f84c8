* integrator supply current: mean over 4 cycles at code 15 from mid-scale, then over 4 cycles in reset; the larger is printed
vdd vdd 0 {vdd}
vref vref 0 0.65
vcm vcm 0 0.40
vrst rst 0 pwl(0 0 81u 0 81.005u {vdd})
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
option reltol=1e-4 vntol=1e-9 chgtol=1e-17 method=gear
let currents = vector(2)
tran 10n 161u 0 50n
meas tran running avg i(vdd) from = 17u to = 81u
meas tran resting avg i(vdd) from = 97u to = 161u
let currents[0] = -running * 1e6
let currents[1] = -resting * 1e6
let running_ua = currents[0]
let reset_ua = currents[1]
let worst = vecmax(currents)
echo idd_running_ua = $&running_ua
echo idd_reset_ua = $&reset_ua
echo idd_ua = $&worst
.endc
.end
