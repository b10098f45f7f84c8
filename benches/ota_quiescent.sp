* ota output quiescent current and bias core current at mid-scale; reads device currents, so schematic only
vdd vdd 0 {vdd}
vcm inp 0 0.4
xbias vdd 0 pb nb bias
xdut vdd 0 inp inn out pb nb ota
cl out 0 150p

cf out inn 32.6p
vlevel level 0 -1.25
eshift shifted level out 0 1
rdc shifted inn 1e6

* starting values for the high-gain dc loop
.nodeset v(out)=1.65 v(inn)=0.4 v(pb)=2.2 v(nb)=0.9

.control
op
let quiescent = abs(@n.xdut.xmoutn.nsg13_hv_nmos[ids]) * 1e6
let core = abs(@n.xbias.xmcore1_0.nsg13_hv_nmos[ids]) * 1e6
let tail = abs(@n.xdut.xmtail_0.nsg13_hv_pmos[ids]) * 1e6
echo iq_ua = $&quiescent
echo core_ua = $&core
echo tail_ua = $&tail
.endc
.end
