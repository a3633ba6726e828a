[[corner]]
name = "fast_1p32V_m40C"
kit = "ihp-sg13g2"
process = "ss"
vdd = 1.20
temp = 25
