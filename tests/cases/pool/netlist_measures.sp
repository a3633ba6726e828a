Measures in the netlist, one of them failing
v1 in 0 pulse(0 1 1n 10p 10p 5n 10n)
r1 in out 1k
c1 out 0 1p
.tran 10p 8n
.meas tran tcq trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1
.meas tran late trig v(in) val=0.5 rise=5 targ v(out) val=0.5 rise=5
.meas tran double param='late*2'
.end
