Undefined parameter
v1 in 0 dc 1
r1 in 0 {rload}
.control
op
print i(v1)
quit
.endc
.end
