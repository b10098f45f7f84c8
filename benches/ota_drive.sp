* ota output drive at mid-scale, with the input overdriven by 50 mV each way
vdd vdd 0 {vdd}
vcm inn 0 0.4
vdiff inp inn 0
xbias vdd 0 pb nb bias
xdut vdd 0 inp inn out pb nb ota
vout out 0 1.65

* starting values for the operating point
.nodeset v(pb)=2.2 v(nb)=0.9

.control
let currents = vector(2)
alter vdiff dc = 0.05
op
let currents[0] = i(vout) * 1e6
destroy
alter vdiff dc = -0.05
op
let currents[1] = -i(vout) * 1e6
destroy
let source = currents[0]
let sink = currents[1]
echo source_ua = $&source
echo sink_ua = $&sink
.endc
.end
