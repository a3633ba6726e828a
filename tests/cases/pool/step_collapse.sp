Current sink with no solution above half the supply
v1 in 0 pulse(0 1 1n 1p 1p 5n 10n)
r1 in out 1k
b1 out 0 i = v(out) > 0.5 ? 2m : 0
.control
tran 10p 8n
quit
.endc
.end
