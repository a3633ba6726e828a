[[corner]]
name = "ss_025C_1v27"
kit = "sky130"
process = "ss"
vdd = 1.27
temp = 25
