serialiser testbench: PRBS7 words from kit flip-flops, ck2 from clkdiv2, driver load

* Supplies ramp up from zero because the operating point of this many latches
* does not converge reliably at full supply.
Vdut vddut 0 PWL(0 0 50p {vdd})
Vdiv vddiv 0 PWL(0 0 50p {vdd})
Vdrv vdrv 0 PWL(0 0 50p {vdd})
Vtx vtx 0 PWL(0 0 50p {vdd})
.csparam vsupply={vdd}

* 4 GHz ck4 and ck4b through kit inverters
Vcks cks 0 PULSE(0 {vdd} 100p 15p 15p 110p 250p)
Vckbs ckbs 0 PULSE({vdd} 0 100p 15p 15p 110p 250p)
Xck1 0 vdrv cks ckn INVx2_ASAP7_75t_R
Xck2 0 vdrv ckn ck4 INVx4_ASAP7_75t_R
Xckb1 0 vdrv ckbs ckbn INVx2_ASAP7_75t_R
Xckb2 0 vdrv ckbn ck4b INVx4_ASAP7_75t_R

Vrsts rsts 0 PWL(0 0 0.313n 0 0.333n {vdd})
Xrst 0 vdrv rsts rstb BUFx2_ASAP7_75t_R
Xdiv vddiv 0 ck4 ck4b rstb ck2 ck2b clkdiv2

* PRBS7 from all ones, four bits a word, word w on the D pins from 0.273n + (w-1)*0.5n;
* the D patterns are inverted because the kit flip-flop gives QN
Vp0 p0 0 PWL(0 0 0.773n 0 0.793n {vdd} 2.273n {vdd} 2.293n 0 2.773n 0 2.793n {vdd} 3.773n {vdd} 3.793n 0 4.273n 0 4.293n {vdd} 5.273n {vdd} 5.293n 0 6.273n 0 6.293n {vdd} 6.773n {vdd} 6.793n 0 7.773n 0 7.793n {vdd} 8.273n {vdd} 8.293n 0 8.773n 0 8.793n {vdd} 9.273n {vdd} 9.293n 0)
Vp1 p1 0 PWL(0 0 0.773n 0 0.793n {vdd} 1.273n {vdd} 1.293n 0 1.773n 0 1.793n {vdd} 2.773n {vdd} 2.793n 0 3.273n 0 3.293n {vdd} 3.773n {vdd} 3.793n 0 5.273n 0 5.293n {vdd} 5.773n {vdd} 5.793n 0 7.273n 0 7.293n {vdd} 8.273n {vdd} 8.293n 0 9.273n 0 9.293n {vdd})
Vp2 p2 0 PWL(0 0 0.773n 0 0.793n {vdd} 3.773n {vdd} 3.793n 0 4.273n 0 4.293n {vdd} 6.773n {vdd} 6.793n 0 7.773n 0 7.793n {vdd})
Vp3 p3 0 PWL(0 0 0.273n 0 0.293n {vdd} 1.773n {vdd} 1.793n 0 2.273n 0 2.293n {vdd} 2.773n {vdd} 2.793n 0 3.773n 0 3.793n {vdd} 4.773n {vdd} 4.793n 0 6.273n 0 6.293n {vdd} 6.773n {vdd} 6.793n 0 7.273n 0 7.293n {vdd} 7.773n {vdd} 7.793n 0 8.273n 0 8.293n {vdd} 9.273n {vdd} 9.293n 0)

* logic's last stage, launching on ck2 rising
Xff0 0 vdrv ck2 p0 d0 DFFHQNx1_ASAP7_75t_R
Xff1 0 vdrv ck2 p1 d1 DFFHQNx1_ASAP7_75t_R
Xff2 0 vdrv ck2 p2 d2 DFFHQNx1_ASAP7_75t_R
Xff3 0 vdrv ck2 p3 d3 DFFHQNx1_ASAP7_75t_R

Xdut vddut 0 d0 d1 d2 d3 ck4 ck4b ck2 ck2b out outb serialiser

* load: the driver's a and ab inputs, outer level, into 100 ohm
Iib ib 0 20u
Xload vtx 0 out outb vtx 0 vtx padp padn ib driver
Xterm padp padn vcm 0 termination

* Setup of the capture latch: eight test latches on copies of ck2 and ck2b. Their data
* toggle every 250 ps near the ck4 edges and reach the latches through a kit buffer.
* The data edge moves 10 ps earlier each ck2 cycle, the latches start 2.5 ps apart, and
* four start high and four low, so the falls of ck2 see both edges over a range of
* margins in 2.5 ps steps at any corner. The copies load no node of the serialiser,
* and the test latches have a supply of their own.
Vset vset 0 PWL(0 0 50p {vdd})
Esck sck 0 ck2 0 1
Esckb sckb 0 ck2b 0 1
Vsr0 spr0 0 PWL(0 0 2160.0p 0 2175.0p {vdd} 2410.0p {vdd} 2425.0p 0 2650.0p 0 2665.0p {vdd}
+ 2900.0p {vdd} 2915.0p 0 3140.0p 0 3155.0p {vdd} 3390.0p {vdd} 3405.0p 0 3630.0p 0 3645.0p
+ {vdd} 3880.0p {vdd} 3895.0p 0 4120.0p 0 4135.0p {vdd} 4370.0p {vdd} 4385.0p 0 4610.0p 0
+ 4625.0p {vdd} 4860.0p {vdd} 4875.0p 0 5100.0p 0 5115.0p {vdd} 5350.0p {vdd} 5365.0p 0 5590.0p
+ 0 5605.0p {vdd} 5840.0p {vdd} 5855.0p 0 6080.0p 0 6095.0p {vdd} 6330.0p {vdd} 6345.0p 0
+ 6570.0p 0 6585.0p {vdd} 6820.0p {vdd} 6835.0p 0 7060.0p 0 7075.0p {vdd} 7310.0p {vdd} 7325.0p
+ 0 7550.0p 0 7565.0p {vdd} 7800.0p {vdd} 7815.0p 0 8040.0p 0 8055.0p {vdd} 8290.0p {vdd}
+ 8305.0p 0 8530.0p 0 8545.0p {vdd})
Xsbr0 0 vset spr0 sr0 BUFx2_ASAP7_75t_R
Xsr0 vset 0 sr0 sck sckb qr0 serialiser_latch
Vsf0 spf0 0 PWL(0 {vdd} 2160.0p {vdd} 2175.0p 0 2410.0p 0 2425.0p {vdd} 2650.0p {vdd} 2665.0p 0
+ 2900.0p 0 2915.0p {vdd} 3140.0p {vdd} 3155.0p 0 3390.0p 0 3405.0p {vdd} 3630.0p {vdd} 3645.0p
+ 0 3880.0p 0 3895.0p {vdd} 4120.0p {vdd} 4135.0p 0 4370.0p 0 4385.0p {vdd} 4610.0p {vdd}
+ 4625.0p 0 4860.0p 0 4875.0p {vdd} 5100.0p {vdd} 5115.0p 0 5350.0p 0 5365.0p {vdd} 5590.0p
+ {vdd} 5605.0p 0 5840.0p 0 5855.0p {vdd} 6080.0p {vdd} 6095.0p 0 6330.0p 0 6345.0p {vdd}
+ 6570.0p {vdd} 6585.0p 0 6820.0p 0 6835.0p {vdd} 7060.0p {vdd} 7075.0p 0 7310.0p 0 7325.0p
+ {vdd} 7550.0p {vdd} 7565.0p 0 7800.0p 0 7815.0p {vdd} 8040.0p {vdd} 8055.0p 0 8290.0p 0
+ 8305.0p {vdd} 8530.0p {vdd} 8545.0p 0)
Xsbf0 0 vset spf0 sf0 BUFx2_ASAP7_75t_R
Xsf0 vset 0 sf0 sck sckb qf0 serialiser_latch
Vsr1 spr1 0 PWL(0 0 2157.5p 0 2172.5p {vdd} 2407.5p {vdd} 2422.5p 0 2647.5p 0 2662.5p {vdd}
+ 2897.5p {vdd} 2912.5p 0 3137.5p 0 3152.5p {vdd} 3387.5p {vdd} 3402.5p 0 3627.5p 0 3642.5p
+ {vdd} 3877.5p {vdd} 3892.5p 0 4117.5p 0 4132.5p {vdd} 4367.5p {vdd} 4382.5p 0 4607.5p 0
+ 4622.5p {vdd} 4857.5p {vdd} 4872.5p 0 5097.5p 0 5112.5p {vdd} 5347.5p {vdd} 5362.5p 0 5587.5p
+ 0 5602.5p {vdd} 5837.5p {vdd} 5852.5p 0 6077.5p 0 6092.5p {vdd} 6327.5p {vdd} 6342.5p 0
+ 6567.5p 0 6582.5p {vdd} 6817.5p {vdd} 6832.5p 0 7057.5p 0 7072.5p {vdd} 7307.5p {vdd} 7322.5p
+ 0 7547.5p 0 7562.5p {vdd} 7797.5p {vdd} 7812.5p 0 8037.5p 0 8052.5p {vdd} 8287.5p {vdd}
+ 8302.5p 0 8527.5p 0 8542.5p {vdd})
Xsbr1 0 vset spr1 sr1 BUFx2_ASAP7_75t_R
Xsr1 vset 0 sr1 sck sckb qr1 serialiser_latch
Vsf1 spf1 0 PWL(0 {vdd} 2157.5p {vdd} 2172.5p 0 2407.5p 0 2422.5p {vdd} 2647.5p {vdd} 2662.5p 0
+ 2897.5p 0 2912.5p {vdd} 3137.5p {vdd} 3152.5p 0 3387.5p 0 3402.5p {vdd} 3627.5p {vdd} 3642.5p
+ 0 3877.5p 0 3892.5p {vdd} 4117.5p {vdd} 4132.5p 0 4367.5p 0 4382.5p {vdd} 4607.5p {vdd}
+ 4622.5p 0 4857.5p 0 4872.5p {vdd} 5097.5p {vdd} 5112.5p 0 5347.5p 0 5362.5p {vdd} 5587.5p
+ {vdd} 5602.5p 0 5837.5p 0 5852.5p {vdd} 6077.5p {vdd} 6092.5p 0 6327.5p 0 6342.5p {vdd}
+ 6567.5p {vdd} 6582.5p 0 6817.5p 0 6832.5p {vdd} 7057.5p {vdd} 7072.5p 0 7307.5p 0 7322.5p
+ {vdd} 7547.5p {vdd} 7562.5p 0 7797.5p 0 7812.5p {vdd} 8037.5p {vdd} 8052.5p 0 8287.5p 0
+ 8302.5p {vdd} 8527.5p {vdd} 8542.5p 0)
Xsbf1 0 vset spf1 sf1 BUFx2_ASAP7_75t_R
Xsf1 vset 0 sf1 sck sckb qf1 serialiser_latch
Vsr2 spr2 0 PWL(0 0 2155.0p 0 2170.0p {vdd} 2405.0p {vdd} 2420.0p 0 2645.0p 0 2660.0p {vdd}
+ 2895.0p {vdd} 2910.0p 0 3135.0p 0 3150.0p {vdd} 3385.0p {vdd} 3400.0p 0 3625.0p 0 3640.0p
+ {vdd} 3875.0p {vdd} 3890.0p 0 4115.0p 0 4130.0p {vdd} 4365.0p {vdd} 4380.0p 0 4605.0p 0
+ 4620.0p {vdd} 4855.0p {vdd} 4870.0p 0 5095.0p 0 5110.0p {vdd} 5345.0p {vdd} 5360.0p 0 5585.0p
+ 0 5600.0p {vdd} 5835.0p {vdd} 5850.0p 0 6075.0p 0 6090.0p {vdd} 6325.0p {vdd} 6340.0p 0
+ 6565.0p 0 6580.0p {vdd} 6815.0p {vdd} 6830.0p 0 7055.0p 0 7070.0p {vdd} 7305.0p {vdd} 7320.0p
+ 0 7545.0p 0 7560.0p {vdd} 7795.0p {vdd} 7810.0p 0 8035.0p 0 8050.0p {vdd} 8285.0p {vdd}
+ 8300.0p 0 8525.0p 0 8540.0p {vdd})
Xsbr2 0 vset spr2 sr2 BUFx2_ASAP7_75t_R
Xsr2 vset 0 sr2 sck sckb qr2 serialiser_latch
Vsf2 spf2 0 PWL(0 {vdd} 2155.0p {vdd} 2170.0p 0 2405.0p 0 2420.0p {vdd} 2645.0p {vdd} 2660.0p 0
+ 2895.0p 0 2910.0p {vdd} 3135.0p {vdd} 3150.0p 0 3385.0p 0 3400.0p {vdd} 3625.0p {vdd} 3640.0p
+ 0 3875.0p 0 3890.0p {vdd} 4115.0p {vdd} 4130.0p 0 4365.0p 0 4380.0p {vdd} 4605.0p {vdd}
+ 4620.0p 0 4855.0p 0 4870.0p {vdd} 5095.0p {vdd} 5110.0p 0 5345.0p 0 5360.0p {vdd} 5585.0p
+ {vdd} 5600.0p 0 5835.0p 0 5850.0p {vdd} 6075.0p {vdd} 6090.0p 0 6325.0p 0 6340.0p {vdd}
+ 6565.0p {vdd} 6580.0p 0 6815.0p 0 6830.0p {vdd} 7055.0p {vdd} 7070.0p 0 7305.0p 0 7320.0p
+ {vdd} 7545.0p {vdd} 7560.0p 0 7795.0p 0 7810.0p {vdd} 8035.0p {vdd} 8050.0p 0 8285.0p 0
+ 8300.0p {vdd} 8525.0p {vdd} 8540.0p 0)
Xsbf2 0 vset spf2 sf2 BUFx2_ASAP7_75t_R
Xsf2 vset 0 sf2 sck sckb qf2 serialiser_latch
Vsr3 spr3 0 PWL(0 0 2152.5p 0 2167.5p {vdd} 2402.5p {vdd} 2417.5p 0 2642.5p 0 2657.5p {vdd}
+ 2892.5p {vdd} 2907.5p 0 3132.5p 0 3147.5p {vdd} 3382.5p {vdd} 3397.5p 0 3622.5p 0 3637.5p
+ {vdd} 3872.5p {vdd} 3887.5p 0 4112.5p 0 4127.5p {vdd} 4362.5p {vdd} 4377.5p 0 4602.5p 0
+ 4617.5p {vdd} 4852.5p {vdd} 4867.5p 0 5092.5p 0 5107.5p {vdd} 5342.5p {vdd} 5357.5p 0 5582.5p
+ 0 5597.5p {vdd} 5832.5p {vdd} 5847.5p 0 6072.5p 0 6087.5p {vdd} 6322.5p {vdd} 6337.5p 0
+ 6562.5p 0 6577.5p {vdd} 6812.5p {vdd} 6827.5p 0 7052.5p 0 7067.5p {vdd} 7302.5p {vdd} 7317.5p
+ 0 7542.5p 0 7557.5p {vdd} 7792.5p {vdd} 7807.5p 0 8032.5p 0 8047.5p {vdd} 8282.5p {vdd}
+ 8297.5p 0 8522.5p 0 8537.5p {vdd})
Xsbr3 0 vset spr3 sr3 BUFx2_ASAP7_75t_R
Xsr3 vset 0 sr3 sck sckb qr3 serialiser_latch
Vsf3 spf3 0 PWL(0 {vdd} 2152.5p {vdd} 2167.5p 0 2402.5p 0 2417.5p {vdd} 2642.5p {vdd} 2657.5p 0
+ 2892.5p 0 2907.5p {vdd} 3132.5p {vdd} 3147.5p 0 3382.5p 0 3397.5p {vdd} 3622.5p {vdd} 3637.5p
+ 0 3872.5p 0 3887.5p {vdd} 4112.5p {vdd} 4127.5p 0 4362.5p 0 4377.5p {vdd} 4602.5p {vdd}
+ 4617.5p 0 4852.5p 0 4867.5p {vdd} 5092.5p {vdd} 5107.5p 0 5342.5p 0 5357.5p {vdd} 5582.5p
+ {vdd} 5597.5p 0 5832.5p 0 5847.5p {vdd} 6072.5p {vdd} 6087.5p 0 6322.5p 0 6337.5p {vdd}
+ 6562.5p {vdd} 6577.5p 0 6812.5p 0 6827.5p {vdd} 7052.5p {vdd} 7067.5p 0 7302.5p 0 7317.5p
+ {vdd} 7542.5p {vdd} 7557.5p 0 7792.5p 0 7807.5p {vdd} 8032.5p {vdd} 8047.5p 0 8282.5p 0
+ 8297.5p {vdd} 8522.5p {vdd} 8537.5p 0)
Xsbf3 0 vset spf3 sf3 BUFx2_ASAP7_75t_R
Xsf3 vset 0 sf3 sck sckb qf3 serialiser_latch

.options klu
.tran 2p 9.2n

.control
run
let iavg = 0
meas tran iavg avg i(Vdut) from=2.148n to=9.148n > /dev/null
let idd_ua = -1e6*iavg
set idd_ua = "$&idd_ua"

linearize
let half = vsupply/2
let ui = 125e-12
compose bits values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1
let tt = time
let dt = tt[1] - tt[0]
let n = length(tt)
let dd = v(out) - v(outb)
let cc = v(ck4) - v(ck4b)
let c2 = v(ck2) - half

* crossings after start-up: data, ck4 (either edge), ck2 rising and falling
let xs = vector(200)
let ce = vector(200)
let cfall = vector(200)
let rises = vector(100)
let falls = vector(100)
let nx = 0
let nc = 0
let nr = 0
let nf = 0
let k = floor(1.6e-9/dt)
while k lt n - 1
  let a = dd[k]
  let b = dd[k+1]
  if a*b lt 0
    let xs[nx] = tt[k] + dt*a/(a - b)
    let nx = nx + 1
  end
  let a = cc[k]
  let b = cc[k+1]
  if a*b lt 0
    let ce[nc] = tt[k] + dt*a/(a - b)
    let cfall[nc] = a gt 0
    let nc = nc + 1
  end
  let a = c2[k]
  let b = c2[k+1]
  if a*b lt 0
    if a lt 0
      let rises[nr] = tt[k] + dt*a/(a - b)
      let nr = nr + 1
    else
      let falls[nf] = tt[k] + dt*a/(a - b)
      let nf = nf + 1
    end
  end
  let k = k + 1
end

* ck4 edge to out crossing, from the last ck4 edge before each crossing
let tsum = 0
let tcount = 0
let j = 0
let i = 0
while i lt nx
  while (j lt nc - 1) and (ce[j+1] lt xs[i])
    let j = j + 1
  end
  if ce[j] lt xs[i]
    let tsum = tsum + xs[i] - ce[j]
    let tcount = tcount + 1
  end
  let i = i + 1
end
let tck = tsum/max(tcount, 1)

* narrowest symbol between crossings after 2 ns
let narrow = 10*ui
let i = 1
while i lt nx
  if xs[i-1] gt 2e-9
    let span = xs[i] - xs[i-1]
    let runs = max(1, floor(span/ui + 0.5))
    let narrow = min(narrow, span - (runs - 1)*ui)
  end
  let i = i + 1
end

* Each word is captured on a ck2 fall and leaves d0 first, from the next ck4 fall.
* The word captured is the one on the flip-flop inputs at the ck2 rise before.
let errors = 0
let symbols = 0
let slips = 0
let f = 0
while f lt nf
  let tf = falls[f]
  if (tf gt 2e-9) and (tf lt 8.6e-9)
    let r = 0
    let tr = 0
    while r lt nr
      if rises[r] lt tf
        let tr = rises[r]
      end
      let r = r + 1
    end
    let word = floor((tr - 0.273e-9)/500e-12) + 1
    let e = 0
    while (e lt nc - 1) and (ce[e] lt tf)
      let e = e + 1
    end
    if cfall[e] eq 0
      let slips = slips + 1
    end
    let m = 0
    while m lt 4
      let ts = ce[e+m] + tck + ui/2
      let idx = floor((ts - tt[0])/dt + 0.5)
      let got = dd[idx] gt 0
      let want = bits[4*word + m]
      if got ne want
        let errors = errors + 1
      end
      let symbols = symbols + 1
      let m = m + 1
    end
  end
  let f = f + 1
end

* Setup of the capture latch: for each ck2 fall and test latch, the margin from the data
* edge to the fall, and whether the latch kept the new level. The setup is the least
* margin above the largest one that failed, and is printed only where some margin failed.
let failed = -1
let setup = 1
let fails = 0
foreach test r0 f0 r1 f1 r2 f2 r3 f3
  let dv = v(s$test) - half
  let qv = v(q$test) - half
  let f = 0
  while f lt nf
    let tf = falls[f]
    if (tf gt 2e-9) and (tf lt 8.6e-9)
      let td = 0
      let j = floor((tf - 100e-12 - tt[0])/dt)
      while j lt floor((tf + 100e-12 - tt[0])/dt)
        if dv[j]*dv[j+1] lt 0
          let td = tt[j] + dt*dv[j]/(dv[j] - dv[j+1])
        end
        let j = j + 1
      end
      if td gt 0
        let margin = tf - td
        let want = dv[floor((td + 50e-12 - tt[0])/dt)] gt 0
        let got = qv[floor((tf + 100e-12 - tt[0])/dt)] lt 0
        if want ne got
          let failed = max(failed, margin)
          let fails = fails + 1
        end
      end
    end
    let f = f + 1
  end
end
foreach test r0 f0 r1 f1 r2 f2 r3 f3
  let dv = v(s$test) - half
  let f = 0
  while f lt nf
    let tf = falls[f]
    if (tf gt 2e-9) and (tf lt 8.6e-9)
      let j = floor((tf - 100e-12 - tt[0])/dt)
      while j lt floor((tf + 100e-12 - tt[0])/dt)
        if dv[j]*dv[j+1] lt 0
          let margin = tf - (tt[j] + dt*dv[j]/(dv[j] - dv[j+1]))
          if margin gt failed
            let setup = min(setup, margin)
          end
        end
        let j = j + 1
      end
    end
    let f = f + 1
  end
end
let setup_ps = 1e12*setup

let ser_ok = (errors eq 0) and (slips eq 0) and (symbols ge 32)
let tck_out_ps = 1e12*tck
let eye_width_ui = narrow/ui
echo "ser_ok = $&ser_ok"
echo "tck_out_ps = $&tck_out_ps"
echo "eye_width_ui = $&eye_width_ui"
if (fails gt 0) and (setup lt 1)
  echo "setup_ps = $&setup_ps"
end
echo "idd_ua = $idd_ua"
.endc

.end
