RC step response, simulated 150 times over unless it is stopped
v1 in 0 pulse(0 1 1n 10p 10p 5n 10n)
r1 in out 1k
c1 out 0 1p
.control
let round = 0
while round < 150
tran 1p 100n
destroy all
let round = round + 1
end
echo "rc_rounds: every round finished"
quit
.endc
.end
