[[corner]]
name = ""
kit = "sky130"
process = "tt"
vdd = 1.80
temp = 25
