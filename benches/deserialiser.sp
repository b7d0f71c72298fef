deserialiser testbench: kit flip-flops as comparator latches, ck2 from clkdiv2, kit flip-flop capture

* Supplies ramp from zero because the operating point of this many flip-flops
* does not converge at full supply.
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

* Symbol k is decided at 0.1229n + k*0.125n, even k on ck and odd k on ckb.
* Sign s, D1 u and D2 l are independent PRBS7 phases so that every u, l pair occurs.
* The D patterns are inverted because the kit flip-flop gives QN.
Vps0 ps0 0 PWL(0 0 0.9879n 0 1.0079n {vdd} 2.4879n {vdd} 2.5079n 0 2.7379n 0 2.7579n {vdd} 3.9879n
+ {vdd} 4.0079n 0 4.4879n 0 4.5079n {vdd} 5.4879n {vdd} 5.5079n 0 5.7379n 0 5.7579n {vdd} 5.9879n
+ {vdd} 6.0079n 0 6.2379n 0 6.2579n {vdd} 6.9879n {vdd} 7.0079n 0 7.9879n 0 8.0079n {vdd} 8.4879n
+ {vdd} 8.5079n 0 8.7379n 0 8.7579n {vdd} 9.4879n {vdd} 9.5079n 0 9.7379n 0 9.7579n {vdd} 9.9879n
+ {vdd} 10.0079n 0 10.4879n 0 10.5079n {vdd} 10.9879n {vdd} 11.0079n 0 11.7379n 0 11.7579n {vdd})
Vps1 ps1 0 PWL(0 0 0.8629n 0 0.8829n {vdd} 1.6129n {vdd} 1.6329n 0 1.8629n 0 1.8829n {vdd} 2.3629n
+ {vdd} 2.3829n 0 2.6129n 0 2.6329n {vdd} 3.1129n {vdd} 3.1329n 0 3.6129n 0 3.6329n {vdd} 3.8629n
+ {vdd} 3.8829n 0 4.3629n 0 4.3829n {vdd} 4.6129n {vdd} 4.6329n 0 4.8629n 0 4.8829n {vdd} 5.1129n
+ {vdd} 5.1329n 0 5.6129n 0 5.6329n {vdd} 5.8629n {vdd} 5.8829n 0 6.8629n 0 6.8829n {vdd} 7.1129n
+ {vdd} 7.1329n 0 7.6129n 0 7.6329n {vdd} 8.3629n {vdd} 8.3829n 0 8.8629n 0 8.8829n {vdd} 9.1129n
+ {vdd} 9.1329n 0 9.3629n 0 9.3829n {vdd} 9.8629n {vdd} 9.8829n 0 10.1129n 0 10.1329n {vdd} 10.3629n
+ {vdd} 10.3829n 0 11.1129n 0 11.1329n {vdd} 11.3629n {vdd} 11.3829n 0)
Vpu0 pu0 0 PWL(0 0 0.2379n 0 0.2579n {vdd} 0.4879n {vdd} 0.5079n 0 0.9879n 0 1.0079n {vdd} 1.2379n
+ {vdd} 1.2579n 0 2.2379n 0 2.2579n {vdd} 2.4879n {vdd} 2.5079n 0 2.9879n 0 3.0079n {vdd} 3.7379n
+ {vdd} 3.7579n 0 4.2379n 0 4.2579n {vdd} 4.4879n {vdd} 4.5079n 0 4.7379n 0 4.7579n {vdd} 5.2379n
+ {vdd} 5.2579n 0 5.4879n 0 5.5079n {vdd} 5.7379n {vdd} 5.7579n 0 6.4879n 0 6.5079n {vdd} 6.7379n
+ {vdd} 6.7579n 0 7.4879n 0 7.5079n {vdd} 7.9879n {vdd} 8.0079n 0 8.4879n 0 8.5079n {vdd} 8.9879n
+ {vdd} 9.0079n 0 9.2379n 0 9.2579n {vdd} 9.4879n {vdd} 9.5079n 0 9.7379n 0 9.7579n {vdd} 9.9879n
+ {vdd} 10.0079n 0 10.2379n 0 10.2579n {vdd} 10.4879n {vdd} 10.5079n 0)
Vpu1 pu1 0 PWL(0 {vdd} 0.8629n {vdd} 0.8829n 0 1.1129n 0 1.1329n {vdd} 1.3629n {vdd} 1.3829n 0
+ 1.6129n 0 1.6329n {vdd} 2.3629n {vdd} 2.3829n 0 3.3629n 0 3.3829n {vdd} 3.8629n {vdd} 3.8829n 0
+ 4.1129n 0 4.1329n {vdd} 4.8629n {vdd} 4.8829n 0 5.1129n 0 5.1329n {vdd} 5.3629n {vdd} 5.3829n 0
+ 5.8629n 0 5.8829n {vdd} 6.3629n {vdd} 6.3829n 0 7.1129n 0 7.1329n {vdd} 7.3629n {vdd} 7.3829n 0
+ 7.6129n 0 7.6329n {vdd} 7.8629n {vdd} 7.8829n 0 8.1129n 0 8.1329n {vdd} 8.6129n {vdd} 8.6329n 0
+ 9.8629n 0 9.8829n {vdd} 10.1129n {vdd} 10.1329n 0 10.3629n 0 10.3829n {vdd} 11.3629n {vdd} 11.3829n
+ 0)
Vpl0 pl0 0 PWL(0 {vdd} 0.2379n {vdd} 0.2579n 0 0.9879n 0 1.0079n {vdd} 1.2379n {vdd} 1.2579n 0
+ 1.9879n 0 2.0079n {vdd} 2.4879n {vdd} 2.5079n 0 2.9879n 0 3.0079n {vdd} 3.4879n {vdd} 3.5079n 0
+ 3.7379n 0 3.7579n {vdd} 3.9879n {vdd} 4.0079n 0 4.2379n 0 4.2579n {vdd} 4.4879n {vdd} 4.5079n 0
+ 4.7379n 0 4.7579n {vdd} 4.9879n {vdd} 5.0079n 0 6.7379n 0 6.7579n {vdd} 8.2379n {vdd} 8.2579n 0
+ 8.4879n 0 8.5079n {vdd} 9.7379n {vdd} 9.7579n 0 10.2379n 0 10.2579n {vdd} 11.2379n {vdd} 11.2579n 0
+ 11.4879n 0 11.5079n {vdd} 11.7379n {vdd} 11.7579n 0)
Vpl1 pl1 0 PWL(0 0 0.3629n 0 0.3829n {vdd} 0.8629n {vdd} 0.8829n 0 1.6129n 0 1.6329n {vdd} 1.8629n
+ {vdd} 1.8829n 0 2.1129n 0 2.1329n {vdd} 2.3629n {vdd} 2.3829n 0 2.6129n 0 2.6329n {vdd} 3.1129n
+ {vdd} 3.1329n 0 4.3629n 0 4.3829n {vdd} 4.6129n {vdd} 4.6329n 0 4.8629n 0 4.8829n {vdd} 5.8629n
+ {vdd} 5.8829n 0 6.6129n 0 6.6329n {vdd} 7.3629n {vdd} 7.3829n 0 7.6129n 0 7.6329n {vdd} 8.1129n
+ {vdd} 8.1329n 0 8.3629n 0 8.3829n {vdd} 8.8629n {vdd} 8.8829n 0 9.3629n 0 9.3829n {vdd} 9.6129n
+ {vdd} 9.6329n 0 10.1129n 0 10.1329n {vdd} 10.3629n {vdd} 10.3829n 0 10.6129n 0 10.6329n {vdd}
+ 10.8629n {vdd} 10.8829n 0 11.3629n 0 11.3829n {vdd} 11.6129n {vdd} 11.6329n 0)

* comparator latches, phase 0 on ck rising and phase 1 on ckb rising
Xls0 0 vdrv ck ps0 s0 DFFHQNx1_ASAP7_75t_R
Xlu0 0 vdrv ck pu0 u0 DFFHQNx1_ASAP7_75t_R
Xll0 0 vdrv ck pl0 l0 DFFHQNx1_ASAP7_75t_R
Xls1 0 vdrv ckb ps1 s1 DFFHQNx1_ASAP7_75t_R
Xlu1 0 vdrv ckb pu1 u1 DFFHQNx1_ASAP7_75t_R
Xll1 0 vdrv ckb pl1 l1 DFFHQNx1_ASAP7_75t_R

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

.tran 2p 11.4n

.control
run
let iavg = 0
meas tran iavg avg i(Vdut) from=2n to=6n > /dev/null
let idd_ua = -1e6*iavg
set idd_ua = "$&idd_ua"

linearize v(ck) v(ckb) v(ck2) v(ck2b) v(ca0) v(ca1) v(ca2) v(ca3) v(cb0) v(cb1) v(cb2) v(cb3)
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
let errors = vector(3)
let symbols = vector(3)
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
        let wanta = sbits[k0 + m]
        let wantb = xbits[k0 + m]
        if seg eq 1
          let wantb = ubits[k0 + m]
        end
        if seg eq 2
          let wantb = lbits[k0 + m]
        end
        if (got[m] ne wanta) or (got[m + 4] ne wantb)
          let errors[seg] = errors[seg] + 1
        end
        let symbols[seg] = symbols[seg] + 1
        let m = m + 1
      end
    end
    let seg = seg + 1
  end
  let c = c + 1
end

let des_ok = (errors[0] eq 0) and (symbols[0] ge 32) and (slips eq 0)
let mode_ok = (errors[1] eq 0) and (errors[2] eq 0) and (symbols[1] ge 8) and (symbols[2] ge 8) and (slips eq 0)
echo "des_ok = $&des_ok"
echo "mode_ok = $&mode_ok"
echo "idd_ua = $idd_ua"
.endc

.end
