* ota loop gain in the integrator's feedback at 100, 150 and 300 pF
vdd vdd 0 {vdd}
vcm inp 0 0.4
xbias vdd 0 pb nb bias
xdut vdd 0 inp inn out pb nb ota
cl out 0 150p

* feedback network: Cf from the loop break to SUM, input and SUM parasitics to VCM
cf fb inn 32.6p
cs inn inp 0.3p
* dc path of SUM, an open circuit at every frequency of the sweep
ldc fb inn 1e12

* dc loop holds OUT at mid-scale through lbig; the ac test signal enters at fb
vlevel level 0 -1.25
eshift shifted level out 0 1
lbig shifted fb 1e12
cbig fb test 1e3
vtest test 0 dc 0 ac 1

* starting values for the high-gain dc loop
.nodeset v(out)=1.65 v(inn)=0.4 v(pb)=2.2 v(nb)=0.9

.control
option reltol=1e-6 vntol=1e-9
foreach load 100p 150p 300p
  alter cl $load
  ac dec 50 1 100meg
  let loop = -v(out) / v(fb)
  let loop_db = db(loop)
  let loop_deg = cph(loop) * 180 / pi
  meas ac crossing when loop_db = 0
  meas ac phase find loop_deg at = crossing
  let ugb = crossing / 1e3
  let margin = 180 + phase
  echo ugb{$load}_khz = $&ugb
  echo pm{$load}_deg = $&margin
  destroy
end
.endc
.end
