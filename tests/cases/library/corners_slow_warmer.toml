# The same corner name at another temperature, as an edited list would give it
[[corner]]
name = "slow_1p08V_m40C"
kit = "ihp-sg13g2"
process = "ss"
vdd = 1.08
temp = -30
