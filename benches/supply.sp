* integrator supply current: mean over 4 cycles at code 15 from mid-scale, then over 4 cycles in reset; the larger is printed
.include ../build/netlist/params.spice
.include phases.inc
vdd vdd 0 {vdd}
vref vref 0 {vref_level}
vcm vcm 0 {vcm_level}
vupq upq 0 {vdd}
xdut vdd 0 vref vcm p1 p2 p1e p2e sel0 sel1 sel2 sel3 upq rsw out integrator
cl out 0 {bus_load}

* the control reads its timing from these nodes
vperiod period 0 {clock_period}
vfirst start 0 {first}

* code 15 from cycle 0; reset from cycle 5, which clears the code as the clock generator does
vsel0 sel0 0 pwl(0 0 {code_at} 0 {code_at+phase_edge} {vdd} {code_at+5*clock_period} {vdd}
+ {code_at+5*clock_period+phase_edge} 0)
vsel1 sel1 0 pwl(0 0 {code_at} 0 {code_at+phase_edge} {vdd} {code_at+5*clock_period} {vdd}
+ {code_at+5*clock_period+phase_edge} 0)
vsel2 sel2 0 pwl(0 0 {code_at} 0 {code_at+phase_edge} {vdd} {code_at+5*clock_period} {vdd}
+ {code_at+5*clock_period+phase_edge} 0)
vsel3 sel3 0 pwl(0 0 {code_at} 0 {code_at+phase_edge} {vdd} {code_at+5*clock_period} {vdd}
+ {code_at+5*clock_period+phase_edge} 0)
vrsw rsw 0 pwl(0 0 {code_at+5*clock_period} 0 {code_at+5*clock_period+phase_edge} {vdd})

.tran 10n {first + 10*clock_period} 0 50n
.ic v(out)=1.65 v(xdut.sum)={vcm_level}

* starting values for the bias lines of the amplifier
.nodeset v(xdut.pb)=2.2 v(xdut.nb)=0.9

.control
* chgtol at its default reads the same currents to 0.01 % as at 1e-17, in 2.6 times less time
option reltol=1e-4 vntol=1e-9 method=gear pivtol=1e-18
run
let period = v(period)[0]
let start = v(start)[0]
let currents = vector(2)

* cycles 1 to 4 running and 6 to 9 in reset
let from = start + period
let to = start + 5 * period
meas tran running avg i(vdd) from = $&from to = $&to
let from = start + 6 * period
let to = start + 10 * period
meas tran resting avg i(vdd) from = $&from to = $&to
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
