[[corner]]
name = "ff_025C_1v96"
kit = "sky130"
process = "ff"
vdd = 1.96
temp = 25
