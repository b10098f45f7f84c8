* integrator output noise from 1 Hz to 31 kHz in reset, and the operating point it is taken at
vdd vdd 0 {vdd}
vref vref 0 0.65
vcm vcm 0 dc 0.40 ac 1
vrst rst 0 {vdd}
vclk clk 0 0
vup up 0 {vdd}
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
xdut vdd 0 vref vcm clk rst up b0 b1 b2 b3 out integrator
cl out 0 150p

* starting values for the bias lines of the amplifier
.nodeset v(out)=0.4 v(xdut.sum)=0.4 v(xdut.pb)=2.2 v(xdut.nb)=0.9

.control
* the operating point in reset does not converge without a path to ground from every node, probably for
* the control's stack nodes that float between two off devices; 1 pS from every node gives one
option rshunt=1e12
op
let offsets = vector(2)
let offsets[0] = abs(v(out) - v(vcm)) * 1e3
let offsets[1] = abs(v(xdut.sum) - v(vcm)) * 1e3
let worst = vecmax(offsets)
echo op_offset_mv = $&worst
destroy all

* a dec sweep stops at its last point below 31 kHz, so the band is two sweeps that end exactly on 10 kHz and 31 kHz
let totals = vector(2)
noise v(out) vcm dec 20 1 10k
let totals[0] = onoise_total
destroy all
noise v(out) vcm lin 211 10k 31k
let totals[1] = onoise_total
destroy all
let total = sqrt(totals[0]^2 + totals[1]^2) * 1e6
echo noise_uvrms = $&total
.endc
.end
