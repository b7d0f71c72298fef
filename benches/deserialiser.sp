deserialiser testbench: kit inverters as comparator latch outputs, ck2 from clkdiv2, kit flip-flop capture

* Supplies ramp up from zero because the operating point of this many latches
* does not converge reliably at full supply.
Vdut vddut 0 PWL(0 0 50p {vdd})
Vdiv vddiv 0 PWL(0 0 50p {vdd})
Vdrv vdrv 0 PWL(0 0 50p {vdd})
.csparam vsupply={vdd}

* 4 GHz ck and ckb through kit inverters, ck rises near 0.1229n + j*0.25n
Vcks cks 0 PULSE(0 {vdd} 100p 15p 15p 110p 250p)
Vckbs ckbs 0 PULSE({vdd} 0 100p 15p 15p 110p 250p)
Xck1 0 vdrv cks ckn INVx2_ASAP7_75t_R
Xck2 0 vdrv ckn ck INVx4_ASAP7_75t_R
Xckb1 0 vdrv ckbs ckbn INVx2_ASAP7_75t_R
Xckb2 0 vdrv ckbn ckb INVx4_ASAP7_75t_R

Vrsts rsts 0 PWL(0 0 0.313n 0 0.333n {vdd})
Xrst 0 vdrv rsts rstb BUFx2_ASAP7_75t_R
Xdiv vddiv 0 ck ckb rstb ck2 ck2b clkdiv2

* mode 00 to 6.6n, 01 to 9.0n, then 10
Vm0 m0 0 PWL(0 0 6.59n 0 6.61n {vdd} 8.99n {vdd} 9.01n 0)
Vm1 m1 0 PWL(0 0 8.99n 0 9.01n {vdd})
Xm0 0 vdrv m0 o0 BUFx2_ASAP7_75t_R
Xm1 0 vdrv m1 o1 BUFx2_ASAP7_75t_R

* Symbol k is decided at 0.1229n + k*0.125n, even k on ck and odd k on ckb, and the
* latch outputs move 40 ps later. Sign s, D1 u and D2 l are independent PRBS7 phases
* so that every u, l pair occurs. The patterns are inverted for the kit inverters.
Vps0 ps0 0 PWL(0 0 1.1449n 0 1.1649n {vdd} 2.6449n {vdd} 2.6649n 0 2.8949n 0 2.9149n {vdd} 4.1449n
+ {vdd} 4.1649n 0 4.6449n 0 4.6649n {vdd} 5.6449n {vdd} 5.6649n 0 5.8949n 0 5.9149n {vdd} 6.1449n
+ {vdd} 6.1649n 0 6.3949n 0 6.4149n {vdd} 7.1449n {vdd} 7.1649n 0 8.1449n 0 8.1649n {vdd} 8.6449n
+ {vdd} 8.6649n 0 8.8949n 0 8.9149n {vdd} 9.6449n {vdd} 9.6649n 0 9.8949n 0 9.9149n {vdd} 10.1449n
+ {vdd} 10.1649n 0 10.6449n 0 10.6649n {vdd} 11.1449n {vdd} 11.1649n 0 11.8949n 0 11.9149n {vdd})
Vps1 ps1 0 PWL(0 0 1.0199n 0 1.0399n {vdd} 1.7699n {vdd} 1.7899n 0 2.0199n 0 2.0399n {vdd} 2.5199n
+ {vdd} 2.5399n 0 2.7699n 0 2.7899n {vdd} 3.2699n {vdd} 3.2899n 0 3.7699n 0 3.7899n {vdd} 4.0199n
+ {vdd} 4.0399n 0 4.5199n 0 4.5399n {vdd} 4.7699n {vdd} 4.7899n 0 5.0199n 0 5.0399n {vdd} 5.2699n
+ {vdd} 5.2899n 0 5.7699n 0 5.7899n {vdd} 6.0199n {vdd} 6.0399n 0 7.0199n 0 7.0399n {vdd} 7.2699n
+ {vdd} 7.2899n 0 7.7699n 0 7.7899n {vdd} 8.5199n {vdd} 8.5399n 0 9.0199n 0 9.0399n {vdd} 9.2699n
+ {vdd} 9.2899n 0 9.5199n 0 9.5399n {vdd} 10.0199n {vdd} 10.0399n 0 10.2699n 0 10.2899n {vdd}
+ 10.5199n {vdd} 10.5399n 0 11.2699n 0 11.2899n {vdd} 11.5199n {vdd} 11.5399n 0)
Vpu0 pu0 0 PWL(0 0 0.3949n 0 0.4149n {vdd} 0.6449n {vdd} 0.6649n 0 1.1449n 0 1.1649n {vdd} 1.3949n
+ {vdd} 1.4149n 0 2.3949n 0 2.4149n {vdd} 2.6449n {vdd} 2.6649n 0 3.1449n 0 3.1649n {vdd} 3.8949n
+ {vdd} 3.9149n 0 4.3949n 0 4.4149n {vdd} 4.6449n {vdd} 4.6649n 0 4.8949n 0 4.9149n {vdd} 5.3949n
+ {vdd} 5.4149n 0 5.6449n 0 5.6649n {vdd} 5.8949n {vdd} 5.9149n 0 6.6449n 0 6.6649n {vdd} 6.8949n
+ {vdd} 6.9149n 0 7.6449n 0 7.6649n {vdd} 8.1449n {vdd} 8.1649n 0 8.6449n 0 8.6649n {vdd} 9.1449n
+ {vdd} 9.1649n 0 9.3949n 0 9.4149n {vdd} 9.6449n {vdd} 9.6649n 0 9.8949n 0 9.9149n {vdd} 10.1449n
+ {vdd} 10.1649n 0 10.3949n 0 10.4149n {vdd} 10.6449n {vdd} 10.6649n 0)
Vpu1 pu1 0 PWL(0 {vdd} 1.0199n {vdd} 1.0399n 0 1.2699n 0 1.2899n {vdd} 1.5199n {vdd} 1.5399n 0
+ 1.7699n 0 1.7899n {vdd} 2.5199n {vdd} 2.5399n 0 3.5199n 0 3.5399n {vdd} 4.0199n {vdd} 4.0399n 0
+ 4.2699n 0 4.2899n {vdd} 5.0199n {vdd} 5.0399n 0 5.2699n 0 5.2899n {vdd} 5.5199n {vdd} 5.5399n 0
+ 6.0199n 0 6.0399n {vdd} 6.5199n {vdd} 6.5399n 0 7.2699n 0 7.2899n {vdd} 7.5199n {vdd} 7.5399n 0
+ 7.7699n 0 7.7899n {vdd} 8.0199n {vdd} 8.0399n 0 8.2699n 0 8.2899n {vdd} 8.7699n {vdd} 8.7899n 0
+ 10.0199n 0 10.0399n {vdd} 10.2699n {vdd} 10.2899n 0 10.5199n 0 10.5399n {vdd} 11.5199n {vdd}
+ 11.5399n 0)
Vpl0 pl0 0 PWL(0 {vdd} 0.3949n {vdd} 0.4149n 0 1.1449n 0 1.1649n {vdd} 1.3949n {vdd} 1.4149n 0
+ 2.1449n 0 2.1649n {vdd} 2.6449n {vdd} 2.6649n 0 3.1449n 0 3.1649n {vdd} 3.6449n {vdd} 3.6649n 0
+ 3.8949n 0 3.9149n {vdd} 4.1449n {vdd} 4.1649n 0 4.3949n 0 4.4149n {vdd} 4.6449n {vdd} 4.6649n 0
+ 4.8949n 0 4.9149n {vdd} 5.1449n {vdd} 5.1649n 0 6.8949n 0 6.9149n {vdd} 8.3949n {vdd} 8.4149n 0
+ 8.6449n 0 8.6649n {vdd} 9.8949n {vdd} 9.9149n 0 10.3949n 0 10.4149n {vdd} 11.3949n {vdd} 11.4149n 0
+ 11.6449n 0 11.6649n {vdd} 11.8949n {vdd} 11.9149n 0)
Vpl1 pl1 0 PWL(0 0 0.5199n 0 0.5399n {vdd} 1.0199n {vdd} 1.0399n 0 1.7699n 0 1.7899n {vdd} 2.0199n
+ {vdd} 2.0399n 0 2.2699n 0 2.2899n {vdd} 2.5199n {vdd} 2.5399n 0 2.7699n 0 2.7899n {vdd} 3.2699n
+ {vdd} 3.2899n 0 4.5199n 0 4.5399n {vdd} 4.7699n {vdd} 4.7899n 0 5.0199n 0 5.0399n {vdd} 6.0199n
+ {vdd} 6.0399n 0 6.7699n 0 6.7899n {vdd} 7.5199n {vdd} 7.5399n 0 7.7699n 0 7.7899n {vdd} 8.2699n
+ {vdd} 8.2899n 0 8.5199n 0 8.5399n {vdd} 9.0199n {vdd} 9.0399n 0 9.5199n 0 9.5399n {vdd} 9.7699n
+ {vdd} 9.7899n 0 10.2699n 0 10.2899n {vdd} 10.5199n {vdd} 10.5399n 0 10.7699n 0 10.7899n {vdd}
+ 11.0199n {vdd} 11.0399n 0 11.5199n 0 11.5399n {vdd} 11.7699n {vdd} 11.7899n 0)

* comparator latch outputs
Xls0 0 vdrv ps0 s0 INVx1_ASAP7_75t_R
Xlu0 0 vdrv pu0 u0 INVx1_ASAP7_75t_R
Xll0 0 vdrv pl0 l0 INVx1_ASAP7_75t_R
Xls1 0 vdrv ps1 s1 INVx1_ASAP7_75t_R
Xlu1 0 vdrv pu1 u1 INVx1_ASAP7_75t_R
Xll1 0 vdrv pl1 l1 INVx1_ASAP7_75t_R

Xdut vddut 0 s0 s1 u0 u1 l0 l1 ck ckb ck2 ck2b o0 o1 qa0 qa1 qa2 qa3 qb0 qb1 qb2 qb3 deserialiser

* logic's first stage, capturing on ck2 falling
Xca0 0 vdrv ck2b qa0 ca0 DFFHQNx1_ASAP7_75t_R
Xca1 0 vdrv ck2b qa1 ca1 DFFHQNx1_ASAP7_75t_R
Xca2 0 vdrv ck2b qa2 ca2 DFFHQNx1_ASAP7_75t_R
Xca3 0 vdrv ck2b qa3 ca3 DFFHQNx1_ASAP7_75t_R
Xcb0 0 vdrv ck2b qb0 cb0 DFFHQNx1_ASAP7_75t_R
Xcb1 0 vdrv ck2b qb1 cb1 DFFHQNx1_ASAP7_75t_R
Xcb2 0 vdrv ck2b qb2 cb2 DFFHQNx1_ASAP7_75t_R
Xcb3 0 vdrv ck2b qb3 cb3 DFFHQNx1_ASAP7_75t_R

* The capture flip-flops' d nets are held by static outputs and carry only
* leakage, and at the default 1 pA current tolerance the Newton iterations on
* them never settled, so the step fell to 0.25 ps. 100 pA is far below every
* switching current here.
.options abstol=1e-10
.options klu
.tran 2p 11.4n

.control
run
let iavg = 0
meas tran iavg avg i(Vdut) from=2n to=6n > /dev/null
let idd_ua = -1e6*iavg
set idd_ua = "$&idd_ua"

linearize v(ck) v(ckb) v(ck2) v(ck2b) v(ca0) v(ca1) v(ca2) v(ca3) v(cb0) v(cb1) v(cb2) v(cb3) v(qa0) v(qa1) v(qa2) v(qa3) v(qb0) v(qb1) v(qb2) v(qb3)
let half = vsupply/2
let ui = 125e-12
let first = 0.1229e-9
compose sbits values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1
compose ubits values 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1
compose lbits values 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1
let xbits = 1 - abs(ubits - lbits)
let tt = time
let dt = tt[1] - tt[0]
let n = length(tt)
let cc = v(ck) - v(ckb)
let c2 = v(ck2) - v(ck2b)

* ck rises, ck2 rises (launch) and ck2 falls (capture)
let ckr = vector(100)
let launch = vector(50)
let capture = vector(50)
let nk = 0
let nl = 0
let nc = 0
let k = 0
while k lt n - 1
  let a = cc[k]
  let b = cc[k+1]
  if (a lt 0) and (b ge 0)
    let ckr[nk] = tt[k] + dt*a/(a - b)
    let nk = nk + 1
  end
  let a = c2[k]
  let b = c2[k+1]
  if (a lt 0) and (b ge 0)
    let launch[nl] = tt[k] + dt*a/(a - b)
    let nl = nl + 1
  end
  if (a gt 0) and (b le 0)
    let capture[nc] = tt[k] + dt*a/(a - b)
    let nc = nc + 1
  end
  let k = k + 1
end

* Each capture takes the group launched on the ck2 rise before it, whose first symbol
* was decided on the ck rise that raised ck2 one period earlier.
compose segstart values 0 6.6e-9 9.0e-9
compose segend values 6.6e-9 9.0e-9 11.4e-9
* Scalar counters a segment, because an indexed assignment with a computed
* index lost counts here.
let err0 = 0
let err1 = 0
let err2 = 0
let sym0 = 0
let sym1 = 0
let sym2 = 0
let slips = 0
let c = 0
while c lt nc
  let tc = capture[c]
  let tl = 0
  let j = 0
  while j lt nl
    if launch[j] lt tc
      let tl = launch[j]
    end
    let j = j + 1
  end
  let tg = 0
  let j = 0
  while j lt nk
    if ckr[j] lt tl - 500e-12
      let tg = ckr[j]
    end
    let j = j + 1
  end
  let k0 = floor((tg - first)/ui + 0.5)
  let idx = floor((tc + 200e-12 - tt[0])/dt + 0.5)
  let seg = 0
  while seg lt 3
    if (tg gt 1.5e-9) and (tg - 50e-12 gt segstart[seg]) and (tl lt segend[seg]) and (idx lt n)
      if k0 - 2*floor(k0/2) ne 0
        let slips = slips + 1
      end
      let got = vector(8)
      let got[0] = v(ca0)[idx] lt half
      let got[1] = v(ca1)[idx] lt half
      let got[2] = v(ca2)[idx] lt half
      let got[3] = v(ca3)[idx] lt half
      let got[4] = v(cb0)[idx] lt half
      let got[5] = v(cb1)[idx] lt half
      let got[6] = v(cb2)[idx] lt half
      let got[7] = v(cb3)[idx] lt half
      let m = 0
      while m lt 4
        let want = xbits[k0 + m]
        if seg eq 1
          let want = ubits[k0 + m]
        end
        if seg eq 2
          let want = lbits[k0 + m]
        end
        let wrong = (got[m] ne sbits[k0 + m]) or (got[m + 4] ne want)
        if seg eq 0
          let err0 = err0 + wrong
          let sym0 = sym0 + 1
        end
        if seg eq 1
          let err1 = err1 + wrong
          let sym1 = sym1 + 1
        end
        if seg eq 2
          let err2 = err2 + wrong
          let sym2 = sym2 + 1
        end
        let m = m + 1
      end
    end
    let seg = seg + 1
  end
  let c = c + 1
end

* output timing against ck2: launch on its rise, the logic captures on its fall
let ck2q_max = 0
let ck2q_min = 1
let setup = 1
let hold = 1
let moves = 0
foreach out qa0 qa1 qa2 qa3 qb0 qb1 qb2 qb3
  let qq = v($out) - half
  let k = 1
  while k lt n
    if qq[k-1]*qq[k] lt 0
      let tm = tt[k-1] + dt*qq[k-1]/(qq[k-1] - qq[k])
      let tl = 0
      let j = 0
      while j lt nl
        if launch[j] lt tm
          let tl = launch[j]
        end
        let j = j + 1
      end
      let before = 0
      let after = 1
      let j = 0
      while j lt nc
        if capture[j] lt tm
          let before = capture[j]
        end
        if (capture[j] gt tm) and (after eq 1)
          let after = capture[j]
        end
        let j = j + 1
      end
      if (tm gt 1.5e-9) and (before gt 0) and (after lt 1)
        if tm - tl gt ck2q_max
          let ck2q_max = tm - tl
        end
        if tm - tl lt ck2q_min
          let ck2q_min = tm - tl
        end
        if after - tm lt setup
          let setup = after - tm
        end
        if tm - before lt hold
          let hold = tm - before
        end
        let moves = moves + 1
      end
    end
    let k = k + 1
  end
end

let des_ok = (err0 eq 0) and (sym0 ge 32) and (slips eq 0)
let mode_ok = (err1 eq 0) and (err2 eq 0) and (sym1 ge 8) and (sym2 ge 8) and (slips eq 0)
let ck2q_max_ps = 1e12*ck2q_max
let ck2q_min_ps = 1e12*ck2q_min
let setup_ps = 1e12*setup
let hold_ps = 1e12*hold
echo "des_ok = $&des_ok"
echo "mode_ok = $&mode_ok"
* no timing figure at all where too few output edges were seen
if moves ge 32
  echo "ck2q_max_ps = $&ck2q_max_ps"
  echo "ck2q_min_ps = $&ck2q_min_ps"
  echo "setup_ps = $&setup_ps"
  echo "hold_ps = $&hold_ps"
end
echo "idd_ua = $idd_ua"
.endc

.end
