RC step response
v1 in 0 pulse(0 1 1n 10p 10p 5n 10n)
r1 in out 1k
c1 out 0 1p
.control
op
tran 10p 8n
meas tran tcq trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1
meas tran late trig v(in) val=0.5 rise=5 targ v(out) val=0.5 rise=5
let ratio = 1.5e-3
print ratio
echo "plain = 2.5"
echo "garbled = 1.2.3"
echo "supply = $overt_supply"
setcs corner = $OVERT_CORNER_VALUE
echo "corner = $corner"
tran 10p 4n
quit
.endc
.end
