* 1:4 deserialiser with magnitude decode
.subckt deserialiser_inv vdd vss a y nf=1
Nn y a vss vss nmos_lvt nfin={nf} l=20n $ set per instance
Np y a vdd vdd pmos_lvt nfin={nf} l=20n $ set per instance
.ends deserialiser_inv

.subckt deserialiser_tg vdd vss a b g gb
Nn a g b vss nmos_lvt nfin=1 l=20n $ light logic node
Np a gb b vdd pmos_lvt nfin=1 l=20n $ light logic node
.ends deserialiser_tg

.subckt deserialiser_tinv vdd vss a y en enb
Np1 s1 a vdd vdd pmos_lvt nfin=1 l=20n $ keeper, minimum
Np2 y enb s1 vdd pmos_lvt nfin=1 l=20n $ keeper, minimum
Nn2 y en s2 vss nmos_lvt nfin=1 l=20n $ keeper, minimum
Nn1 s2 a vss vss nmos_lvt nfin=1 l=20n $ keeper, minimum
Cw1 s1 vss {cwire*cscale}
Cw2 s2 vss {cwire*cscale}
.ends deserialiser_tinv

* flip-flop capturing on cp rising, cn is its complement
.subckt deserialiser_flop vdd vss d cp cn q
Xmt vdd vss d mn cn cp deserialiser_tg
Xmi vdd vss mn m deserialiser_inv nf=1 $ one slave gate
Xmk vdd vss m mn cp cn deserialiser_tinv
Xst vdd vss m sn cp cn deserialiser_tg
Xsi vdd vss sn q deserialiser_inv nf=2 $ next stage or a kit flop
Xsk vdd vss q sn cn cp deserialiser_tinv
Cw1 mn vss {cwire*cscale}
Cw2 m vss {cwire*cscale}
Cw3 sn vss {cwire*cscale}
.ends deserialiser_flop

* b = o0 ? u : o1 ? l : xnor(u, l), selects decoded outside
.subckt deserialiser_decode vdd vss u l selu selub sell sellb selx selxb b
Xui vdd vss u ub deserialiser_inv nf=1 $ light logic node
Xli vdd vss l lb deserialiser_inv nf=1 $ light logic node
Xx1 vdd vss lb xo u ub deserialiser_tg
Xx0 vdd vss l xo ub u deserialiser_tg
Xsu vdd vss ub bm selu selub deserialiser_tg
Xsl vdd vss lb bm sell sellb deserialiser_tg
Xsx vdd vss xo bm selx selxb deserialiser_tg
Xbo vdd vss bm b deserialiser_inv nf=1 $ two flop inputs
Cw1 ub vss {cwire*cscale}
Cw2 lb vss {cwire*cscale}
Cw3 xo vss {cwire*cscale}
Cw4 bm vss {cwire*cscale}
.ends deserialiser_decode

.subckt deserialiser vdd vss s0 s1 u0 u1 l0 l1 ck ckb ck2 ck2b o0 o1 qa0 qa1 qa2 qa3 qb0 qb1 qb2 qb3
* phase 0 moved onto ckb, in step with phase 1
Xrs0 vdd vss s0 ckb ck a0 deserialiser_flop
Xru0 vdd vss u0 ckb ck ur0 deserialiser_flop
Xrl0 vdd vss l0 ckb ck lr0 deserialiser_flop

* mode decode
Xo0b vdd vss o0 o0b deserialiser_inv nf=1 $ static select
Xo1b vdd vss o1 o1b deserialiser_inv nf=1 $ static select
Np1 sl o0 vdd vdd pmos_lvt nfin=1 l=20n $ static select
Np2 sell o1b sl vdd pmos_lvt nfin=1 l=20n $ static select
Nn1 sell o0 vss vss nmos_lvt nfin=1 l=20n $ static select
Nn2 sell o1b vss vss nmos_lvt nfin=1 l=20n $ static select
Np3 sx o0 vdd vdd pmos_lvt nfin=1 l=20n $ static select
Np4 selx o1 sx vdd pmos_lvt nfin=1 l=20n $ static select
Nn3 selx o0 vss vss nmos_lvt nfin=1 l=20n $ static select
Nn4 selx o1 vss vss nmos_lvt nfin=1 l=20n $ static select
Xsellb vdd vss sell sellb deserialiser_inv nf=1 $ static select
Xselxb vdd vss selx selxb deserialiser_inv nf=1 $ static select

* magnitude bit per phase
Xb0 vdd vss ur0 lr0 o0 o0b sell sellb selx selxb b0 deserialiser_decode
Xb1 vdd vss u1 l1 o0 o0b sell sellb selx selxb b1 deserialiser_decode

* Groups start at the ck rise on which ck2 rises. The earlier pair is held on
* ck2 falling, then all four symbols leave together on the next ck2 rising.
Xea0 vdd vss a0 ck2b ck2 ea0 deserialiser_flop
Xea1 vdd vss s1 ck2b ck2 ea1 deserialiser_flop
Xeb0 vdd vss b0 ck2b ck2 eb0 deserialiser_flop
Xeb1 vdd vss b1 ck2b ck2 eb1 deserialiser_flop
Xqa0 vdd vss ea0 ck2 ck2b qa0 deserialiser_flop
Xqa1 vdd vss ea1 ck2 ck2b qa1 deserialiser_flop
Xqa2 vdd vss a0 ck2 ck2b qa2 deserialiser_flop
Xqa3 vdd vss s1 ck2 ck2b qa3 deserialiser_flop
Xqb0 vdd vss eb0 ck2 ck2b qb0 deserialiser_flop
Xqb1 vdd vss eb1 ck2 ck2b qb1 deserialiser_flop
Xqb2 vdd vss b0 ck2 ck2b qb2 deserialiser_flop
Xqb3 vdd vss b1 ck2 ck2b qb3 deserialiser_flop

Cw1 s0 vss {cwire*cscale}
Cw2 s1 vss {cwire*cscale}
Cw3 u0 vss {cwire*cscale}
Cw4 u1 vss {cwire*cscale}
Cw5 l0 vss {cwire*cscale}
Cw6 l1 vss {cwire*cscale}
Cw7 ck vss {cwire*cscale}
Cw8 ckb vss {cwire*cscale}
Cw9 ck2 vss {cwire*cscale}
Cw10 ck2b vss {cwire*cscale}
Cw11 o0 vss {cwire*cscale}
Cw12 o1 vss {cwire*cscale}
Cw13 qa0 vss {cwire*cscale}
Cw14 qa1 vss {cwire*cscale}
Cw15 qa2 vss {cwire*cscale}
Cw16 qa3 vss {cwire*cscale}
Cw17 qb0 vss {cwire*cscale}
Cw18 qb1 vss {cwire*cscale}
Cw19 qb2 vss {cwire*cscale}
Cw20 qb3 vss {cwire*cscale}
Cw21 a0 vss {cwire*cscale}
Cw22 ur0 vss {cwire*cscale}
Cw23 lr0 vss {cwire*cscale}
Cw24 o0b vss {cwire*cscale}
Cw25 o1b vss {cwire*cscale}
Cw26 sell vss {cwire*cscale}
Cw27 sellb vss {cwire*cscale}
Cw28 selx vss {cwire*cscale}
Cw29 selxb vss {cwire*cscale}
Cw30 sl vss {cwire*cscale}
Cw31 sx vss {cwire*cscale}
Cw32 b0 vss {cwire*cscale}
Cw33 b1 vss {cwire*cscale}
Cw34 ea0 vss {cwire*cscale}
Cw35 ea1 vss {cwire*cscale}
Cw36 eb0 vss {cwire*cscale}
Cw37 eb1 vss {cwire*cscale}
.ends deserialiser
