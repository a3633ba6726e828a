Misspelt model parameter
.model rpoly r rsh=20 rhs=30
v1 in 0 dc 1
r1 in 0 rpoly l=10u w=1u
.control
op
print i(v1)
quit
.endc
.end
