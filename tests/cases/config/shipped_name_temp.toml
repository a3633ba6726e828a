[[corner]]
name = "ss_100C_1v60"
kit = "sky130"
process = "ss"
vdd = 1.60
temp = 100.6
