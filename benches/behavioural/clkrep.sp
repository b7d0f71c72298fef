* clkrep, behavioural
.subckt clkrep vdd vss inp inn ck ckb
Bx x vss V=v(vdd)*(0.5+0.5*tanh((v(inp)-v(inn))/100m))
R1 x ck 1k
C1 ck vss 10f
Bb ckb vss V=v(vdd)-v(ck)
.ends clkrep
