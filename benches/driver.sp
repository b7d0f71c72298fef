driver levels through pads, channel and termination
* supplies: driver die, receiver die, bench logic
Vtx vddtx 0 {vdd}
Vrx vddrx 0 {vdd}
Vlog vlog 0 {vdd}
Itx vddtx iref_tx 20u
Irx vddrx iref_rx 20u

* serialiser output stage stand-ins
* symbols of 2 ns from 0: +3 +1 -1 -3 -1 +1 +3, then en low from 14 ns
* The first +3 holds the operating point and is flat from the start, so its
* 2 ns give the same level as a longer first symbol.
* From 16 ns the cell runs as the forwarded clock's driver: en high again,
* B high and A a 4 GHz square wave.
Vap apat apclk PWL(0 {vdd} 4n {vdd} 4.02n 0 10n 0 10.02n {vdd})
Van anat anclk PWL(0 0 4n 0 4.02n {vdd} 10n {vdd} 10.02n 0)
Vapc apclk 0 PULSE(0 {-vdd} 16n 20p 20p 105p 250p)
Vanc anclk 0 PULSE(0 {vdd} 16n 20p 20p 105p 250p)
Vbp bpat 0 PWL(0 {vdd} 2n {vdd} 2.02n 0 6n 0 6.02n {vdd} 8n {vdd} 8.02n 0 12n 0 12.02n {vdd})
Vbn bnat 0 PWL(0 0 2n 0 2.02n {vdd} 6n {vdd} 6.02n 0 8n 0 8.02n {vdd} 12n {vdd} 12.02n 0)
Ven enpat 0 PWL(0 {vdd} 14n {vdd} 14.02n 0 16n 0 16.02n {vdd})
Xap1 0 vlog apat ap1 INVx2_ASAP7_75t_R
Xap2 0 vlog ap1 a INVx3_ASAP7_75t_R
Xan1 0 vlog anat an1 INVx2_ASAP7_75t_R
Xan2 0 vlog an1 ab INVx3_ASAP7_75t_R
Xbp1 0 vlog bpat bp1 INVx2_ASAP7_75t_R
Xbp2 0 vlog bp1 b INVx3_ASAP7_75t_R
Xbn1 0 vlog bnat bn1 INVx2_ASAP7_75t_R
Xbn2 0 vlog bn1 bb INVx3_ASAP7_75t_R
Xen 0 vlog enpat en BUFx2_ASAP7_75t_R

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
.tran 1p 19.3n 0 2p

.control
set noaskquit
set wr_singlescale
set wr_vecnames
run

* clock pattern, raw time points for sildual.clockdriver
wrdata clock_pattern.txt i(vtx) v(a)

let rx = v(rxp) - v(rxn)
let tx = v(txp) - v(txn)
let cmrx = (v(rxp) + v(rxn)) / 2
let cmtx = (v(txp) + v(txn)) / 2
let itx = -i(vtx)
linearize rx tx cmrx cmtx itx

* last nanosecond of each symbol, 1 ps grid
let p3 = (mean(rx[1000,2000]) + mean(rx[13000,14000])) / 2
let p1 = (mean(rx[3000,4000]) + mean(rx[11000,12000])) / 2
let m1 = (mean(rx[5000,6000]) + mean(rx[9000,10000])) / 2
let m3 = mean(rx[7000,8000])
let tp3 = (mean(tx[1000,2000]) + mean(tx[13000,14000])) / 2
let tp1 = (mean(tx[3000,4000]) + mean(tx[11000,12000])) / 2
let tm1 = (mean(tx[5000,6000]) + mean(tx[9000,10000])) / 2
let tm3 = mean(tx[7000,8000])

let lvl_p3_mv = 1000 * p3
let lvl_p1_mv = 1000 * p1
let lvl_m1_mv = 1000 * m1
let lvl_m3_mv = 1000 * m3
let level_ratio = (abs(p1) + abs(m1)) / (abs(p3) + abs(m3))
let cm_v = mean(cmrx[1000,14000])
let tx_lvl_p3_mv = 1000 * tp3
let tx_lvl_p1_mv = 1000 * tp1
let tx_lvl_m1_mv = 1000 * tm1
let tx_lvl_m3_mv = 1000 * tm3
let tx_cm_v = mean(cmtx[1000,14000])
let en_low_mv = 1000 * mean(rx[15000,16000])
let idd_ma = 1000 * mean(itx[1000,14000])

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
echo "en_low_mv = $&en_low_mv"
echo "idd_ma = $&idd_ma"
.endc
.end
