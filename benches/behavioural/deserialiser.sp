* deserialiser, behavioural
.subckt deserialiser vdd vss s0 s1 u0 u1 l0 l1 ck ckb ck2 ck2b o0 o1 qa0 qa1 qa2 qa3 qb0 qb1 qb2 qb3
Bb0 b0 vss V=v(vdd)*((1-hi(v(o0)))*(1-hi(v(o1)))*(hi(v(u0))*hi(v(l0))+(1-hi(v(u0)))*(1-hi(v(l0))))+hi(v(o0))*(1-hi(v(o1)))*hi(v(u0))+(1-hi(v(o0)))*hi(v(o1))*hi(v(l0)))
Bb1 b1 vss V=v(vdd)*((1-hi(v(o0)))*(1-hi(v(o1)))*(hi(v(u1))*hi(v(l1))+(1-hi(v(u1)))*(1-hi(v(l1))))+hi(v(o0))*(1-hi(v(o1)))*hi(v(u1))+(1-hi(v(o0)))*hi(v(o1))*hi(v(l1)))
Xra vdd vss s0 ckb ra bdff
Xrb vdd vss b0 ckb rb bdff
* a group: the pair held since ck2 fell, then the pair present at ck2 rising
Xa2 vdd vss ra ck2b ha0 bdff
Xa3 vdd vss s1 ck2b ha1 bdff
Xb2 vdd vss rb ck2b hb0 bdff
Xb3 vdd vss b1 ck2b hb1 bdff
Xh0 vdd vss ha0 ck2 qa0 bdff
Xh1 vdd vss ha1 ck2 qa1 bdff
Xh2 vdd vss ra ck2 qa2 bdff
Xh3 vdd vss s1 ck2 qa3 bdff
Xh4 vdd vss hb0 ck2 qb0 bdff
Xh5 vdd vss hb1 ck2 qb1 bdff
Xh6 vdd vss rb ck2 qb2 bdff
Xh7 vdd vss b1 ck2 qb3 bdff
.ends deserialiser
