* behavioural primitives for closing the lane before the transistor leaves exist
.model bsw_hi sw vt=0.35 vh=0 ron=500 roff=1e10
.subckt bdff vdd vss d ck q
Bckn ckn vss V=v(vdd)-v(ck)
S1 d m ckn vss bsw_hi
Cm m vss 5f
Bm mb vss V=v(m)
S2 mb s ck vss bsw_hi
Cs s vss 5f
Bq q vss V=v(s)
.ends bdff
.subckt blat vdd vss d en q
S1 d m en vss bsw_hi
Cm m vss 5f
Bq q vss V=v(m)
.ends blat
