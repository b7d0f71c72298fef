* divide by two with synchronised reset release
.subckt clkdiv2_inv vdd vss a y nf=1
Nn y a vss vss nmos_lvt nfin={nf} l=20n $ set per instance
Np y a vdd vdd pmos_lvt nfin={nf} l=20n $ set per instance
.ends clkdiv2_inv

.subckt clkdiv2_tg vdd vss a b g gb
Nn a g b vss nmos_lvt nfin=2 l=20n $ passes a 2-fin latch node
Np a gb b vdd pmos_lvt nfin=2 l=20n $ as the nmos
.ends clkdiv2_tg

.subckt clkdiv2_tinv vdd vss a y en enb
Np1 s1 a vdd vdd pmos_lvt nfin=1 l=20n $ keeper, minimum
Np2 y enb s1 vdd pmos_lvt nfin=1 l=20n $ keeper, minimum
Nn2 y en s2 vss nmos_lvt nfin=1 l=20n $ keeper, minimum
Nn1 s2 a vss vss nmos_lvt nfin=1 l=20n $ keeper, minimum
Cw1 s1 vss {cwire*cscale}
Cw2 s2 vss {cwire*cscale}
.ends clkdiv2_tinv

.subckt clkdiv2_nand vdd vss a b y
Np1 y a vdd vdd pmos_lvt nfin=1 l=20n $ light latch load
Np2 y b vdd vdd pmos_lvt nfin=1 l=20n $ light latch load
Nn1 y a s vss nmos_lvt nfin=2 l=20n $ stack of two
Nn2 s b vss vss nmos_lvt nfin=2 l=20n $ stack of two
Cw1 s vss {cwire*cscale}
.ends clkdiv2_nand

.subckt clkdiv2_nor vdd vss a b y
Np1 s a vdd vdd pmos_lvt nfin=2 l=20n $ stack of two
Np2 y b s vdd pmos_lvt nfin=2 l=20n $ stack of two
Nn1 y a vss vss nmos_lvt nfin=1 l=20n $ light latch load
Nn2 y b vss vss nmos_lvt nfin=1 l=20n $ light latch load
Cw1 s vss {cwire*cscale}
.ends clkdiv2_nor

.subckt clkdiv2 vdd vss ck ckb rstb q qb
Xrst vdd vss rstb rst clkdiv2_inv nf=1 $ async input, slow is fine

* reset synchroniser, cleared at once by rstb low
Xs1tg vdd vss vdd s1m ckb ck clkdiv2_tg
Xs1ga vdd vss s1m rstb s1mb clkdiv2_nand
Xs1fa vdd vss s1mb s1m ck ckb clkdiv2_tinv
Xs1ts vdd vss s1mb s1s ck ckb clkdiv2_tg
Xs1gb vdd vss s1s rst sync1 clkdiv2_nor
Xs1fb vdd vss sync1 s1s ckb ck clkdiv2_tinv

Xs2tg vdd vss sync1 s2m ckb ck clkdiv2_tg
Xs2ga vdd vss s2m rstb s2mb clkdiv2_nand
Xs2fa vdd vss s2mb s2m ck ckb clkdiv2_tinv
Xs2ts vdd vss s2mb s2s ck ckb clkdiv2_tg
Xs2gb vdd vss s2s rst run clkdiv2_nor
Xs2fb vdd vss run s2s ckb ck clkdiv2_tinv
Xrunb vdd vss run runb clkdiv2_inv nf=1 $ one nor input

* toggle flop, next state is run and not q
Xnext vdd vss div runb next clkdiv2_nor
Xdtg vdd vss next dm ckb ck clkdiv2_tg
Xdmi vdd vss dm dmb clkdiv2_inv nf=2 $ drives the slave gate
Xdfa vdd vss dmb dm ck ckb clkdiv2_tinv
Xdts vdd vss dmb divb ck ckb clkdiv2_tg
* cleared with the synchroniser, so q is defined while rstb is low even with ck stopped
Xdsi vdd vss divb runb div clkdiv2_nor
Xdfb vdd vss div divb ckb ck clkdiv2_tinv

* output buffers
Xqa vdd vss div qn1 clkdiv2_inv nf=2 $ fans out 3 to the last stage
Xq vdd vss qn1 q clkdiv2_inv nf=6 $ 15 fF of ck2 loads
Xqba vdd vss divb qbn1 clkdiv2_inv nf=2 $ as the q side
Xqb vdd vss qbn1 qb clkdiv2_inv nf=6 $ as the q side

Cw1 ck vss {cwire*cscale}
Cw2 ckb vss {cwire*cscale}
Cw3 rstb vss {cwire*cscale}
Cw4 q vss {cwire*cscale}
Cw5 qb vss {cwire*cscale}
Cw6 rst vss {cwire*cscale}
Cw7 s1m vss {cwire*cscale}
Cw8 s1mb vss {cwire*cscale}
Cw9 s1s vss {cwire*cscale}
Cw10 sync1 vss {cwire*cscale}
Cw11 s2m vss {cwire*cscale}
Cw12 s2mb vss {cwire*cscale}
Cw13 s2s vss {cwire*cscale}
Cw14 run vss {cwire*cscale}
Cw15 runb vss {cwire*cscale}
Cw16 next vss {cwire*cscale}
Cw17 dm vss {cwire*cscale}
Cw18 dmb vss {cwire*cscale}
Cw19 divb vss {cwire*cscale}
Cw20 div vss {cwire*cscale}
Cw21 qn1 vss {cwire*cscale}
Cw22 qbn1 vss {cwire*cscale}
.ends clkdiv2
