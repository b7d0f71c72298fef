* behavioural primitives for closing the lane before the transistor leaves exist
* smooth logic levels and switch conductances keep the time step from collapsing at each edge
.func hi(x) {0.5*(1+tanh((x-0.35)/0.01))}
.subckt bdff vdd vss d ck q
Bm vss m I=(v(d)-v(m))*2m*(1-hi(v(ck)))
Cm m vss 5f
Bs vss s I=(v(m)-v(s))*2m*hi(v(ck))
Cs s vss 5f
Bq q vss V=v(s)
.ends bdff
