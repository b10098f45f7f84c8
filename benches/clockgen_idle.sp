* clockgen reset state at the operating point, with CLK and the code inputs static at either level
vdd vdd 0 {vdd}
vclk clk 0 0
vrst rst 0 {vdd}
vup up 0 0
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
xdut vdd 0 clk rst up b0 b1 b2 b3 dr0 dc0 tc0 ts0 dr1 dc1 tc1 ts1 dr2 dc2 tc2 ts2 dr3 dc3 tc3 ts3 rsw clockgen

.control
* settings as in clockgen_phases; the supply ramp that finds the operating point reads the dc values,
* so the alter lines below take effect
option method=gear maxord=1 rshunt=1e10
optran 0 0 0 1n 500n 200n
op
set supply = $&v(vdd)
set wrong = 0
set leakage = 0
foreach clock 0 $supply
  foreach inputs 0 $supply
    alter vclk dc = $clock
    foreach source vup vb0 vb1 vb2 vb3
      alter $source dc = $inputs
    end
    op
    let count = $wrong
    foreach out tc0 dc0 tc1 dc1 tc2 dc2 tc3 dc3 rsw
      if v($out) < 0.9 * $supply
        let count = count + 1
      end
    end
    foreach out ts0 dr0 ts1 dr1 ts2 dr2 ts3 dr3
      if v($out) > 0.1 * $supply
        let count = count + 1
      end
    end
    set wrong = $&count
    let current = -i(vdd) * 1e6
    if current > $leakage
      set leakage = $&current
    end
  end
end
let idle = $wrong eq 0
echo rst_idle = $&idle
echo idd_reset_ua = $leakage
.endc
.end
