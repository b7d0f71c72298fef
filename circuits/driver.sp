* current-steering driver
.subckt driver_inv vdd vss a y fp=1 fn=1
Np y a vdd vdd pmos_lvt nfin={fp} l=20n $ set per load
Nn y a vss vss nmos_lvt nfin={fn} l=20n $ set per load
Cw1 a vss {cwire*cscale}
Cw2 y vss {cwire*cscale}
.ends driver_inv

.subckt driver_nand2 vdd vss a b y fp=1 fn=1
Npa y a vdd vdd pmos_lvt nfin={fp} l=20n $ set per load
Npb y b vdd vdd pmos_lvt nfin={fp} l=20n $ set per load
Nna y a mid vss nmos_lvt nfin={fn} l=20n $ series pair, set per load
Nnb mid b vss vss nmos_lvt nfin={fn} l=20n $ series pair, set per load
Cw1 a vss {cwire*cscale}
Cw2 b vss {cwire*cscale}
Cw3 y vss {cwire*cscale}
Cw4 mid vss {cwire*cscale}
.ends driver_nand2

.subckt driver_nor2 vdd vss a b y fp=1 fn=1
Npa mid b vdd vdd pmos_lvt nfin={fp} l=20n $ series pair, set per load
Npb y a mid vdd pmos_lvt nfin={fp} l=20n $ series pair, set per load
Nna y a vss vss nmos_lvt nfin={fn} l=20n $ set per load
Nnb y b vss vss nmos_lvt nfin={fn} l=20n $ set per load
Cw1 a vss {cwire*cscale}
Cw2 b vss {cwire*cscale}
Cw3 y vss {cwire*cscale}
Cw4 mid vss {cwire*cscale}
.ends driver_nor2

.subckt driver vdd vss a ab b bb en padp padn ib

* bias port and cascode bias
Nib1 ibs ib vdd vdd pmos_lvt nfin=8 l=20n $ source unit, 20 uA
Nib2 ib vpc ibs vdd pmos_lvt nfin=8 l=20n $ cascode unit
Cib ib vdd {100f*cscale} $ absorbs i1 gate kicks
Ncb1 vnb ib vdd vdd pmos_lvt nfin=2 l=20n $ about 5 uA
Ncb2 vnb vnb vss vss nmos_lvt nfin=1 l=20n $ diode for cascode leg
Ncb3 vpc vnb vss vss nmos_lvt nfin=1 l=20n $ pulls 5 uA from vpc
Ncb4 vpc vpc cb1 vdd pmos_lvt nfin=1 l=20n $ stacked diode sets
Ncb5 cb1 vpc vdd vdd pmos_lvt nfin=1 l=20n $ source vsd 0.1 to 0.15 V
Cpc vpc vss {50f*cscale} $ steadies cascode gates

* The i0 gate and the i1 cascode gate are fed through RC filters so that
* the charge kicked by i1 switching does not move the i0 current.
Rf0 ib vg0 {20k*rscale}
Cf0 vg0 vdd {100f*cscale} $ 2 ns filter
Rf1 ib vg1 {2k*rscale}
Cf1 vg1 vdd {200f*cscale} $ reservoir for the i1 gate
Rfc vpc vc1 {20k*rscale}
Cfc vc1 vss {200f*cscale} $ takes the s1 kick

* sources, i0 always on, i1 switched by b
Ns0 s0 vg0 vdd vdd pmos_lvt nfin=240 l=20n $ 30 units, 0.6 mA
Nc0 top vpc s0 vdd pmos_lvt nfin=240 l=20n $ cascode, level ratio
Ns1 s1 gp vdd vdd pmos_lvt nfin=480 l=20n $ 60 units, 1.2 mA
Nc1 top vc1 s1 vdd pmos_lvt nfin=480 l=20n $ cascode, level ratio

* bridge
Ntp padp gtp top vdd pmos_lvt nfin=1280 l=20n $ top node headroom, outer level
Ntn padn gtn top vdd pmos_lvt nfin=1280 l=20n $ as ntp
Nbp padp gbp bot vss nmos_lvt nfin=320 l=20n $ bottom pad near 0.15 V
Nbn padn gbn bot vss nmos_lvt nfin=320 l=20n $ as nbp

* sinks, i0 always on, i1 switched by b
Nk0 bot vn vss vss nmos_lvt nfin=180 l=20n $ 60 diode units
Nk1 bot gn vss vss nmos_lvt nfin=360 l=20n $ 120 diode units

* switch predrivers
Xenb vdd vss en enb driver_inv fp=2 fn=2 $ static
Xntp vdd vss ab en xtp driver_nand2 fp=6 fn=6 $ light load on a and ab
Xitp vdd vss xtp gtp driver_inv fp=48 fn=48 $ 60 fF switch gate
Xntn vdd vss a en xtn driver_nand2 fp=6 fn=6 $ light load on a and ab
Xitn vdd vss xtn gtn driver_inv fp=48 fn=48 $ 60 fF switch gate
Xnbp vdd vss ab enb xbp driver_nor2 fp=8 fn=4 $ slow rise, make before break
Xibp vdd vss xbp gbp driver_inv fp=16 fn=16 $ 15 fF switch gate
Xnbn vdd vss a enb xbn driver_nor2 fp=8 fn=4 $ slow rise, make before break
Xibn vdd vss xbn gbn driver_inv fp=16 fn=16 $ 15 fF switch gate

* i1 gate switching with capacitive pull-up and pull-down
Xbx vdd vss b bx driver_inv fp=8 fn=8 $ drives the 20 fF kick
Xby vdd vss bb by driver_inv fp=8 fn=8 $ drives the 13 fF kick
Npass gp by vg1 vss nmos_lvt nfin=8 l=20n $ joins i1 gate to bias
Noffp gp by vdd vdd pmos_lvt nfin=4 l=20n $ holds i1 off at vdd
Ckp bx gp {20f*cscale} $ kick of about one vsg
Npassn gn by vn vss nmos_lvt nfin=8 l=20n $ joins i1 gate to vn
Noffn gn bx vss vss nmos_lvt nfin=4 l=20n $ holds i1 off at vss
Ckn by gn {13f*cscale} $ kick of about one vgs

* common-mode feedback
* The far-end level is 50 ohm times the sum of source and sink currents, so the
* loop must bring the sinks back within a fraction of a nanosecond after b moves.
Rsp padp cms {10k*rscale} $ sense, 0.5% of the line load
Rsn padn cms {10k*rscale} $ sense, 0.5% of the line load
Rdt vdd cmref {72k*rscale} $ 0.40 vdd
Rdb cmref vss {48k*rscale} $ 6 uA divider
Cref cmref vss {50f*cscale} $ supply noise filter
Nft tail ib vdd vdd pmos_lvt nfin=8 l=20n $ about 20 uA tail
Nfa vo cms tail vdd pmos_lvt nfin=16 l=20n $ weak inversion pair
Nfb dm cmref tail vdd pmos_lvt nfin=16 l=20n $ as nfa
Nla dm dm vss vss nmos_lvt nfin=2 l=20n $ mirror load, 10 uA
Nlo vo dm vss vss nmos_lvt nfin=2 l=20n $ mirror load, 10 uA
Cc vo cz {200f*cscale} $ dominant pole of the loop
Rz cz vdd {20k*rscale} $ zero for phase margin
Nfd vn vo vdd vdd pmos_lvt nfin=4 l=20n $ feeds the sink master
Nlb vn vn vss vss nmos_lvt nfin=3 l=20n $ sink master, 15 uA

Cw1 a vss {cwire*cscale}
Cw2 ab vss {cwire*cscale}
Cw3 b vss {cwire*cscale}
Cw4 bb vss {cwire*cscale}
Cw5 en vss {cwire*cscale}
Cw6 padp vss {cwire*cscale}
Cw7 padn vss {cwire*cscale}
Cw8 ib vss {cwire*cscale}
Cw9 ibs vss {cwire*cscale}
Cw10 vpc vss {cwire*cscale}
Cw11 vnb vss {cwire*cscale}
Cw12 cb1 vss {cwire*cscale}
Cw13 s0 vss {cwire*cscale}
Cw14 s1 vss {cwire*cscale}
Cw15 top vss {cwire*cscale}
Cw16 bot vss {cwire*cscale}
Cw17 gp vss {cwire*cscale}
Cw18 gn vss {cwire*cscale}
Cw19 vn vss {cwire*cscale}
Cw20 gtp vss {cwire*cscale}
Cw21 gtn vss {cwire*cscale}
Cw22 gbp vss {cwire*cscale}
Cw23 gbn vss {cwire*cscale}
Cw24 xtp vss {cwire*cscale}
Cw25 xtn vss {cwire*cscale}
Cw26 xbp vss {cwire*cscale}
Cw27 xbn vss {cwire*cscale}
Cw28 enb vss {cwire*cscale}
Cw29 bx vss {cwire*cscale}
Cw30 by vss {cwire*cscale}
Cw31 cms vss {cwire*cscale}
Cw32 cmref vss {cwire*cscale}
Cw33 tail vss {cwire*cscale}
Cw34 dm vss {cwire*cscale}
Cw35 vo vss {cwire*cscale}
Cw36 vg0 vss {cwire*cscale}
Cw37 vg1 vss {cwire*cscale}
Cw38 vc1 vss {cwire*cscale}
Cw39 cz vss {cwire*cscale}
.ends driver
