[[corner]]
name = "tt_025C_1v80"
kit = "sky130"
process = "tt"
vdd = 1.80
temp = 25

[[corner]]
name = "typ_1p20V_25C"
kit = "ihp-sg13g2"
process = "tt"
vdd = 1.2
temp = 25

[[corner]]
name = "ss_n40C_1v40"
kit = "sky130"
process = "ss"
vdd = 1.40
temp = -40
extrapolated = false
