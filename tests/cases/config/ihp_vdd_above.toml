[[corner]]
name = "ff_1p66V_25C"
kit = "ihp-sg13g2"
process = "ff"
vdd = 1.66
temp = 25
