[[corner]]
name = "tt_125p1C_1v80"
kit = "sky130"
process = "tt"
vdd = 1.80
temp = 125.1
