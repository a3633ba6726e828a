[[corner]]
name = "ff_0p771V_25C"
kit = "asap7"
process = "ff"
vdd = 0.771
temp = 25
extrapolated = true
