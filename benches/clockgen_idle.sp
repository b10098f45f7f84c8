* clockgen outputs under RST at every static CLK and input level, and at code 0 with the clock running
.include ../build/netlist/params.spice
.param first=1u
vdd vdd 0 {vdd}
vrst rst 0 {vdd}
vclk clk 0 0
vup up 0 0
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
xdut vdd 0 clk rst up b0 b1 b2 b3 p1 p2 p1e p2e sel0 sel1 sel2 sel3 upq rsw clockgen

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

.control
* settings as in clockgen_phases; the supply ramp that finds the operating point reads the dc values,
* so the alter lines below take effect
option method=gear rshunt=1e10
optran 0 0 0 20n 300n 100n

* reset state, every output checked against RSW high and the rest low
op
set supply = $&v(vdd)
set period = $&v(period)
set start = $&v(start)
* each op opens a new plot, so the count is kept in a variable
set wrong = 0
foreach clock 0 $supply
  foreach level 0 $supply
    alter vclk dc = $clock
    foreach source vup vb0 vb1 vb2 vb3
      alter $source dc = $level
    end
    op
    let count = $wrong + (v(rsw) lt 0.9 * $supply)
    foreach out sel0 sel1 sel2 sel3 upq
      let count = count + (v($out) gt 0.1 * $supply)
    end
    set wrong = $&count
  end
end
let idle = $wrong eq 0
echo rst_idle = $&idle

* code 0 with RST released at 200 ns and taken by the edge at first; transitions from 1 us after that
* capture to 1 us after the next one, across both phases
foreach source vup vb0 vb1 vb2 vb3
  alter $source dc = 0
end
let high = $period / 2 - 1e-9
alter @vclk[pulse] = [ 0 $supply $start 1e-9 1e-9 $&high $period ]
alter @vrst[pwl] = [ 0 $supply 0.2e-6 $supply 0.202e-6 0 ]
let stop = $start + $period + 1.5e-6
tran 5n $&stop 0 500n
let points = length(time)
let inside = (time ge $start + 1e-6) * (time le $start + $period + 1e-6)
let toggles = 0
foreach out sel0 sel1 sel2 sel3 upq rsw
  let above = v($out) gt 0.5 * $supply
  let changes = abs(above[1,points-1] - above[0,points-2]) * inside[1,points-1]
  let toggles = toggles + mean(changes) * (points - 1)
end
let covered = time[points-1] ge $start + $period + 1e-6
if covered
  echo code0_toggles = $&toggles
else
  echo code0_toggles = incomplete
end
.endc
.end
