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

* bias port
Nib1 ibs ib vdd vdd pmos_lvt nfin=8 l=20n $ source unit, 20 uA
Nib2 ib vpc ibs vdd pmos_lvt nfin=8 l=20n $ cascode unit
Cib ib vdd {50f*cscale} $ quiet gate line

* cascode bias
Ncb1 vnb ib vdd vdd pmos_lvt nfin=16 l=20n $ 40 uA
Ncb2 vnb vnb vss vss nmos_lvt nfin=8 l=20n $ diode for the nmos legs
Ncb3 vpc vnb vss vss nmos_lvt nfin=8 l=20n $ pulls 40 uA from vpc
Ncb4 vpc vpc cb1 vdd pmos_lvt nfin=8 l=20n $ stacked diode sets
Ncb5 cb1 vpc vdd vdd pmos_lvt nfin=8 l=20n $ source vsd 0.1 to 0.15 V
Cpc vpc vss {20f*cscale} $ recovers within a UI

* i1 gate return
* A 160 uA diode brings the i1 gate back within about a UI after each b edge,
* where a filtered copy of ib took nanoseconds and left the b pattern on the
* outer level.
Ngl4 vg1 vnb vss vss nmos_lvt nfin=32 l=20n $ pulls 160 uA from vg1
Ngl5 vg1 vg1 vdd vdd pmos_lvt nfin=64 l=20n $ same density as ns1

* sources, i0 always on, i1 switched by b
* The i0 gate sits on ib itself. Behind a filter of 2 ns it kept the charge
* that each b step couples in from s0, and i0 drifted for tens of UI.
* I1 flows only at the outer level, where the top node always sits at one
* voltage, so it needs no cascode, and a cascode's source node would swing
* 0.27 V with b and kick its gate.
Ns0 s0 ib vdd vdd pmos_lvt nfin=592 l=20n $ 74 units, 1.48 mA
Nc0 top vpc s0 vdd pmos_lvt nfin=592 l=20n $ cascode, level ratio
Ns1 top gp vdd vdd pmos_lvt nfin=1040 l=20n $ level ratio near 0.33

* bridge
Ntp padp gtp top vdd pmos_lvt nfin=3160 l=20n $ high pad 0.28 V below vdd at slow
Ntn padn gtn top vdd pmos_lvt nfin=3160 l=20n $ as ntp
Nbp padp gbp bot vss nmos_lvt nfin=1580 l=20n $ keeps the sinks near saturation
Nbn padn gbn bot vss nmos_lvt nfin=1580 l=20n $ as nbp

* sinks, i0 always on, i1 switched by b
* Nk1 is sized so that the sinks match the sources at both levels with one
* vn, since the common-mode loop settles over nanoseconds.
Nk0 bot vn vss vss nmos_lvt nfin=444 l=20n $ 74 master units
Nk1 bot gn vss vss nmos_lvt nfin=1040 l=20n $ vn alike at both levels

* back-termination
* The far end's 100 ohm spreads 15 % against a line of about 88 ohm, so the
* wave it returns is absorbed here instead of arriving one round trip later.
Rbp padp cm {50*rscale}
Rbn cm padn {50*rscale}
Ccm cm vss {1p*cscale} $ centre node decoupling

* switch predrivers
* The top switches turn on a little faster than they turn off. With a 7-fin
* pull-down the overlap held the top node down through a flip in which B turns
* on, so the step came late against the sum of the A and B pulses and the lane
* fell 22.8 % below the model at slow. With 20 fins the sign eye grew past
* the reach of the sampling-phase trim and the phase search flagged.
Xenb vdd vss en enb driver_inv fp=2 fn=2 $ static
Xntp vdd vss ab en xtp driver_nand2 fp=14 fn=11 $ overlap between the two
Xitp vdd vss xtp gtp driver_inv fp=80 fn=160 $ fast fall, 150 fF switch gate
Xntn vdd vss a en xtn driver_nand2 fp=14 fn=11 $ as xntp
Xitn vdd vss xtn gtn driver_inv fp=80 fn=160 $ fast fall, 150 fF switch gate
Xnbp vdd vss ab enb xbp driver_nor2 fp=14 fn=7 $ slow rise, make before break
Xibp vdd vss xbp gbp driver_inv fp=80 fn=80 $ 74 fF switch gate
Xnbn vdd vss a enb xbn driver_nor2 fp=14 fn=7 $ slow rise, make before break
Xibn vdd vss xbn gbn driver_inv fp=80 fn=80 $ 74 fF switch gate

* i1 gate switching
* The kicks are devices of the switched gate's own kind, whose channel charge
* follows the gate's over process and temperature where a capacitor would not.
Xbx vdd vss b bx driver_inv fp=20 fn=20 $ drives the source kick
Xby vdd vss bb by driver_inv fp=20 fn=20 $ drives the sink kick
Npass gp by vg1 vss nmos_lvt nfin=20 l=20n $ joins i1 gate to vg1
Nppass gp bx vg1 vdd pmos_lvt nfin=20 l=20n $ as npass, near mid supply
Noffp gp by vdd vdd pmos_lvt nfin=10 l=20n $ holds i1 off at vdd
Nkp gp bx gp vdd pmos_lvt nfin=850 l=20n $ charge of about one ns1 channel
Npassn gn by vn vss nmos_lvt nfin=20 l=20n $ joins i1 gate to vn
Noffn gn bx vss vss nmos_lvt nfin=10 l=20n $ holds i1 off at vss
Nkn gn by gn vss nmos_lvt nfin=800 l=20n $ charge of about one nk1 channel

* common-mode feedback on the centre node, 0.40 vdd
Rdt vdd cmref {72k*rscale} $ 0.40 vdd
Rdb cmref vss {48k*rscale} $ 6 uA divider
Cref cmref vss {50f*cscale} $ supply noise filter
Nft tail ib vdd vdd pmos_lvt nfin=8 l=20n $ about 20 uA tail
Nfa vo cm tail vdd pmos_lvt nfin=16 l=20n $ weak inversion pair
Nfb dm cmref tail vdd pmos_lvt nfin=16 l=20n $ as nfa
Nla dm dm vss vss nmos_lvt nfin=2 l=20n $ mirror load, 10 uA
Nlo vo dm vss vss nmos_lvt nfin=2 l=20n $ mirror load, 10 uA
Cc vo cz {300f*cscale} $ dominant pole of the loop
Rz cz vdd {20k*rscale} $ zero for phase margin
Nfd vn vo vdd vdd pmos_lvt nfin=32 l=20n $ feeds the sink master
Nlb vn vn vss vss nmos_lvt nfin=24 l=20n $ sink master, 80 uA, quick vn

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
Cw13 vg1 vss {cwire*cscale}
Cw14 s0 vss {cwire*cscale}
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
Cw31 cm vss {cwire*cscale}
Cw32 cmref vss {cwire*cscale}
Cw33 tail vss {cwire*cscale}
Cw34 dm vss {cwire*cscale}
Cw35 vo vss {cwire*cscale}
Cw36 cz vss {cwire*cscale}
.ends driver
