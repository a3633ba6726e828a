[[corner]]
name = "tt_025C_m1v80"
kit = "sky130"
process = "tt"
vdd = -1.80
temp = 25
extrapolated = true
