* clockgen capture of a walking 1 through B0 to B3 and UP, changed 70 ns before and after clock edges
.include ../build/netlist/params.spice
.param first=1u hold=70n change=2n
vdd vdd 0 {vdd}
vrst rst 0 pwl(0 {vdd} 0.2u {vdd} {0.2u + change} 0)
vclk clk 0 pulse(0 {vdd} {first} 1n 1n {clock_period/2 - 1n} {clock_period})
xdut vdd 0 clk rst up b0 b1 b2 b3 p1 p2 p1e p2e sel0 sel1 sel2 sel3 upq rsw clockgen

* edge k rises at first + k clock_period and takes B0, B1, B2, B3, UP and 0 in turn. Each bit rises on one
* side of an edge and falls on the other, settled 70 ns before the edge or starting 70 ns after it.
.param before0={first - hold - change} after0={first + hold}
.param before2={first + 2*clock_period - hold - change} after2={first + 2*clock_period + hold}
.param before4={first + 4*clock_period - hold - change} after4={first + 4*clock_period + hold}
vb0 b0 0 pwl(0 0 {before0} 0 {before0 + change} {vdd} {after0} {vdd} {after0 + change} 0)
vb1 b1 0 pwl(0 0 {after0} 0 {after0 + change} {vdd} {before2} {vdd} {before2 + change} 0)
vb2 b2 0 pwl(0 0 {before2} 0 {before2 + change} {vdd} {after2} {vdd} {after2 + change} 0)
vb3 b3 0 pwl(0 0 {after2} 0 {after2 + change} {vdd} {before4} {vdd} {before4 + change} 0)
vup up 0 pwl(0 0 {before4} 0 {before4 + change} {vdd} {after4} {vdd} {after4 + change} 0)

* load as in clockgen_phases
cp1 p1 0 30f
cp2 p2 0 30f
cp1e p1e 0 25f
cp2e p2e 0 25f
csel0 sel0 0 40f
csel1 sel1 0 40f
csel2 sel2 0 40f
csel3 sel3 0 40f
cupq upq 0 35f
crsw rsw 0 25f

* the control reads its timing from these nodes
vperiod period 0 {clock_period}
vfirst start 0 {first}

.tran 5n {first + 5*clock_period + 1.5u} 0 500n

.control
* settings as in clockgen_phases, with chgtol at 1e-18 C. At the default, ngspice stopped with timestep too
* small (every node NaN) at one code edge or another while the master latches were open, so this bench
* takes about three times as long as it would.
option method=gear rshunt=1e10 chgtol=1e-18
optran 0 0 0 20n 300n 100n
run
let supply = v(vdd)[0]
let period = v(period)[0]
let start = v(start)[0]

* every output 10 ns before each edge, 1 us after it and in the middle of phase 2; edge -1 is the reset
let points = length(time)
let errors = 0
let edge = 0
while edge < 6
  foreach offset -10e-9 1e-6 9e-6
    let when = start + edge * period + $offset
    let taken = edge - (when lt start + edge * period)
    let index = mean(time lt when) * points
    let inside = (when lt start + 5 * period + 1.5e-6)
    if inside
      let bit = 0
      foreach out sel0 sel1 sel2 sel3 upq
        let expected = (taken eq bit) * supply
        let errors = errors + (abs(v($out)[index] - expected) gt 0.1 * supply)
        let bit = bit + 1
      end
      let expected = (taken lt 0) * supply
      let errors = errors + (abs(v(rsw)[index] - expected) gt 0.1 * supply)
    end
  end
  let edge = edge + 1
end
echo capture_errors = $&errors
.endc
.end
