[[corner]]
name = "tt_025C_1v80"
kit = "asap7"
process = "tt"
vdd = 0.70
temp = 25
