Output written into a missing folder
v1 in 0 dc 1
r1 in 0 1k
.control
op
wrdata nowhere/out.txt v(in)
print i(v1)
quit
.endc
.end
