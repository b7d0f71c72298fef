* receive die
.subckt rx vdd vss datp datn clkp clkn iref rstb cal o0 o1 r0 r1 r2 r3 r4 p0 p1 p2 p3 p4 p5
+ ts0_0 ts0_1 ts0_2 ts0_3 ts0_4 ts0_5 ts0_6
+ tu0_0 tu0_1 tu0_2 tu0_3 tu0_4 tu0_5 tu0_6
+ tl0_0 tl0_1 tl0_2 tl0_3 tl0_4 tl0_5 tl0_6
+ ts1_0 ts1_1 ts1_2 ts1_3 ts1_4 ts1_5 ts1_6
+ tu1_0 tu1_1 tu1_2 tu1_3 tu1_4 tu1_5 tu1_6
+ tl1_0 tl1_1 tl1_2 tl1_3 tl1_4 tl1_5 tl1_6
+ qa0 qa1 qa2 qa3 qb0 qb1 qb2 qb3 ck2 ck2b
Xpad1 datp vss pad
Xpad2 datn vss pad
Xpad3 clkp vss pad
Xpad4 clkn vss pad
Xtermd datp datn vcmd vss termination
Xtermc clkp clkn vcmc vss termination
Xbias vdd vss iref ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 bias
Xref vdd vss vcmd ib7 r0 r1 r2 r3 r4 vrefp vrefn refladder

* forwarded clock
Xpreck vdd vss clkp clkn vcmc vcmc vss vcmc ckp ckn ib6 vss vss vss vss vss vss vss preamp
Xckbuf vdd vss ckp ckn cki ckib clkbuf
Xtrim vdd vss cki ckib ck ckb p0 p1 p2 p3 p4 p5 clktrim
Xdiv vdd vss ck ckb rstb ck2 ck2b clkdiv2

* phase 0 on ck rising
Xs0 vdd vss datp datn vcmd vcmd cal vcmd ck ib0 ts0_0 ts0_1 ts0_2 ts0_3 ts0_4 ts0_5 ts0_6 s0 s0b comparator
Xu0 vdd vss datp datn vrefp vrefn cal vcmd ck ib1 tu0_0 tu0_1 tu0_2 tu0_3 tu0_4 tu0_5 tu0_6 u0 u0b comparator
Xl0 vdd vss datp datn vrefn vrefp cal vcmd ck ib2 tl0_0 tl0_1 tl0_2 tl0_3 tl0_4 tl0_5 tl0_6 l0 l0b comparator

* phase 1 on ckb rising
Xs1 vdd vss datp datn vcmd vcmd cal vcmd ckb ib3 ts1_0 ts1_1 ts1_2 ts1_3 ts1_4 ts1_5 ts1_6 s1 s1b comparator
Xu1 vdd vss datp datn vrefp vrefn cal vcmd ckb ib4 tu1_0 tu1_1 tu1_2 tu1_3 tu1_4 tu1_5 tu1_6 u1 u1b comparator
Xl1 vdd vss datp datn vrefn vrefp cal vcmd ckb ib5 tl1_0 tl1_1 tl1_2 tl1_3 tl1_4 tl1_5 tl1_6 l1 l1b comparator

Xdes vdd vss s0 s1 u0 u1 l0 l1 ck ckb ck2 ck2b o0 o1 qa0 qa1 qa2 qa3 qb0 qb1 qb2 qb3 deserialiser
.ends rx
