# two typical corners, the first with an extra parameter
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "typ_a"
process = "tt"
vdd = 3.3
temp = 27
params = {vbias = 1.1, cload = "150p"}

[[corner]]
name = "typ_b"
process = "tt"
vdd = 3.0
temp = 85
