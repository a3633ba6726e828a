Unknown command in the control block
v1 in 0 dc 1
r1 in 0 1k
.control
op
frobnicate v(in)
print i(v1)
quit
.endc
.end
