RC step response with a slower load
v1 in 0 pulse(0 1 1n 10p 10p 5n 10n)
r1 in out 2k
c1 out 0 1p
.control
tran 10p 8n
meas tran tcq trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1
quit
.endc
.end
