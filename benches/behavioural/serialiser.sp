* serialiser, behavioural: capture on ck2 falling, then d0 d1 d2 d3 on successive ck4 half periods
.subckt serialiser vdd vss d0 d1 d2 d3 ck4 ck4b ck2 ck2b out outb
X0 vdd vss d0 ck2b c0 bdff
X1 vdd vss d1 ck2b c1 bdff
X2 vdd vss d2 ck2b c2 bdff
X3 vdd vss d3 ck2b c3 bdff
Bs s vss V=(1-hi(v(ck2)))*(hi(v(ck4))*v(c0)+(1-hi(v(ck4)))*v(c1))+hi(v(ck2))*(hi(v(ck4))*v(c2)+(1-hi(v(ck4)))*v(c3))
Ro s out 1k
Co out vss 8f
Bb outb vss V=v(vdd)-v(out)
.ends serialiser
