Unknown subcircuit
v1 in 0 dc 1
x1 in loadmissing
.control
op
print i(v1)
quit
.endc
.end
