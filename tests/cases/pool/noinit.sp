Transient with the initial solution hidden
v1 in 0 dc 1
r1 in out 1k
c1 out 0 1p
.options noinit
.control
tran 10p 1n
quit
.endc
.end
