driver levels through pads, channel and termination
* supplies: driver die, receiver die, bench logic
Vtx vddtx 0 {vdd}
Vrx vddrx 0 {vdd}
Vlog vlog 0 {vdd}
Itx vddtx iref_tx 20u
Irx vddrx iref_rx 20u

* serialiser output stage stand-ins
* A +1 holds the operating point. B rises at 1 ns and falls at 15 ns, each
* step followed by 112 UI of one level. Then symbols of 2 ns from 29 ns:
* -1 (A flips at the inner level), -3, +3 (A flips at the outer level), +1,
* and en low from 37 ns.
Vap apat 0 PWL(0 {vdd} 29n {vdd} 29.02n 0 33n 0 33.02n {vdd})
Van anat 0 PWL(0 0 29n 0 29.02n {vdd} 33n {vdd} 33.02n 0)
Vbp bpat 0 PWL(0 0 1n 0 1.02n {vdd} 15n {vdd} 15.02n 0 31n 0 31.02n {vdd} 35n {vdd} 35.02n 0)
Vbn bnat 0 PWL(0 {vdd} 1n {vdd} 1.02n 0 15n 0 15.02n {vdd} 31n {vdd} 31.02n 0 35n 0 35.02n {vdd})
Ven enpat 0 PWL(0 {vdd} 37n {vdd} 37.02n 0)
Xap1 0 vlog apat ap1 INVx2_ASAP7_75t_R
Xap2 0 vlog ap1 a INVx3_ASAP7_75t_R
Xan1 0 vlog anat an1 INVx2_ASAP7_75t_R
Xan2 0 vlog an1 ab INVx3_ASAP7_75t_R
Xbp1 0 vlog bpat bp1 INVx2_ASAP7_75t_R
Xbp2 0 vlog bp1 b INVx3_ASAP7_75t_R
Xbn1 0 vlog bnat bn1 INVx2_ASAP7_75t_R
Xbn2 0 vlog bn1 bb INVx3_ASAP7_75t_R
Xen 0 vlog enpat en BUFx2_ASAP7_75t_R

* forwarded clock's driver on a supply of its own, A at 4 GHz from 16 ns
Vclk vddclk 0 {vdd}
Iclk vddclk iref_clk 20u
Vcp cpat 0 PULSE(0 {vdd} 16n 20p 20p 105p 250p)
Vcn cnat 0 PULSE({vdd} 0 16n 20p 20p 105p 250p)
Xcp1 0 vlog cpat cp1 INVx2_ASAP7_75t_R
Xcp2 0 vlog cp1 ac INVx3_ASAP7_75t_R
Xcn1 0 vlog cnat cn1 INVx2_ASAP7_75t_R
Xcn2 0 vlog cn1 acb INVx3_ASAP7_75t_R
Xbclk vddclk 0 iref_clk ibclk vddclk vddclk vddclk vddclk vddclk vddclk vddclk bias
Xclk vddclk 0 ac acb clkp clkn ibclk clockdriver
Xpcp clkp 0 pad
Xpcn clkn 0 pad
Xtclk clkp clkn vcmclk 0 termination

* transmit die
Xbtx vddtx 0 iref_tx ibdrv vddtx vddtx vddtx vddtx vddtx vddtx vddtx bias
Xdut vddtx 0 a ab b bb en txp txn ibdrv driver
Xptp txp 0 pad
Xptn txn 0 pad

* package, aggressor pair held quiet at the line common mode
.include $ROOT/channel/channel.sp
Xch txp txn agp_in agn_in rxp rxn agp_out agn_out 0 channel
Vquiet vq 0 0.28
Ragp1 agp_in vq 50
Ragn1 agn_in vq 50
Ragp2 agp_out vq 50
Ragn2 agn_out vq 50

* receive die: pads, termination, six comparator preamps
Xprp rxp 0 pad
Xprn rxn 0 pad
Xterm rxp rxn vcm 0 termination
Xbrx vddrx 0 iref_rx ib1 ib2 ib3 ib4 ib5 ib6 vddrx vddrx bias
Xs0 vddrx 0 rxp rxn vcm vcm 0 vcm os0p os0n ib1 0 0 0 0 0 0 0 preamp
Xs1 vddrx 0 rxp rxn vcm vcm 0 vcm os1p os1n ib2 0 0 0 0 0 0 0 preamp
Xu0 vddrx 0 rxp rxn vcm vcm 0 vcm ou0p ou0n ib3 0 0 0 0 0 0 0 preamp
Xu1 vddrx 0 rxp rxn vcm vcm 0 vcm ou1p ou1n ib4 0 0 0 0 0 0 0 preamp
Xl0 vddrx 0 rxp rxn vcm vcm 0 vcm ol0p ol0n ib5 0 0 0 0 0 0 0 preamp
Xl1 vddrx 0 rxp rxn vcm vcm 0 vcm ol1p ol1n ib6 0 0 0 0 0 0 0 preamp

* under a 1 ps step cap the slow cold run stalled in repeated newton
* failures, with gear as with trapezoidal steps; a 2 ps cap runs clean
.options klu
* Gmin and source stepping failed at ff with low resistance and capacitance
* high (a crossing), so the dc solution starts from the +1 level's pads.
.nodeset v(txp)=0.32 v(txn)=0.24 v(rxp)=0.31 v(rxn)=0.25 v(vcm)=0.28
* At the slow cold crossing gmin and source stepping failed as well until the
* bridge and bias nodes were set too.
.nodeset v(xdut.top)=0.33 v(xdut.bot)=0.22 v(xdut.vn)=0.32 v(xdut.cm)=0.27 v(ibdrv)=0.36 v(xdut.vpc)=0.22 v(xdut.vg1)=0.36
* At fast, with a 14- or 20-fin pull-down in the top switches' predrivers,
* they failed again until the source, cascode-bias and common-mode loop nodes
* were set as well.
.nodeset v(xdut.s0)=0.6 v(xdut.ibs)=0.6 v(xdut.tail)=0.55 v(xdut.vo)=0.42 v(xdut.dm)=0.33 v(xdut.vnb)=0.34
.tran 1p 39n 0 2p

.control
set noaskquit
set wr_singlescale
set wr_vecnames
run

* clock pattern, raw time points for sildual.clockdriver
wrdata clock_pattern.txt i(vclk) v(ac)

let rx = v(rxp) - v(rxn)
let tx = v(txp) - v(txn)
let cmrx = (v(rxp) + v(rxn)) / 2
let cmtx = (v(txp) + v(txn)) / 2
let itx = -i(vtx)
let vsup = v(vddtx)
linearize rx tx cmrx cmtx itx vsup

* steps and flips on the 1 ps grid for sildual.driversteps
wrdata driver_steps.txt rx

* last nanosecond of each level: the runs after the steps and the 2 ns symbols
let p3 = (mean(rx[14000,15000]) + mean(rx[34000,35000])) / 2
let p1 = (mean(rx[28000,29000]) + mean(rx[36000,37000])) / 2
let m1 = mean(rx[30000,31000])
let m3 = mean(rx[32000,33000])
let tp3 = (mean(tx[14000,15000]) + mean(tx[34000,35000])) / 2
let tp1 = (mean(tx[28000,29000]) + mean(tx[36000,37000])) / 2
let tm1 = mean(tx[30000,31000])
let tm3 = mean(tx[32000,33000])

let lvl_p3_mv = 1000 * p3
let lvl_p1_mv = 1000 * p1
let lvl_m1_mv = 1000 * m1
let lvl_m3_mv = 1000 * m3
let level_ratio = (abs(p1) + abs(m1)) / (abs(p3) + abs(m3))
let cm_v = mean(cmrx[1000,37000])
let tx_lvl_p3_mv = 1000 * tp3
let tx_lvl_p1_mv = 1000 * tp1
let tx_lvl_m1_mv = 1000 * tm1
let tx_lvl_m3_mv = 1000 * tm3
let tx_cm_v = mean(cmtx[1000,37000])
let tx_cm_share = tx_cm_v / mean(vsup)
let en_low_mv = 1000 * mean(rx[38000,39000])
let cm_en_low_v = mean(cmrx[38000,39000])

* two inner and two outer symbols, as in random data
let idd_ma = 1000 * mean(itx[29000,37000])

echo "lvl_p3_mv = $&lvl_p3_mv"
echo "lvl_p1_mv = $&lvl_p1_mv"
echo "lvl_m1_mv = $&lvl_m1_mv"
echo "lvl_m3_mv = $&lvl_m3_mv"
echo "level_ratio = $&level_ratio"
echo "cm_v = $&cm_v"
echo "tx_lvl_p3_mv = $&tx_lvl_p3_mv"
echo "tx_lvl_p1_mv = $&tx_lvl_p1_mv"
echo "tx_lvl_m1_mv = $&tx_lvl_m1_mv"
echo "tx_lvl_m3_mv = $&tx_lvl_m3_mv"
echo "tx_cm_v = $&tx_cm_v"
echo "tx_cm_share = $&tx_cm_share"
echo "en_low_mv = $&en_low_mv"
echo "cm_en_low_v = $&cm_en_low_v"
echo "idd_ma = $&idd_ma"
.endc
.end
