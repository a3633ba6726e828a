Subcircuit instance with an extra node
.subckt load a
r1 a 0 1k
.ends
v1 in 0 dc 1
x1 in 0 load
.control
op
print i(v1)
quit
.endc
.end
