* preamp, behavioural: gain 2.5, one pole near 6 GHz, soft limit
.subckt preamp vdd vss inp inn refp refn cal vcm outp outn ib t0 t1 t2 t3 t4 t5 t6
Rib vdd ib 10k
Bd x vss V=0.3*tanh(2.5*((v(inp)-v(inn))-(v(refp)-v(refn)))/0.3)
R1 x y 1k
C1 y vss 26f
Bp outp vss V=0.25+v(y)/2
Bn outn vss V=0.25-v(y)/2
.ends preamp
