[[corner]]
name = "ss_125C_1v60"
kit = "sky130"
process = "ss"
vdd = 1.60
temp = 125

[[corner]]
name = "ff_n40C_1v80"
kit = "sky130"
process = "ff"
vdd = 1.80
temp = -40

[[corner]]
name = "tt_125C_1v80"
kit = "sky130"
process = "tt"
vdd = 1.80
temp = 125

[[corner]]
name = "ss_100C_1v60"
kit = "sky130"
process = "ss"
vdd = 1.60
temp = 100

[[corner]]
name = "slow_1p08V_m40C"
kit = "ihp-sg13g2"
process = "ss"
vdd = 1.08
temp = -40

[[corner]]
name = "fast_1p32V_125C"
kit = "ihp-sg13g2"
process = "ff"
vdd = 1.32
temp = 125

[[corner]]
name = "ss_0p63V_125C"
kit = "asap7"
process = "ss"
vdd = 0.63
temp = 125

[[corner]]
name = "ff_0p77V_m40C"
kit = "asap7"
process = "ff"
vdd = 0.77
temp = -40
