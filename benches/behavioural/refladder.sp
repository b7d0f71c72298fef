* refladder, behavioural
.subckt refladder vdd vss vcm ib r0 r1 r2 r3 r4 vrefp vrefn
Rib vdd ib 10k
Bc c vss V=hi(v(r0))+2*hi(v(r1))+4*hi(v(r2))+8*hi(v(r3))+16*hi(v(r4))
Bp vrefp vss V=v(vcm)+v(c)*3.75m
Bn vrefn vss V=v(vcm)-v(c)*3.75m
.ends refladder
