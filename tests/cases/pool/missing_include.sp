Missing include file
.include nowhere/models.sp
v1 in 0 dc 1
r1 in 0 1k
.control
op
print i(v1)
quit
.endc
.end
