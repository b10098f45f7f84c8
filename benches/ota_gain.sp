* ota open-loop gain across the output range
vdd vdd 0 {vdd}
vcm inp 0 0.4 ac 1
xbias vdd 0 pb nb bias
xdut vdd 0 inp inn out pb nb ota
cl out 0 150p

* dc loop sets OUT = VCM - V(level); the loop is open at the ac frequency
vlevel level 0 -1.25
eshift shifted level out 0 1
lbig shifted inn 1e12
cbig inn 0 1e3

* starting values for the high-gain dc loop
.nodeset v(out)=1.65 v(inn)=0.4 v(pb)=2.2 v(nb)=0.9

.control
option reltol=1e-6 vntol=1e-9
let levels = vector(26) * 0.1 + 0.4
let gains = levels * 0
let index = 0
while index < length(levels)
  alter vlevel dc = 0.4 - levels[index]
  ac lin 1 1m 1m
  let gains[index] = db(v(out))
  destroy
  let index = index + 1
end
alter vlevel dc = -1.25
ac lin 1 1m 1m
let mid = db(v(out))
echo gain_mid_db = $&mid
let worst = vecmin(gains)
echo gain_min_db = $&worst
.endc
.end
