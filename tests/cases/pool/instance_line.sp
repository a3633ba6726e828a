Resistor line without a value
v1 in 0 dc 1
r1 in 0
r2 in 0 1k
.control
op
print i(v1)
quit
.endc
.end
