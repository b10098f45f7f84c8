* ota and bias supply current at three output levels
vdd vdd 0 {vdd}
vcm inp 0 0.4
xbias vdd 0 pb nb bias
xdut vdd 0 inp inn out pb nb ota
cl out 0 150p

vlevel level 0 -1.25
eshift shifted level out 0 1
rdc shifted inn 1e6

* starting values for the high-gain dc loop
.nodeset v(out)=1.65 v(inn)=0.4 v(pb)=2.2 v(nb)=0.9

.control
let currents = vector(3)
let levels = vector(3)
let levels[0] = 0.4
let levels[1] = 1.65
let levels[2] = 2.9
let index = 0
while index < 3
  alter vlevel dc = 0.4 - levels[index]
  op
  let currents[index] = -i(vdd) * 1e6
  destroy
  let index = index + 1
end
let mid = currents[1]
let worst = vecmax(currents)
echo idd_mid_ua = $&mid
echo idd_ua = $&worst
.endc
.end
