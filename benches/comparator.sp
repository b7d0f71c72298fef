comparator decisions at 4 GHz

* supplies, the clock cells on their own
Vdut vdd 0 {vdd}
Vmag vddmag 0 {vdd}
Vck vddck 0 {vdd}
Iref ib 0 20u
Irefmag ibmag 0 20u

* line common mode 0.40 vdd, references through a ladder-like 1k
Vcm vcm 0 {0.4*vdd}
Vrefp refpsrc vcm 60m
Vrefn vcm refnsrc 60m
Rrefp refpsrc refp 1k
Rrefn refnsrc refn 1k
Vzero zero 0 0

* differential inputs through the termination source resistance
Vdsp srcps vcm pwl(0p 0m 500p 0m 520p 30m 750p 30m 770p -30m 1000p -30m 1020p 30m 1250p 30m 1270p -1m 1500p -1m 1520p -30m 1750p -30m 1770p 1m 2000p 1m 2020p 30m 2250p 30m 2270p -30m 2500p -30m 2520p 0.5m 2750p 0.5m 2770p -30m 3000p -30m 3020p 0.25m 3250p 0.25m 3270p 30m 3500p 30m 3520p -0.5m 3750p -0.5m 3770p 30m 4000p 30m 4020p -0.25m 4250p -0.25m 4270p -30m)
Vdsn srcns vcm pwl(0p 0m 500p 0m 520p -30m 750p -30m 770p 30m 1000p 30m 1020p -30m 1250p -30m 1270p 1m 1500p 1m 1520p 30m 1750p 30m 1770p -1m 2000p -1m 2020p -30m 2250p -30m 2270p 30m 2500p 30m 2520p -0.5m 2750p -0.5m 2770p 30m 3000p 30m 3020p -0.25m 3250p -0.25m 3270p -30m 3500p -30m 3520p 0.5m 3750p 0.5m 3770p -30m 4000p -30m 4020p 0.25m 4250p 0.25m 4270p 30m)
Rssp srcps inps 50
Rssn srcns inns 50
Vdmp srcpm vcm pwl(0p 0m 500p 0m 520p 90m 750p 90m 770p 30m 1000p 30m 1020p 90m 1250p 90m 1270p 59m 1500p 59m 1520p 30m 1750p 30m 1770p 61m 2000p 61m 2020p -30m 2250p -30m 2270p 61m 2500p 61m 2520p 90m 2750p 90m 2770p 59.5m 3000p 59.5m 3020p -90m 3250p -90m 3270p 60.5m 3500p 60.5m 3520p 90m 3750p 90m 3770p 59.75m 4000p 59.75m 4020p 30m 4250p 30m 4270p 60.25m)
Vdmn srcnm vcm pwl(0p 0m 500p 0m 520p -90m 750p -90m 770p -30m 1000p -30m 1020p -90m 1250p -90m 1270p -59m 1500p -59m 1520p -30m 1750p -30m 1770p -61m 2000p -61m 2020p 30m 2250p 30m 2270p -61m 2500p -61m 2520p -90m 2750p -90m 2770p -59.5m 3000p -59.5m 3020p 90m 3250p 90m 3270p -60.5m 3500p -60.5m 3520p -90m 3750p -90m 3770p -59.75m 4000p -59.75m 4020p -30m 4250p -30m 4270p -60.25m)
Rsmp srcpm inpm 50
Rsmn srcnm innm 50

* 4 GHz clock, rising 170 ps into each input step after the cell delay,
* then held low to read the static current
Vclk clksrc 0 pwl(0p 0 390p 0 410p {vdd} 515p {vdd} 535p 0 640p 0 660p {vdd} 765p {vdd} 785p 0 890p 0 910p {vdd} 1015p {vdd} 1035p 0 1140p 0 1160p {vdd} 1265p {vdd} 1285p 0 1390p 0 1410p {vdd} 1515p {vdd} 1535p 0 1640p 0 1660p {vdd} 1765p {vdd} 1785p 0 1890p 0 1910p {vdd} 2015p {vdd} 2035p 0 2140p 0 2160p {vdd} 2265p {vdd} 2285p 0 2390p 0 2410p {vdd} 2515p {vdd} 2535p 0 2640p 0 2660p {vdd} 2765p {vdd} 2785p 0 2890p 0 2910p {vdd} 3015p {vdd} 3035p 0 3140p 0 3160p {vdd} 3265p {vdd} 3285p 0 3390p 0 3410p {vdd} 3515p {vdd} 3535p 0 3640p 0 3660p {vdd} 3765p {vdd} 3785p 0 3890p 0 3910p {vdd} 4015p {vdd} 4035p 0 4140p 0 4160p {vdd} 4265p {vdd} 4285p 0 4390p 0 4410p {vdd} 4515p {vdd} 4535p 0)
Xclk1 0 vddck clksrc clkb INVx2_ASAP7_75t_R
Xclk2 0 vddck clkb ck INVx2_ASAP7_75t_R

* sign and magnitude comparators
Xsign vdd 0 inps inns vcm vcm zero vcm ck ib zero zero zero zero zero zero zero qs qbs comparator
Xmag vddmag 0 inpm innm refp refn zero vcm ck ibmag zero zero zero zero zero zero zero qm qbm comparator

* routes to the deserialiser and from the clock buffer
Cwck ck 0 {cwire*cscale}
Cwqs qs 0 {cwire*cscale}
Cwqbs qbs 0 {cwire*cscale}
Cwqm qm 0 {cwire*cscale}
Cwqbm qbm 0 {cwire*cscale}

* deserialiser inputs, a transmission gate and a decode inverter on each
* output, stood in for by two kit inverters
Xldqs1 0 vddck qs ldqs1 INVx1_ASAP7_75t_R
Xldqs2 0 vddck qs ldqs2 INVx1_ASAP7_75t_R
Xldqbs1 0 vddck qbs ldqbs1 INVx1_ASAP7_75t_R
Xldqbs2 0 vddck qbs ldqbs2 INVx1_ASAP7_75t_R
Xldqm1 0 vddck qm ldqm1 INVx1_ASAP7_75t_R
Xldqm2 0 vddck qm ldqm2 INVx1_ASAP7_75t_R
Xldqbm1 0 vddck qbm ldqbm1 INVx1_ASAP7_75t_R
Xldqbm2 0 vddck qbm ldqbm2 INVx1_ASAP7_75t_R

.include $ROOT/circuits/comparator.sp
* output on a 0.25 ps grid for the clock-to-output crossings, steps capped at 1 ps
.tran 0.25p 4800p 0 1p

.control
run
linearize v(vdd) v(ck) v(qs) v(qbs) v(qm) v(qbm) i(Vdut)
let dt = time[1] - time[0]
let half = v(vdd)[0]/2
compose expect_s values 1 0 1 0 0 1 1 0 1 0 1 1 0 1 0 0
compose expect_m values 1 0 1 0 0 1 0 1 1 0 0 1 1 0 0 1
compose small_s values 100 100 100 2 100 2 100 100 1 100 0.5 100 1 100 0.5 100
compose small_m values 100 100 100 2 100 2 100 2 100 1 100 1 100 0.5 100 0.5

* decisions half a clock cycle after each rising edge
* Inputs under 2 mV do not count against decisions_ok, they only set the
* smallest input that was resolved.
let ok = 1
let worst = 0
let k = 0
while k lt 16
  let idx = floor((670e-12 + k*250e-12 + 125e-12)/dt)
  let ones = (v(qs)[idx] gt half) and (v(qbs)[idx] lt half)
  let zeros = (v(qs)[idx] lt half) and (v(qbs)[idx] gt half)
  let onem = (v(qm)[idx] gt half) and (v(qbm)[idx] lt half)
  let zerom = (v(qm)[idx] lt half) and (v(qbm)[idx] gt half)
  let goods = (expect_s[k] and ones) or ((not expect_s[k]) and zeros)
  let goodm = (expect_m[k] and onem) or ((not expect_m[k]) and zerom)
  if small_s[k] ge 2
    let ok = ok and goods
  end
  if small_m[k] ge 2
    let ok = ok and goodm
  end
  if (not goods) and (small_s[k] gt worst)
    let worst = small_s[k]
  end
  if (not goodm) and (small_m[k] gt worst)
    let worst = small_m[k]
  end
  let k = k + 1
end
let minres = 100
let k = 0
while k lt 16
  if (small_s[k] gt worst) and (small_s[k] lt minres)
    let minres = small_s[k]
  end
  if (small_m[k] gt worst) and (small_m[k] lt minres)
    let minres = small_m[k]
  end
  let k = k + 1
end

* clock to output of the sign comparator, at 60 mV and at 2 mV
let tcq = 0
let tcqsmall = 0
let k = 1
while k lt 16
  let rising = expect_s[k] and (not expect_s[k-1])
  let falling = expect_s[k-1] and (not expect_s[k])
  if (rising or falling) and (small_s[k] ge 2)
    let ic = floor((670e-12 + k*250e-12 - 60e-12)/dt)
    while v(ck)[ic] lt half
      let ic = ic + 1
    end
    let tck = time[ic-1] + dt*(half - v(ck)[ic-1])/(v(ck)[ic] - v(ck)[ic-1])
    if rising
      let out = v(qs)
    else
      let out = v(qbs)
    end
    let jq = ic
    while (out[jq] lt half) and (jq lt ic + 800)
      let jq = jq + 1
    end
    let tq = time[jq-1] + dt*(half - out[jq-1])/(out[jq] - out[jq-1])
    if small_s[k] gt 10
      let tcq = max(tcq, tq - tck)
    else
      let tcqsmall = max(tcqsmall, tq - tck)
    end
  end
  let k = k + 1
end

* energy a decision over whole clock cycles, preamp bias included
let ia = floor(920e-12/dt)
let iend = floor(4420e-12/dt)
let isup = -i(Vdut)
let tcq_ps = tcq*1e12
let tcq_2mv_ps = tcqsmall*1e12
let e_fj = v(vdd)[0]*mean(isup[ia,iend])*250e-12*1e15
let istatic = mean(isup[floor(4770e-12/dt),floor(4795e-12/dt)])
let e_latch_fj = v(vdd)[0]*(mean(isup[ia,iend]) - istatic)*250e-12*1e15
let decisions_ok = ok
let min_resolved_mv = minres
print tcq_ps tcq_2mv_ps e_fj e_latch_fj decisions_ok min_resolved_mv
.endc

.end
