* clockgen phases, code capture and reset over six clock cycles at 62.5 khz
vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 4u 1n 1n 7.999u 16u)
vrst rst 0 pwl(0 {vdd} 10u {vdd} 10.002u 0 72u 0 72.002u {vdd} 74u {vdd} 74.002u 0)
vup up 0 pwl(0 {vdd} 6u {vdd} 6.002u 0 30u 0 30.002u {vdd} 40u {vdd} 40.002u 0 56u 0 56.002u {vdd})
vb0 b0 0 pwl(0 {vdd} 6u {vdd} 6.002u 0 30u 0 30.002u {vdd} 40u {vdd} 40.002u 0 78u 0 78.002u {vdd})
vb1 b1 0 pwl(0 {vdd} 6u {vdd} 6.002u 0 40u 0 40.002u {vdd})
vb2 b2 0 pwl(0 {vdd} 6u {vdd} 6.002u 0 40u 0 40.002u {vdd})
vb3 b3 0 pwl(0 {vdd} 6u {vdd} 6.002u 0 30u 0 30.002u {vdd} 56u {vdd} 56.002u 0 78u 0 78.002u {vdd})
xdut vdd 0 clk rst up b0 b1 b2 b3 dr0 dc0 tc0 ts0 dr1 dc1 tc1 ts1 dr2 dc2 tc2 ts2 dr3 dc3 tc3 ts3 rsw clockgen

* switch gates of branch 3 (8 of about 2 fF) plus wiring, on every output
cdr0 dr0 0 30f
cdc0 dc0 0 30f
ctc0 tc0 0 30f
cts0 ts0 0 30f
cdr1 dr1 0 30f
cdc1 dc1 0 30f
ctc1 tc1 0 30f
cts1 ts1 0 30f
cdr2 dr2 0 30f
cdc2 dc2 0 30f
ctc2 tc2 0 30f
cts2 ts2 0 30f
cdr3 dr3 0 30f
cdc3 dc3 0 30f
ctc3 tc3 0 30f
cts3 ts3 0 30f
crsw rsw 0 30f

.control
* ngspice stopped runs of this cell with timestep too small until all of these were set: an operating
* point from a supply ramp, because a flat-start Newton turns NaN on the 3.3 V sg13_hv models, backward
* Euler with steps of at most 5 ns, and 100 pS from every node to ground, which holds the stack nodes
* that float between two off devices
option method=gear maxord=1 rshunt=1e10
optran 0 0 0 1n 500n 200n
set outputs = ( tc0 ts0 dr0 dc0 tc1 ts1 dr1 dc1 tc2 ts2 dr2 dc2 tc3 ts3 dr3 dc3 rsw )

* reset state at the operating point, with the code inputs high
op
set supply = $&v(vdd)
let wrong = 0
foreach out tc0 dc0 tc1 dc1 tc2 dc2 tc3 dc3 rsw
  if v($out) < 0.9 * $supply
    let wrong = wrong + 1
  end
end
foreach out ts0 dr0 ts1 dr1 ts2 dr2 ts3 dr3
  if v($out) > 0.1 * $supply
    let wrong = wrong + 1
  end
end
let idle = wrong eq 0
echo rst_idle = $&idle

tran 5n 100u 0 5n
let low = 0.1 * $supply
let half = 0.5 * $supply
let high = 0.9 * $supply

* code 0 from the release of RSW at 20 us to the capture at 36 us, with UP and B changing in between
let points = length(time)
let inside = (time ge 20.5u) * (time le 36u)
let toggles = 0
foreach out $outputs
  let above = v($out) gt half
  let changes = abs(above[1,points-1] - above[0,points-2]) * inside[1,points-1]
  let toggles = toggles + mean(changes) * (points - 1)
end
echo code0_toggles = $&toggles

* gap from the phase that ends falling to 10 % to the other phase rising to 10 %, and lead of the
* early phase over the late one at half supply, after clock edges with the branch selected
let gap = 1
let lead = 1
foreach edge 44 52 60 68 92
  if $edge = 44
    set gone = ( tc3 dr3 )
    set come = ( ts3 dc3 )
  end
  if $edge = 52
    set gone = ( ts3 dc3 )
    set come = ( tc3 dc3 )
  end
  if $edge = 60
    set gone = ( tc3 dc3 )
    set come = ( ts3 dr3 )
  end
  if $edge = 68
    set gone = ( ts2 dr2 )
    set come = ( tc2 dr2 )
  end
  if $edge = 92
    set gone = ( tc0 dr0 )
    set come = ( ts0 dc0 )
  end
  meas tran early_off when v($gone[1]) = $&low fall = 1 td = {$edge}u
  meas tran late_off when v($gone[2]) = $&low fall = 1 td = {$edge}u
  meas tran early_on when v($come[1]) = $&low rise = 1 td = {$edge}u
  meas tran late_on when v($come[2]) = $&low rise = 1 td = {$edge}u
  let last_off = early_off
  if late_off > early_off
    let last_off = late_off
  end
  let first_on = early_on
  if late_on < early_on
    let first_on = late_on
  end
  if first_on - last_off < gap
    let gap = first_on - last_off
  end
  meas tran early_fall when v($gone[1]) = $&half fall = 1 td = {$edge}u
  meas tran late_fall when v($gone[2]) = $&half fall = 1 td = {$edge}u
  if late_fall - early_fall < lead
    let lead = late_fall - early_fall
  end
end
let nonoverlap = gap * 1e9
let early_lead = lead * 1e9
echo nonoverlap_ns = $&nonoverlap
echo early_lead_ns = $&early_lead

* 10 to 90 % edges of the branch 3 outputs after 44 us and of RSW around the reset pulse
let rise = 0
let fall = 0
foreach out tc3 ts3 dr3 dc3 rsw
  set start = 44u
  if $out eq rsw
    set start = 70u
  end
  meas tran edge_rise trig v($out) val = $&low rise = 1 td = $start targ v($out) val = $&high rise = 1 td = $start
  meas tran edge_fall trig v($out) val = $&high fall = 1 td = $start targ v($out) val = $&low fall = 1 td = $start
  if edge_rise > rise
    let rise = edge_rise
  end
  if edge_fall > fall
    let fall = edge_fall
  end
end
let rise_ns = rise * 1e9
let fall_ns = fall * 1e9
echo rise_ns = $&rise_ns
echo fall_ns = $&fall_ns

* every output against the truth table in the middle of each phase; p1 is 1 in phase 1
compose sample values 8u 16u 24u 32u 40u 48u 56u 64u 70u 73u 75u 80u 88u 96u
compose code values 0 0 0 0 9 9 14 14 6 0 0 0 15 15
compose upward values 0 0 0 0 1 1 0 0 1 1 1 1 1 1
compose p1 values 1 0 1 0 1 0 1 0 1 1 1 0 1 0
compose held values 1 1 0 0 0 0 0 0 0 1 1 1 0 0
let errors = 0
let row = 0
while row < length(sample)
  let index = mean(time lt sample[row]) * points
  let drive = upward[row] * p1[row] + (1 - upward[row]) * (1 - p1[row])
  let branch = 0
  while branch < 4
    let selected = floor(code[row] / 2 ^ branch) - 2 * floor(code[row] / 2 ^ (branch + 1))
    compose expected values 0 0 0 0
    let expected[0] = selected * p1[row] + 1 - selected
    let expected[1] = selected * (1 - p1[row])
    let expected[2] = selected * drive
    let expected[3] = selected * (1 - drive) + 1 - selected
    let column = 0
    foreach kind tc ts dr dc
      let level = v({$kind}$&branch)[index]
      if abs(level - expected[column] * $supply) > low
        let errors = errors + 1
      end
      let column = column + 1
    end
    let branch = branch + 1
  end
  if abs(v(rsw)[index] - held[row] * $supply) > low
    let errors = errors + 1
  end
  let row = row + 1
end
echo logic_errors = $&errors

meas tran idd avg i(vdd) from = 20u to = 100u
let idd_ua = -idd * 1e6
echo idd_ua = $&idd_ua
.endc
.end
