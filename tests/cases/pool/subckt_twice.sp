Subcircuit defined twice
.subckt load a
r1 a 0 1k
.ends
.subckt load a
r1 a 0 2k
.ends
v1 in 0 dc 1
x1 in load
.control
op
print i(v1)
quit
.endc
.end
