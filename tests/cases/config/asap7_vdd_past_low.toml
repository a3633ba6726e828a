[[corner]]
name = "ss_0p566V_25C"
kit = "asap7"
process = "ss"
vdd = 0.566
temp = 25
extrapolated = true
