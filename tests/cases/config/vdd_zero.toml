[[corner]]
name = "tt_025C_0v00"
kit = "sky130"
process = "tt"
vdd = 0
temp = 25
extrapolated = true
