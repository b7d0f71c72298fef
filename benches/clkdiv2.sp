clkdiv2 testbench: 4 GHz in, asynchronous reset release and assertion, TX clock loads

* Supplies ramp up from zero because the operating point of this many latches
* does not converge reliably at full supply.
Vdut vddut 0 PWL(0 0 50p {vdd})
Vdrv vdrv 0 PWL(0 0 50p {vdd})
Vload vload 0 PWL(0 0 50p {vdd})
.csparam vsupply={vdd}

* 4 GHz ck and ckb through kit inverters
Vcks cks 0 PULSE(0 {vdd} 100p 15p 15p 110p 250p)
Vckbs ckbs 0 PULSE({vdd} 0 100p 15p 15p 110p 250p)
Xck1 0 vdrv cks ckn INVx2_ASAP7_75t_R
Xck2 0 vdrv ckn ck INVx4_ASAP7_75t_R
Xckb1 0 vdrv ckbs ckbn INVx2_ASAP7_75t_R
Xckb2 0 vdrv ckbn ckb INVx4_ASAP7_75t_R

* reset released and asserted again off the ck grid
Vrsts rsts 0 PWL(0 0 1.013n 0 1.033n {vdd} 6.287n {vdd} 6.307n 0)
Xrst 0 vdrv rsts rstb BUFx2_ASAP7_75t_R

Xdut vddut 0 ck ckb rstb q qb clkdiv2

* TX load: two data serialisers, the clock serialiser, twelve logic flip-flops
Xser1 vload 0 0 0 0 0 ck ckb q qb s1p s1n serialiser
Xser2 vload 0 0 0 0 0 ck ckb q qb s2p s2n serialiser
Xser3 vload 0 vload 0 vload 0 ck ckb q qb s3p s3n serialiser
Xff1 0 vload q 0 f1 DFFHQNx1_ASAP7_75t_R
Xff2 0 vload q 0 f2 DFFHQNx1_ASAP7_75t_R
Xff3 0 vload q 0 f3 DFFHQNx1_ASAP7_75t_R
Xff4 0 vload q 0 f4 DFFHQNx1_ASAP7_75t_R
Xff5 0 vload q 0 f5 DFFHQNx1_ASAP7_75t_R
Xff6 0 vload q 0 f6 DFFHQNx1_ASAP7_75t_R
Xff7 0 vload q 0 f7 DFFHQNx1_ASAP7_75t_R
Xff8 0 vload q 0 f8 DFFHQNx1_ASAP7_75t_R
Xff9 0 vload q 0 f9 DFFHQNx1_ASAP7_75t_R
Xff10 0 vload q 0 f10 DFFHQNx1_ASAP7_75t_R
Xff11 0 vload q 0 f11 DFFHQNx1_ASAP7_75t_R
Xff12 0 vload q 0 f12 DFFHQNx1_ASAP7_75t_R

* The kit cells' parasitics give 6,600 equations, which KLU factors in a
* fifth of the time, with fewer Newton iterations.
.options klu
.tran 2p 7.2n

.control
run
let half = vsupply/2

* failed measures keep these values, so a dead divider reads as div_ok = 0
let qreset = 1
let qrestart = 1
let period8 = 0
let first_high = 0
let first_low = 0
let ckref = 0
let qrise = 0
let qfall = 0
let qbrise = 0
let qbfall = 0

meas tran qreset max v(q) from=0.4n to=1.0n > /dev/null
meas tran qrestart max v(q) from=6.8n to=7.2n > /dev/null
meas tran period8 trig v(q) val=$&half rise=1 td=2n targ v(q) val=$&half rise=9 td=2n > /dev/null
meas tran first_high trig v(q) val=$&half rise=1 td=1n targ v(q) val=$&half fall=1 td=1n > /dev/null
meas tran first_low trig v(q) val=$&half fall=1 td=1n targ v(q) val=$&half rise=2 td=1n > /dev/null
meas tran ckref when v(ck)=$&half rise=1 td=4n > /dev/null
meas tran qrise when v(q)=$&half rise=1 td=4n > /dev/null
meas tran qfall when v(q)=$&half fall=1 td=4n > /dev/null
meas tran qbrise when v(qb)=$&half rise=1 td=4n > /dev/null
meas tran qbfall when v(qb)=$&half fall=1 td=4n > /dev/null
meas tran iavg avg i(Vdut) from=2.155n to=6.155n > /dev/null

* q held in reset, eight even periods, no short first pulse
let period_ok = abs(period8 - 4e-9) lt 20e-12
let reset_ok = (qreset lt 0.1*vsupply) and (qrestart lt 0.1*vsupply)
let start_ok = (abs(first_high - 250e-12) lt 20e-12) and (abs(first_low - 250e-12) lt 20e-12)
let div_ok = period_ok and reset_ok and start_ok

* ck rising to each output edge, folded onto one ck period
let delays = vector(4)
let delays[0] = qrise - ckref
let delays[1] = qfall - ckref
let delays[2] = qbrise - ckref
let delays[3] = qbfall - ckref
let delays = delays - 250e-12*floor(delays/250e-12)
let tcq_ps = 1e12*vecmax(delays)
let idd_ua = -1e6*iavg

echo "div_ok = $&div_ok"
echo "tcq_ps = $&tcq_ps"
echo "idd_ua = $&idd_ua"
.endc

.end
