* ota closed-loop settling of a 1 mV output step at 100, 150 and 300 pF
vdd vdd 0 {vdd}
vcm inp 0 0.4
xbias vdd 0 pb nb bias
xdut vdd 0 inp inn out pb nb ota
cl out 0 150p

* charge step onto SUM as in the integrator: 109 mV on 0.3 pF moves OUT by 1 mV over 32.6 pF
cf out inn 32.6p
cs inn drive 0.3p
vdrive drive 0 pwl(0 0.4 2u 0.4 2.01u 0.2909)

* dc path holds OUT at mid-scale; the inductor carries no current at the operating point and
* far too little to matter during the transient
vlevel level 0 -1.25
eshift shifted level out 0 1
ldc shifted inn 1e6

* starting values for the high-gain dc loop
.nodeset v(out)=1.65 v(inn)=0.4 v(pb)=2.2 v(nb)=0.9

.control
option reltol=1e-6 vntol=1e-10 abstol=1e-13 method=gear
foreach load 100p 150p 300p
  alter cl $load
  tran 2n 30u 0 20n
  let start = v(out)[0]
  let moved = v(out) - start
  * measured on the change alone, because meas keeps 7 digits and 1 uV of 1.65 V is the whole band
  meas tran final avg moved from = 25u to = 30u
  let band = 1e-3 * abs(final)
  let error = abs(moved - final)
  meas tran last when error = band fall = last
  let settle = (last - 2e-6) * 1e6
  let step = final * 1e3
  echo step_{$load}_mv = $&step
  echo settle_{$load}_us = $&settle
  destroy
end
.endc
.end
