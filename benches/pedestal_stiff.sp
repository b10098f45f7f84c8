* demux8 hold pedestal of channel 3 at three bus levels, with BUS driven by the level source itself
.options reltol=1e-4 vntol=1e-9 method=gear
vdd vdd 0 {vdd}
vlevel bus 0 1.65
vs3 s3 0 pwl(0 {vdd} 16u {vdd} 16.0001u 0)
vopen open 0 0
xdut vdd 0 bus open open open s3 open open open open h0 h1 h2 h3 h4 h5 h6 h7 demux8

* the open channels' hold nodes have no dc path, and the operating point needs one
rh0 h0 0 1g
rh1 h1 0 1g
rh2 h2 0 1g
rh4 h4 0 1g
rh5 h5 0 1g
rh6 h6 0 1g
rh7 h7 0 1g

* hold node against the bus level, so that meas keeps its digits
eheld held 0 h3 bus 1

.control
let levels = vector(3)
let levels[0] = 0.4
let levels[1] = 1.65
let levels[2] = 2.9
let steps = vector(3)
let index = 0
while index < 3
  alter vlevel dc = levels[index]
  tran 10n 18u
  meas tran held_before_v find v(held) at=15.9u
  meas tran held_after_v find v(held) at=18u
  let steps[index] = (held_after_v - held_before_v) * 1e6
  let index = index + 1
end
let pedestal_low = steps[0]
let pedestal_mid = steps[1]
let pedestal_high = steps[2]
let pedestal = maximum(abs(steps))
echo pedestal_low_uv = $&pedestal_low
echo pedestal_mid_uv = $&pedestal_mid
echo pedestal_high_uv = $&pedestal_high
echo pedestal_uv = $&pedestal
.endc
.end
