Misspelt instance parameter
v1 in 0 dc 1
r1 in 0 1k tcx=1
.control
op
print i(v1)
quit
.endc
.end
