* clkdiv2, behavioural
.subckt clkdiv2 vdd vss ck ckb rstb q qb
Bd d vss V=(v(rstb)>0.35) ? v(vdd)-v(q) : 0
Xf vdd vss d ck qi bdff
Rq qi q 1k
Cq q vss 3f
Bqb qb vss V=v(vdd)-v(q)
.ends clkdiv2
