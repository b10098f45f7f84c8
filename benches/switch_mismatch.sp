* on-current spread of the top-plate switch: 40 instances of the 0.6/0.6 um sg13_hv_nmos, each with its own
* mismatch draw; run with --mc 1, so that the kit's mismatch models are in. Gate at VDD, source at VCM, 50 mV across.
vg g 0 {vdd}
vs s 0 0.4
vd0 d0 0 0.45
xm0 d0 g s 0 sg13_hv_nmos w=0.6u l=0.6u ng=1
vd1 d1 0 0.45
xm1 d1 g s 0 sg13_hv_nmos w=0.6u l=0.6u ng=1
vd2 d2 0 0.45
xm2 d2 g s 0 sg13_hv_nmos w=0.6u l=0.6u ng=1
vd3 d3 0 0.45
xm3 d3 g s 0 sg13_hv_nmos w=0.6u l=0.6u ng=1
vd4 d4 0 0.45
xm4 d4 g s 0 sg13_hv_nmos w=0.6u l=0.6u ng=1
vd5 d5 0 0.45
xm5 d5 g s 0 sg13_hv_nmos w=0.6u l=0.6u ng=1
vd6 d6 0 0.45
xm6 d6 g s 0 sg13_hv_nmos w=0.6u l=0.6u ng=1
vd7 d7 0 0.45
xm7 d7 g s 0 sg13_hv_nmos w=0.6u l=0.6u ng=1
vd8 d8 0 0.45
xm8 d8 g s 0 sg13_hv_nmos w=0.6u l=0.6u ng=1
vd9 d9 0 0.45
xm9 d9 g s 0 sg13_hv_nmos w=0.6u l=0.6u ng=1
vd10 d10 0 0.45
xm10 d10 g s 0 sg13_hv_nmos w=0.6u l=0.6u ng=1
vd11 d11 0 0.45
xm11 d11 g s 0 sg13_hv_nmos w=0.6u l=0.6u ng=1
vd12 d12 0 0.45
xm12 d12 g s 0 sg13_hv_nmos w=0.6u l=0.6u ng=1
vd13 d13 0 0.45
xm13 d13 g s 0 sg13_hv_nmos w=0.6u l=0.6u ng=1
vd14 d14 0 0.45
xm14 d14 g s 0 sg13_hv_nmos w=0.6u l=0.6u ng=1
vd15 d15 0 0.45
xm15 d15 g s 0 sg13_hv_nmos w=0.6u l=0.6u ng=1
vd16 d16 0 0.45
xm16 d16 g s 0 sg13_hv_nmos w=0.6u l=0.6u ng=1
vd17 d17 0 0.45
xm17 d17 g s 0 sg13_hv_nmos w=0.6u l=0.6u ng=1
vd18 d18 0 0.45
xm18 d18 g s 0 sg13_hv_nmos w=0.6u l=0.6u ng=1
vd19 d19 0 0.45
xm19 d19 g s 0 sg13_hv_nmos w=0.6u l=0.6u ng=1
vd20 d20 0 0.45
xm20 d20 g s 0 sg13_hv_nmos w=0.6u l=0.6u ng=1
vd21 d21 0 0.45
xm21 d21 g s 0 sg13_hv_nmos w=0.6u l=0.6u ng=1
vd22 d22 0 0.45
xm22 d22 g s 0 sg13_hv_nmos w=0.6u l=0.6u ng=1
vd23 d23 0 0.45
xm23 d23 g s 0 sg13_hv_nmos w=0.6u l=0.6u ng=1
vd24 d24 0 0.45
xm24 d24 g s 0 sg13_hv_nmos w=0.6u l=0.6u ng=1
vd25 d25 0 0.45
xm25 d25 g s 0 sg13_hv_nmos w=0.6u l=0.6u ng=1
vd26 d26 0 0.45
xm26 d26 g s 0 sg13_hv_nmos w=0.6u l=0.6u ng=1
vd27 d27 0 0.45
xm27 d27 g s 0 sg13_hv_nmos w=0.6u l=0.6u ng=1
vd28 d28 0 0.45
xm28 d28 g s 0 sg13_hv_nmos w=0.6u l=0.6u ng=1
vd29 d29 0 0.45
xm29 d29 g s 0 sg13_hv_nmos w=0.6u l=0.6u ng=1
vd30 d30 0 0.45
xm30 d30 g s 0 sg13_hv_nmos w=0.6u l=0.6u ng=1
vd31 d31 0 0.45
xm31 d31 g s 0 sg13_hv_nmos w=0.6u l=0.6u ng=1
vd32 d32 0 0.45
xm32 d32 g s 0 sg13_hv_nmos w=0.6u l=0.6u ng=1
vd33 d33 0 0.45
xm33 d33 g s 0 sg13_hv_nmos w=0.6u l=0.6u ng=1
vd34 d34 0 0.45
xm34 d34 g s 0 sg13_hv_nmos w=0.6u l=0.6u ng=1
vd35 d35 0 0.45
xm35 d35 g s 0 sg13_hv_nmos w=0.6u l=0.6u ng=1
vd36 d36 0 0.45
xm36 d36 g s 0 sg13_hv_nmos w=0.6u l=0.6u ng=1
vd37 d37 0 0.45
xm37 d37 g s 0 sg13_hv_nmos w=0.6u l=0.6u ng=1
vd38 d38 0 0.45
xm38 d38 g s 0 sg13_hv_nmos w=0.6u l=0.6u ng=1
vd39 d39 0 0.45
xm39 d39 g s 0 sg13_hv_nmos w=0.6u l=0.6u ng=1

.control
op
let on = vector(40)
let on[0] = -i(vd0)
let on[1] = -i(vd1)
let on[2] = -i(vd2)
let on[3] = -i(vd3)
let on[4] = -i(vd4)
let on[5] = -i(vd5)
let on[6] = -i(vd6)
let on[7] = -i(vd7)
let on[8] = -i(vd8)
let on[9] = -i(vd9)
let on[10] = -i(vd10)
let on[11] = -i(vd11)
let on[12] = -i(vd12)
let on[13] = -i(vd13)
let on[14] = -i(vd14)
let on[15] = -i(vd15)
let on[16] = -i(vd16)
let on[17] = -i(vd17)
let on[18] = -i(vd18)
let on[19] = -i(vd19)
let on[20] = -i(vd20)
let on[21] = -i(vd21)
let on[22] = -i(vd22)
let on[23] = -i(vd23)
let on[24] = -i(vd24)
let on[25] = -i(vd25)
let on[26] = -i(vd26)
let on[27] = -i(vd27)
let on[28] = -i(vd28)
let on[29] = -i(vd29)
let on[30] = -i(vd30)
let on[31] = -i(vd31)
let on[32] = -i(vd32)
let on[33] = -i(vd33)
let on[34] = -i(vd34)
let on[35] = -i(vd35)
let on[36] = -i(vd36)
let on[37] = -i(vd37)
let on[38] = -i(vd38)
let on[39] = -i(vd39)
let average = mean(on)
let spread = sqrt(mean((on - average)^2))
let current_ua = average * 1e6
let sigma_pct = 100 * spread / average
echo current_ua = $&current_ua
echo sigma_pct = $&sigma_pct
.endc
.end
