* integrator settling of a code 15 step to 0.1 % within phase 2, at 100, 150 and 300 pF
.include ../build/netlist/params.spice
.include phases.inc
vdd vdd 0 {vdd}
vref vref 0 {vref_level}
vcm vcm 0 {vcm_level}
vrsw rsw 0 0
vupq upq 0 {vdd}
vsel0 sel0 0 pwl(0 0 {code_at} 0 {code_at+phase_edge} {vdd})
vsel1 sel1 0 pwl(0 0 {code_at} 0 {code_at+phase_edge} {vdd})
vsel2 sel2 0 pwl(0 0 {code_at} 0 {code_at+phase_edge} {vdd})
vsel3 sel3 0 pwl(0 0 {code_at} 0 {code_at+phase_edge} {vdd})
xdut vdd 0 vref vcm p1 p2 p1e p2e sel0 sel1 sel2 sel3 upq rsw out integrator
cl out 0 {bus_load}

* the control reads its timing from these nodes
vperiod period 0 {clock_period}
vfirst start 0 {first}

.tran 10n {first + 2*clock_period} 0 50n
.ic v(out)=1.65 v(xdut.sum)={vcm_level}

* starting values for the bias lines of the amplifier
.nodeset v(xdut.pb)=2.2 v(xdut.nb)=0.9

.control
option reltol=1e-4 vntol=1e-9 method=gear pivtol=1e-18
foreach load 100p 150p 300p
  alter cl $load
  run
  let period = v(period)[0]
  let begin = v(start)[0]
  * sampled against mid-scale, because meas keeps 7 digits and 1 uV of 1.65 V is a whole band
  let relative = v(out) - 1.65

  * the code 15 packet of cycle 1 integrates in its phase 2, which opens half a period into the cycle
  let opens = begin + 1.5 * period
  let when = begin + period - 0.1e-6
  meas tran before find relative at = $&when
  let when = opens - 0.1e-6
  meas tran start find relative at = $&when
  let when = begin + 2 * period - 0.1e-6
  meas tran end find relative at = $&when
  let moved = relative - start
  let final = end - start
  * the top-plate switches take their channel charge back from SUM as phase 2 opens, so OUT
  * moves by more than the packet within the phase; the band is 0.1 % of the packet of the whole cycle
  let packet = end - before
  let band = 1e-3 * abs(packet)
  let error = abs(moved - final)
  meas tran last when error = band fall = last
  let settle = (last - opens) * 1e6
  let packet_uv = packet * 1e6
  echo settle_{$load}_us = $&settle
  echo packet_{$load}_uv = $&packet_uv
  destroy
end
.endc
.end
