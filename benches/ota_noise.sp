* ota input-referred noise from 1 Hz to 31 kHz, as a unity-gain follower
vdd vdd 0 {vdd}
vcm inp 0 0.4 ac 1
xbias vdd 0 pb nb bias
xdut vdd 0 inp out out pb nb ota
cl out 0 150p

* starting values for the operating point
.nodeset v(out)=0.4 v(pb)=2.2 v(nb)=0.9

.control
* a dec sweep stops at its last point below 31 kHz, so the band is two sweeps that end exactly on 10 kHz and 31 kHz
let totals = vector(2)
noise v(out) vcm dec 20 1 10k
let totals[0] = inoise_total
destroy all
noise v(out) vcm lin 211 10k 31k
let totals[1] = inoise_total
destroy all
let total = sqrt(totals[0]^2 + totals[1]^2) * 1e6
echo noise_uvrms = $&total
.endc
.end
