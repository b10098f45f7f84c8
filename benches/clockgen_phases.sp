* clockgen phases at the integrator's input load, over one clock cycle
.include ../build/netlist/params.spice
vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 0.5u 1n 1n {clock_period/2 - 1n} {clock_period})
vup up 0 0
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
xdut vdd 0 clk rst up b0 b1 b2 b3 p1 p2 p1e p2e sel0 sel1 sel2 sel3 upq rsw clockgen

* RST held, so the flops stay cleared and only the phases move
vrst rst 0 {vdd}

* the integrator's input gates at ff_cold (5 fF a logic pair, 10 fF a drive pair) plus 20 fF of wiring a line.
* Capacitors are used in place of an integrator instance, which took 2 to 3.5 times as long to run. Against
* that instance they read the gap and the edges up to 0.7 ns worse and the lead up to 0.5 ns better.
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

.tran 5n {clock_period/2 + 1u} 0 500n

.control
* the operating point comes from a supply ramp, because a flat-start Newton turns NaN on the 3.3 V sg13_hv
* models, and 100 pS from every node to ground holds the stack nodes that float between two off devices
option method=gear rshunt=1e10
optran 0 0 0 20n 300n 100n
run
let supply = v(vdd)[0]
let low = 0.1 * supply
let half = 0.5 * supply
let high = 0.9 * supply

* gap from the late phase that ends to the early phase that starts, both at 10 %
meas tran ends when v(p2) = low fall = 1
meas tran starts when v(p1e) = low rise = 1
let gap = starts - ends
meas tran ends when v(p1) = low fall = 1
meas tran starts when v(p2e) = low rise = 1
let gap = min(gap, starts - ends)

* lead of each early phase over its late phase at half supply, on both edges
let lead = 1
foreach phase 1 2
  foreach edge rise fall
    meas tran early when v(p{$phase}e) = half $edge = 1
    meas tran late when v(p{$phase}) = half $edge = 1
    let lead = min(lead, late - early)
  end
end

* slowest 10 to 90 % edge
let slowest = 0
foreach out p1 p2 p1e p2e
  meas tran rising trig v($out) val = low rise = 1 targ v($out) val = high rise = 1
  meas tran falling trig v($out) val = high fall = 1 targ v($out) val = low fall = 1
  let slowest = max(slowest, max(rising, falling))
end

let gap_ns = gap * 1e9
let lead_ns = lead * 1e9
let edge_ns = slowest * 1e9
echo gap_ns = $&gap_ns
echo lead_ns = $&lead_ns
echo edge_ns = $&edge_ns
.endc
.end
