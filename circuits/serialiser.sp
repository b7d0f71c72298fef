* half-rate 4:1 serialiser
.subckt serialiser_inv vdd vss a y nf=1
Nn y a vss vss nmos_lvt nfin={nf} l=20n $ set per instance
Np y a vdd vdd pmos_lvt nfin={nf} l=20n $ set per instance
.ends serialiser_inv

.subckt serialiser_tg vdd vss a b g gb nf=1
Nn a g b vss nmos_lvt nfin={nf} l=20n $ set per instance
Np a gb b vdd pmos_lvt nfin={nf} l=20n $ set per instance
.ends serialiser_tg

.subckt serialiser_tinv vdd vss a y en enb
Np1 s1 a vdd vdd pmos_lvt nfin=1 l=20n $ keeper, minimum
Np2 y enb s1 vdd pmos_lvt nfin=1 l=20n $ keeper, minimum
Nn2 y en s2 vss nmos_lvt nfin=1 l=20n $ keeper, minimum
Nn1 s2 a vss vss nmos_lvt nfin=1 l=20n $ keeper, minimum
Cw1 s1 vss {cwire*cscale}
Cw2 s2 vss {cwire*cscale}
.ends serialiser_tinv

* transparent while g is high, qn is the inverted data
.subckt serialiser_latch vdd vss d g gb qn
Xpass vdd vss d n g gb serialiser_tg nf=1 $ one fin into a 1-fin node
Xout vdd vss n qn serialiser_inv nf=2 $ drives a mux or latch
Xhold vdd vss qn n gb g serialiser_tinv
Cw1 n vss {cwire*cscale}
.ends serialiser_latch

.subckt serialiser vdd vss d0 d1 d2 d3 ck4 ck4b ck2 ck2b out outb
* capture on ck2 falling
Xm0 vdd vss d0 ck2 ck2b a0 serialiser_latch
Xm1 vdd vss d1 ck2 ck2b a1 serialiser_latch
Xm2 vdd vss d2 ck2 ck2b a2 serialiser_latch
Xm3 vdd vss d3 ck2 ck2b a3 serialiser_latch
Xi0 vdd vss a0 c0 serialiser_inv nf=1 $ matches the slave's sign
Xi1 vdd vss a1 c1 serialiser_inv nf=1 $ matches the slave's sign
Xs2 vdd vss a2 ck2b ck2 c2 serialiser_latch
Xs3 vdd vss a3 ck2b ck2 c3 serialiser_latch

* 4:2, first stream d0 d2, second stream d1 d3
Xf0 vdd vss c0 fm ck2b ck2 serialiser_tg nf=1 $ 4 Gb/s, light node
Xf2 vdd vss c2 fm ck2 ck2b serialiser_tg nf=1 $ 4 Gb/s, light node
Xfb vdd vss fm fb serialiser_inv nf=1 $ two mux inputs
Xf vdd vss fb f serialiser_inv nf=1 $ two mux inputs
Xe1 vdd vss c1 em ck2b ck2 serialiser_tg nf=1 $ 4 Gb/s, light node
Xe3 vdd vss c3 em ck2 ck2b serialiser_tg nf=1 $ 4 Gb/s, light node
Xeb vdd vss em eb serialiser_inv nf=1 $ isolates the latch

* The second stream changes just after ck4 rises, while the 2:1 passes it,
* so it is held in a latch that opens only while ck4 is low.
Xhl vdd vss eb ck4b ck4 h serialiser_latch
Xhb vdd vss h hb serialiser_inv nf=1 $ two mux inputs

* 2:1 on ck4, one mux per output so both switch on the clock
Xoh vdd vss hb om ck4 ck4b serialiser_tg nf=2 $ sets ck4 to out
Xof vdd vss fb om ck4b ck4 serialiser_tg nf=2 $ sets ck4 to out
Xout vdd vss om out serialiser_inv nf=4 $ predriver input, 20 ps edge
Xobh vdd vss h obm ck4 ck4b serialiser_tg nf=2 $ as the out side
Xobf vdd vss f obm ck4b ck4 serialiser_tg nf=2 $ as the out side
Xoutb vdd vss obm outb serialiser_inv nf=4 $ as the out side

Cw1 d0 vss {cwire*cscale}
Cw2 d1 vss {cwire*cscale}
Cw3 d2 vss {cwire*cscale}
Cw4 d3 vss {cwire*cscale}
Cw5 ck4 vss {cwire*cscale}
Cw6 ck4b vss {cwire*cscale}
Cw7 ck2 vss {cwire*cscale}
Cw8 ck2b vss {cwire*cscale}
Cw9 out vss {cwire*cscale}
Cw10 outb vss {cwire*cscale}
Cw11 a0 vss {cwire*cscale}
Cw12 a1 vss {cwire*cscale}
Cw13 a2 vss {cwire*cscale}
Cw14 a3 vss {cwire*cscale}
Cw15 c0 vss {cwire*cscale}
Cw16 c1 vss {cwire*cscale}
Cw17 c2 vss {cwire*cscale}
Cw18 c3 vss {cwire*cscale}
Cw19 fm vss {cwire*cscale}
Cw20 fb vss {cwire*cscale}
Cw21 f vss {cwire*cscale}
Cw22 em vss {cwire*cscale}
Cw23 eb vss {cwire*cscale}
Cw24 h vss {cwire*cscale}
Cw25 hb vss {cwire*cscale}
Cw26 om vss {cwire*cscale}
Cw27 obm vss {cwire*cscale}
.ends serialiser
