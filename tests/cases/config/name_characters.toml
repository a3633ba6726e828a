[[corner]]
name = "tt 025C/1v80"
kit = "sky130"
process = "tt"
vdd = 1.80
temp = 25
