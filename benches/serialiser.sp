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

.options klu
.tran 2p 9.2n

.control
run
let iavg = 0
meas tran iavg avg i(Vdut) from=2.148n to=9.148n > /dev/null
let idd_ua = -1e6*iavg
set idd_ua = "$&idd_ua"

linearize v(out) v(outb) v(ck4) v(ck4b) v(ck2)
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

let ser_ok = (errors eq 0) and (slips eq 0) and (symbols ge 32)
let tck_out_ps = 1e12*tck
let eye_width_ui = narrow/ui
echo "ser_ok = $&ser_ok"
echo "tck_out_ps = $&tck_out_ps"
echo "eye_width_ui = $&eye_width_ui"
echo "idd_ua = $idd_ua"
.endc

.end
