* bias, behavioural
.subckt bias vdd vss iref ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7
Rr iref vss 15k
I0 ib0 vss 20u
I1 ib1 vss 20u
I2 ib2 vss 20u
I3 ib3 vss 20u
I4 ib4 vss 20u
I5 ib5 vss 20u
I6 ib6 vss 20u
I7 ib7 vss 20u
.ends bias
