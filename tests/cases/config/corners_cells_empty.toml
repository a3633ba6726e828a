[[corner]]
name = "tt_025C_1v80"
kit = "sky130"
process = "tt"
vdd = 1.80
temp = 25

[[corner]]
name = "ss_100C_1v60"
kit = "sky130"
process = "ss"
vdd = 1.60
temp = 100
cells = []
