* bias start-up from a VDD ramp of 10 us
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vcm inp 0 0.4
xbias vdd 0 pb nb bias
xdut vdd 0 inp out out pb nb ota
cl out 0 150p

* starting values for the operating point; ngspice also starts a uic transient from them,
* so .ic puts the nodes back to zero for the ramp
.nodeset v(out)=0.4 v(pb)=2.2 v(nb)=0.9
.ic v(out)=0 v(pb)=0 v(nb)=0

* the core snaps on within nanoseconds; the trapezoidal rule lost the step there in one mismatch sample
.options method=gear

.control
let reference = vector(2)
op
let reference[0] = v(nb)
let reference[1] = -i(vdd)
destroy
let nb_op = reference[0]
let idd_op = reference[1]
tran 10n 100u 0 100n uic
meas tran nb_end avg v(nb) from = 90u to = 100u
meas tran idd_end avg i(vdd) from = 90u to = 100u
let settled = 0.9 * nb_op
let highest = vecmax(v(nb))
* a bias that never starts reports the whole run
let start = 100
if highest > settled
  meas tran reached when v(nb) = settled rise = 1
  let start = reached * 1e6
end
let error = abs(nb_end - nb_op) * 1e3
let ratio = -idd_end / idd_op
echo startup_us = $&start
echo startup_error_mv = $&error
echo startup_idd_ratio = $&ratio
.endc
.end
