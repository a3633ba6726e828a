[[corner]]
name = "tt_025C_1v80"
kit = "sky130"
process = "tt"
temp = 25
