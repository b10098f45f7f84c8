* ota input offset with OUT at mid-scale
vdd vdd 0 {vdd}
vcm inp 0 0.4
xbias vdd 0 pb nb bias
xdut vdd 0 inp inn out pb nb ota
cl out 0 150p

* Cf with a dc path to the mid-scale level, as in the integrator between steps
cf out inn 32.6p
vlevel level 0 -1.25
eshift shifted level out 0 1
rdc shifted inn 1e6

* starting values for the high-gain dc loop
.nodeset v(out)=1.65 v(inn)=0.4 v(pb)=2.2 v(nb)=0.9

.control
option reltol=1e-6 vntol=1e-10
op
let offset = (v(inn) - v(inp)) * 1e3
echo offset_mv = $&offset
.endc
.end
