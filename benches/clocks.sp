clocks: clkbuf and its trim behind the clock preamp, clkrep and its trim from the transmit clock, both loaded as in service

* Supplies and bias ramp up from zero because the operating point of the
* latched loads fails to converge at the fast corner.
Vbuf vbuf 0 pwl(0 0 100p {vdd})
Vrep vrep 0 pwl(0 0 100p {vdd})
Vtrb vtrb 0 pwl(0 0 100p {vdd})
Vtrr vtrr 0 pwl(0 0 100p {vdd})
Vpre vpre 0 pwl(0 0 100p {vdd})
Vload vload 0 pwl(0 0 100p {vdd})
Vdrv vdrv 0 pwl(0 0 100p {vdd})

* forwarded clock at the receive pads, +-150 mV differential at 0.28 V
Vclkp sp 0 pulse(0.43 0.13 0 25p 25p 100p 250p)
Vclkn sn 0 pulse(0.13 0.43 0 25p 25p 100p 250p)
Rclkp sp clkp 50
Rclkn sn clkn 50
Xpadp clkp 0 pad
Xpadn clkn 0 pad
Xterm clkp clkn vcm 0 termination

* clock preamp, reference on vcm, trim at zero
Iibp ibp 0 pwl(0 0 100p 20u)
Xpre vpre 0 clkp clkn vcm vcm 0 vcm prep pren ibp 0 0 0 0 0 0 0 preamp

* trims at their rest code in both paths
Xbuf vbuf 0 prep pren ckr ckrb clkbuf
Xtrb vtrb 0 ckr ckrb ck ckb 0 0 0 0 0 vtrb clktrim

* receive load: six latches, clkdiv2 and the deserialiser
Vdp dp 0 0.24 $ preamp level, fixed decisions
Vdn dn 0 0.22
Xl0 vload 0 dp dn ck q0 qb0 latch
Xl1 vload 0 dp dn ck q1 qb1 latch
Xl2 vload 0 dn dp ck q2 qb2 latch
Xl3 vload 0 dp dn ckb q3 qb3 latch
Xl4 vload 0 dp dn ckb q4 qb4 latch
Xl5 vload 0 dn dp ckb q5 qb5 latch
Vrst rsts 0 pwl(0 {vdd} 1.013n {vdd} 1.033n 0)
Xrst 0 vdrv rsts rstb INVx2_ASAP7_75t_R
Xdivr vload 0 ck ckb rstb ck2r ck2rb clkdiv2
Xdes vload 0 q0 q3 q1 q4 q2 q5 ck ckb ck2r ck2rb 0 0 qa0 qa1 qa2 qa3 qb0 qb1 qb2 qb3 deserialiser

* transmit clock ckI, ckIb through kit inverters
Vcki cks 0 pulse(0 {vdd} 125p 15p 15p 110p 250p)
Vckib cksb 0 pulse({vdd} 0 125p 15p 15p 110p 250p)
Xcki1 0 vdrv cks ckin INVx2_ASAP7_75t_R
Xcki2 0 vdrv ckin cki INVx4_ASAP7_75t_R
Xckib1 0 vdrv cksb ckibn INVx2_ASAP7_75t_R
Xckib2 0 vdrv ckibn ckib INVx4_ASAP7_75t_R

Xrep vrep 0 cki ckib ck4r ck4rb clkrep
Xtrr vtrr 0 ck4r ck4rb ck4 ck4b 0 0 0 0 0 vtrr clktrim

* transmit load: two data serialisers and clkdiv2
Xdivt vload 0 ck4 ck4b rstb ck2t ck2tb clkdiv2
Xsera vload 0 vload 0 vload 0 ck4 ck4b ck2t ck2tb a ab serialiser
Xserb vload 0 vload 0 0 vload ck4 ck4b ck2t ck2tb b bb serialiser

* A 2 ps step cap moved the edges by 0.2 ps, so steps stay at 1 ps or less.
.options klu
.tran 0.5p 3.3n 0 1p
.control
run

* delays to ck rising and ckb rising, from the input crossing before them
let h = mean(v(vbuf))/2
let lo = mean(v(vbuf))*0.2
let hi = mean(v(vbuf))*0.8
meas tran tbin when v(prep)=v(pren) rise=12 > /dev/null
meas tran tbinf when v(prep)=v(pren) fall=12 > /dev/null
meas tran trin when v(cki)=v(ckib) rise=12 > /dev/null
meas tran trinf when v(cki)=v(ckib) fall=12 > /dev/null
meas tran tbck when v(ck)=$&h rise=1 td=$&tbin > /dev/null
meas tran tbckb when v(ckb)=$&h rise=1 td=$&tbinf > /dev/null
meas tran trck when v(ck4)=$&h rise=1 td=$&trin > /dev/null
meas tran trckb when v(ck4b)=$&h rise=1 td=$&trinf > /dev/null
let buf = (tbck-tbin+tbckb-tbinf)/2*1e12
let rep = (trck-trin+trckb-trinf)/2*1e12
let match = rep-buf

* duty and 20-80% edges of ck
meas tran tfall when v(ck)=$&h fall=1 td=$&tbck > /dev/null
meas tran tnext when v(ck)=$&h rise=2 td=$&tbin > /dev/null
meas tran t20 when v(ck)=$&lo rise=1 td=$&tbin > /dev/null
meas tran t80 when v(ck)=$&hi rise=1 td=$&tbin > /dev/null
meas tran t80f when v(ck)=$&hi fall=1 td=$&tbck > /dev/null
meas tran t20f when v(ck)=$&lo fall=1 td=$&tbck > /dev/null
let duty = (tfall-tbck)/(tnext-tbck)*100
let slew = (t80-t20)*1e12
let slewf = (t20f-t80f)*1e12
if slewf > slew
  let slew = slewf
end

* slope of the receive trim's ramp where its detector trips, near half vdd
let v55 = mean(v(vbuf))*0.55
let v45 = mean(v(vbuf))*0.45
meas tran tr55 when v(xtrb.xa.x)=$&v55 fall=1 td=$&tbin > /dev/null
meas tran tr45 when v(xtrb.xa.x)=$&v45 fall=1 td=$&tr55 > /dev/null
let slope = mean(v(vbuf))*0.1/(tr45-tr55)*1e-9

* supply current over eight whole periods
meas tran ibuf avg i(Vbuf) from=1.3n to=3.3n > /dev/null
meas tran irep avg i(Vrep) from=1.3n to=3.3n > /dev/null
meas tran itrb avg i(Vtrb) from=1.3n to=3.3n > /dev/null
meas tran itrr avg i(Vtrr) from=1.3n to=3.3n > /dev/null
let ib = -ibuf*1e6
let ir = -irep*1e6
let itb = -itrb*1e6
let itr = -itrr*1e6

echo "clkbuf_delay_ps = $&buf"
echo "clkrep_delay_ps = $&rep"
echo "delay_match_ps = $&match"
echo "duty_pct = $&duty"
echo "ck_slew_ps = $&slew"
echo "idd_clkbuf_ua = $&ib"
echo "idd_clkrep_ua = $&ir"
echo "idd_trim_rx_ua = $&itb"
echo "ramp_slope_mv_ps = $&slope"
echo "idd_trim_tx_ua = $&itr"
.endc
.end
