[[corner]]
name = "ss_1p07V_25C"
kit = "ihp-sg13g2"
process = "ss"
vdd = 1.07
temp = 25
