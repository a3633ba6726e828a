[[corner]]
name = "sf_0p70V_25C"
kit = "asap7"
process = "sf"
vdd = 0.70
temp = 25
