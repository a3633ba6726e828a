Model defined twice
.model dx d is=1e-14
.model dx d is=2e-14
v1 in 0 dc 1
r1 in out 1k
d1 out 0 dx
.control
op
print v(out)
quit
.endc
.end
