Unknown diode model
v1 in 0 dc 1
r1 in out 1k
d1 out 0 dmissing
.control
op
print v(out)
quit
.endc
.end
