* forwarded clock driver
.subckt clockdriver_inv vdd vss a y fp=1 fn=1
Np y a vdd vdd pmos_lvt nfin={fp} l=20n $ set per load
Nn y a vss vss nmos_lvt nfin={fn} l=20n $ set per load
Cw1 a vss {cwire*cscale}
Cw2 y vss {cwire*cscale}
.ends clockdriver_inv

.subckt clockdriver_nand2 vdd vss a b y fp=1 fn=1
Npa y a vdd vdd pmos_lvt nfin={fp} l=20n $ set per load
Npb y b vdd vdd pmos_lvt nfin={fp} l=20n $ set per load
Nna y a mid vss nmos_lvt nfin={fn} l=20n $ series pair, set per load
Nnb mid b vss vss nmos_lvt nfin={fn} l=20n $ series pair, set per load
Cw1 a vss {cwire*cscale}
Cw2 b vss {cwire*cscale}
Cw3 y vss {cwire*cscale}
Cw4 mid vss {cwire*cscale}
.ends clockdriver_nand2

.subckt clockdriver_nor2 vdd vss a b y fp=1 fn=1
Npa mid b vdd vdd pmos_lvt nfin={fp} l=20n $ series pair, set per load
Npb y a mid vdd pmos_lvt nfin={fp} l=20n $ series pair, set per load
Nna y a vss vss nmos_lvt nfin={fn} l=20n $ set per load
Nnb y b vss vss nmos_lvt nfin={fn} l=20n $ set per load
Cw1 a vss {cwire*cscale}
Cw2 b vss {cwire*cscale}
Cw3 y vss {cwire*cscale}
Cw4 mid vss {cwire*cscale}
.ends clockdriver_nor2

.subckt clockdriver vdd vss a ab padp padn ib

* bias port and cascode bias
Nib1 ibs ib vdd vdd pmos_lvt nfin=8 l=20n $ source unit, 20 uA
Nib2 ib vpc ibs vdd pmos_lvt nfin=8 l=20n $ cascode unit
Cib ib vdd {100f*cscale} $ quiet gate line
Ncb1 vnb ib vdd vdd pmos_lvt nfin=2 l=20n $ about 5 uA
Ncb2 vnb vnb vss vss nmos_lvt nfin=1 l=20n $ diode for cascode leg
Ncb3 vpc vnb vss vss nmos_lvt nfin=1 l=20n $ pulls 5 uA from vpc
Ncb4 vpc vpc cb1 vdd pmos_lvt nfin=1 l=20n $ stacked diode sets
Ncb5 cb1 vpc vdd vdd pmos_lvt nfin=1 l=20n $ source vsd 0.1 to 0.15 V
Cpc vpc vss {50f*cscale} $ steadies cascode gates
Rf0 ib vg0 {20k*rscale}
Cf0 vg0 vdd {100f*cscale} $ 2 ns filter

* outer level only, no back-termination
* The clock pair carries a periodic wave, so the far end's reflection repeats
* every cycle and only shifts the crossing by a fixed amount.
Ns0 s0 vg0 vdd vdd pmos_lvt nfin=720 l=20n $ 90 units, 1.8 mA
Nc0 top vpc s0 vdd pmos_lvt nfin=720 l=20n $ cascode, swing

* bridge
Ntp padp gtp top vdd pmos_lvt nfin=1280 l=20n $ top node headroom, outer level
Ntn padn gtn top vdd pmos_lvt nfin=1280 l=20n $ as ntp
Nbp padp gbp bot vss nmos_lvt nfin=320 l=20n $ bottom pad near 0.15 V
Nbn padn gbn bot vss nmos_lvt nfin=320 l=20n $ as nbp
Nk0 bot vn vss vss nmos_lvt nfin=540 l=20n $ 180 master units

* switch predrivers
* The second gate inputs stay tied where the data driver's en holds them, so
* the clock leaves through the same gates as the data.
Xntp vdd vss ab vdd xtp clockdriver_nand2 fp=6 fn=6 $ light load on a and ab
Xitp vdd vss xtp gtp clockdriver_inv fp=48 fn=48 $ 60 fF switch gate
Xntn vdd vss a vdd xtn clockdriver_nand2 fp=6 fn=6 $ light load on a and ab
Xitn vdd vss xtn gtn clockdriver_inv fp=48 fn=48 $ 60 fF switch gate
Xnbp vdd vss ab vss xbp clockdriver_nor2 fp=8 fn=4 $ slow rise, make before break
Xibp vdd vss xbp gbp clockdriver_inv fp=16 fn=16 $ 15 fF switch gate
Xnbn vdd vss a vss xbn clockdriver_nor2 fp=8 fn=4 $ slow rise, make before break
Xibn vdd vss xbn gbn clockdriver_inv fp=16 fn=16 $ 15 fF switch gate

* common-mode feedback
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
Cw3 padp vss {cwire*cscale}
Cw4 padn vss {cwire*cscale}
Cw5 ib vss {cwire*cscale}
Cw6 ibs vss {cwire*cscale}
Cw7 vpc vss {cwire*cscale}
Cw8 vnb vss {cwire*cscale}
Cw9 cb1 vss {cwire*cscale}
Cw10 s0 vss {cwire*cscale}
Cw11 top vss {cwire*cscale}
Cw12 bot vss {cwire*cscale}
Cw13 vn vss {cwire*cscale}
Cw14 gtp vss {cwire*cscale}
Cw15 gtn vss {cwire*cscale}
Cw16 gbp vss {cwire*cscale}
Cw17 gbn vss {cwire*cscale}
Cw18 xtp vss {cwire*cscale}
Cw19 xtn vss {cwire*cscale}
Cw20 xbp vss {cwire*cscale}
Cw21 xbn vss {cwire*cscale}
Cw22 cms vss {cwire*cscale}
Cw23 cmref vss {cwire*cscale}
Cw24 tail vss {cwire*cscale}
Cw25 dm vss {cwire*cscale}
Cw26 vo vss {cwire*cscale}
Cw27 vg0 vss {cwire*cscale}
Cw28 cz vss {cwire*cscale}
.ends clockdriver
