* demux8 hold droop of channel 3 with the bus 1 V away
.options reltol=1e-4 vntol=1e-9 method=gear
.include ../build/netlist/params.spice
vdd vdd 0 {vdd}
vlevel mid 0 1.65
vsign sign 0 1
vramp ramp 0 pwl(0 0 20u 0 21u 1)
bmove level mid v = v(sign) * v(ramp)
rbus level bus 1k
cbus bus 0 150p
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

* hold node against the starting level, so that meas keeps its digits
eheld held 0 h3 mid 1

* a refresh interval of eight channels over one DAC step, in s/V, read back by meas
vrefresh refresh 0 {8 * clock_period / dac_step}

.control
let signs = vector(2)
let signs[0] = 1
let signs[1] = -1
let slopes = vector(2)
let index = 0
while index < 2
  alter vsign dc = signs[index]
  tran 1u 10.1m
  meas tran held_start_v find v(held) at=0.1m
  meas tran held_end_v find v(held) at=10.1m
  meas tran refresh_s_per_v find v(refresh) at=10.1m
  let slopes[index] = (held_end_v - held_start_v) / 10m * 1e6
  let index = index + 1
end
let droop_up = slopes[0]
let droop_down = slopes[1]
let droop = maximum(abs(slopes))
echo droop_up_uv_per_s = $&droop_up
echo droop_down_uv_per_s = $&droop_down
let droop_refresh = droop * 1e-6 * refresh_s_per_v
echo droop_uv_per_s = $&droop
echo droop_refresh_steps = $&droop_refresh
.endc
.end
