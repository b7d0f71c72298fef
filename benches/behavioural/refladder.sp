* refladder, behavioural
.subckt refladder vdd vss vcm ib r0 r1 r2 r3 r4 vrefp vrefn
Rib vdd ib 10k
Bc c vss V=(v(r0)>0.35)+2*(v(r1)>0.35)+4*(v(r2)>0.35)+8*(v(r3)>0.35)+16*(v(r4)>0.35)
Bp vrefp vss V=v(vcm)+v(c)*3.75m
Bn vrefn vss V=v(vcm)-v(c)*3.75m
.ends refladder
