* integrator output noise from 1 Hz to 31 kHz in reset, and the operating point it is taken at
.include ../build/netlist/params.spice
.include phases.inc
vdd vdd 0 {vdd}
vref vref 0 {vref_level}
vcm vcm 0 dc {vcm_level} ac 1
vrsw rsw 0 {vdd}
vupq upq 0 {vdd}
vsel0 sel0 0 0
vsel1 sel1 0 0
vsel2 sel2 0 0
vsel3 sel3 0 0
xdut vdd 0 vref vcm p1 p2 p1e p2e sel0 sel1 sel2 sel3 upq rsw out integrator
cl out 0 {bus_load}

* starting values for the bias lines of the amplifier
.nodeset v(out)={vcm_level} v(xdut.sum)={vcm_level} v(xdut.pb)=2.2 v(xdut.nb)=0.9

.control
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
