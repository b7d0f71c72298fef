* clkdiv2, behavioural
.subckt clkdiv2 vdd vss ck ckb rstb q qb
Bd d vss V=hi(v(rstb))*(v(vdd)-v(q))
Xf vdd vss d ck qi bdff
Rq qi q 1k
Cq q vss 3f
Bqb qb vss V=v(vdd)-v(q)
.ends clkdiv2
