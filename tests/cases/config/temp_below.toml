[[corner]]
name = "tt_n40p1C_1v80"
kit = "sky130"
process = "tt"
vdd = 1.80
temp = -40.1
