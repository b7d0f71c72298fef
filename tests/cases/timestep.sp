behavioural loop that cannot converge
V1 in 0 PULSE(0 1 1n 1f 1f 2n 4n)
B1 out 0 V = v(mid) > 0.5 ? 0 : 1
R1 out mid 1
C1 mid 0 1e-18
L1 in mid 1e-15
.control
tran 1p 3n
.endc
.end
