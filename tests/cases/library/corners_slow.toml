# An absent IHP corner
[[corner]]
name = "slow_1p08V_m40C"
kit = "ihp-sg13g2"
process = "ss"
vdd = 1.08
temp = -40
