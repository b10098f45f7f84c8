* ota input-referred noise from 1 Hz to 31 kHz, as a unity-gain follower
vdd vdd 0 {vdd}
vcm inp 0 0.4 ac 1
xbias vdd 0 pb nb bias
xdut vdd 0 inp out out pb nb ota
cl out 0 150p

.control
noise v(out) vcm dec 20 1 31k
setplot noise2
let total = inoise_total * 1e6
echo noise_uvrms = $&total
.endc
.end
