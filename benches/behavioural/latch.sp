* latch, behavioural: edge-triggered on ck rising
.subckt latch vdd vss inp inn ck q qb
Bd d vss V=v(vdd)*(0.5+0.5*tanh((v(inp)-v(inn))/1m))
Xf vdd vss d ck qi bdff
Rq qi q 1k
Cq q vss 5f
Bqb qb vss V=v(vdd)-v(q)
.ends latch
