* sim_late: a measure that fails only in samples with a large mismatch
xdut d1 d2 g 0 t r sim_pair
vd1 d1 0 {vdd}
vd2 d2 0 {vdd}
vg g 0 1.0
vt t 0 dc 0 ac 1
ir 0 r 10u
.control
op
let i1 = -i(vd1)
let i2 = -i(vd2)
let mismatch_pct = 100 * (i1 - i2) / i2
let r_kohm = v(r) / 10e-6 / 1e3
print mismatch_pct
print r_kohm
if mismatch_pct > 5
  ac lin 2 1e6 2e6
  meas ac f_never when vm(t)=2
end
ac lin 2 1e6 2e6
let ivt = mag(i(vt))
meas ac i_vt max ivt
let c_ff = i_vt / (2 * pi * 2e6) * 1e15
print c_ff
.endc
.end
