preamp gain, bandwidth, linearity and trim

* supplies, the latch load on its own
Vdut vdd 0 {vdd}
Vlatch vddlatch 0 {vdd}
Vck vddck 0 {vdd}
Iref ib 0 20u

* line common mode 0.40 vdd of a die at this corner
Vcm vcm 0 {0.4*vdd}

* differential input through the termination source resistance
Vd d 0 dc 0 ac 1 pwl(0 -0.06 200p -0.06 220p 0.06 450p 0.06 470p -0.06)

* recovery: D1's preamp at reference code 16 sees the line go from a -3 to a +3
* after 500 ps at -3, the edge linear over 44 ps (35 ps from 10 to 90 %)
Vrec drec d dc 0 pwl(0 0 700p 0 720p -0.12 1220p -0.12 1264p 0.24)
Ep srcp vcm drec 0 0.5
En srcn vcm drec 0 -0.5
Vsense srcp senp 0
Rsp senp inp 50
Rsn srcn inn 50

* routes from the termination
Cwp inp 0 {cwire*cscale}
Cwn inn 0 {cwire*cscale}

* references around the common mode
Vr r 0 dc 0 pwl(0 0 700p 0 720p 0.12)
Erp refp vcm r 0 0.5
Ern refn vcm r 0 -0.5

* cal and trim bits
Vcal cal 0 0
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0
Vt4 t4 0 0
Vt5 t5 0 0
Vt6 t6 0 0

Xdut vdd 0 inp inn refp refn cal vcm outp outn ib t0 t1 t2 t3 t4 t5 t6 preamp

* latch load held in reset, ck from a kit inverter
Xckb 0 vddck vddck ck INVx2_ASAP7_75t_R
Xload vddlatch 0 outp outn ck q qb latch

.control
op
let vsupply = v(vdd)
set vs = "$&vsupply"
let idd_ua = -i(Vdut)*1e6
let out_cm_v = (v(outp) + v(outn))/2
set idd = "$&idd_ua"
set outcm = "$&out_cm_v"

* small-signal gain, bandwidth and input capacitance
ac dec 40 1e8 1e11
let mag = vm(outp, outn)
let gain = mag[0]
let np = length(mag)
let k = 0
while (mag[k] gt gain/sqrt(2)) and (k lt np - 1)
  let k = k + 1
end
let fl = log10(real(frequency[k-1]))
let fh = log10(real(frequency[k]))
let ml = mag[k-1]
let mh = mag[k]
let bw = 10^(fl + (fh - fl)*(ml - gain/sqrt(2))/(ml - mh))
let k1 = 0
while real(frequency[k1]) lt 1e9
  let k1 = k1 + 1
end
let cin = imag(i(Vsense)[k1])/(2*pi*real(frequency[k1])*real(v(inp)[k1]))
set gainv = "$&gain"
let bwg = real(bw)/1e9
set bwv = "$&bwg"
let cinf = abs(cin)*1e15
set cinv = "$&cinf"

* incremental gain of each pair at +-180 mV against its gain at zero, at the
* line common mode and at 0.294 V
* The other pair carries the same input, so the outputs stay balanced as they
* are at a magnitude threshold and the load's own compression is left out.
set gmr = 10
let vl = 0.4*$vs
set line = "$&vl"
foreach vline $line 0.294
  alter Vcm dc = $vline
  alter Vr dc = 0
  dc Vd -0.005 0.005 0.005
  let g0 = (v(outp)[2] - v(outn)[2] - v(outp)[0] + v(outn)[0])/0.01
  set gsig0 = "$&g0"
  alter Vr dc = 0.18
  dc Vd 0.175 0.185 0.005
  let ratio = (v(outp)[2] - v(outn)[2] - v(outp)[0] + v(outn)[0])/0.01/$gsig0
  if ratio lt $gmr
    set gmr = "$&ratio"
  end
  alter Vr dc = -0.18
  dc Vd -0.185 -0.175 0.005
  let ratio = (v(outp)[2] - v(outn)[2] - v(outp)[0] + v(outn)[0])/0.01/$gsig0
  if ratio lt $gmr
    set gmr = "$&ratio"
  end
  alter Vd dc = 0
  dc Vr -0.005 0.005 0.005
  let g0 = (v(outp)[2] - v(outn)[2] - v(outp)[0] + v(outn)[0])/0.01
  set gref0 = "$&g0"
  alter Vd dc = 0.18
  dc Vr 0.175 0.185 0.005
  let ratio = (v(outp)[2] - v(outn)[2] - v(outp)[0] + v(outn)[0])/0.01/$gref0
  if ratio lt $gmr
    set gmr = "$&ratio"
  end
  alter Vd dc = -0.18
  dc Vr -0.185 -0.175 0.005
  let ratio = (v(outp)[2] - v(outn)[2] - v(outp)[0] + v(outn)[0])/0.01/$gref0
  if ratio lt $gmr
    set gmr = "$&ratio"
  end
  alter Vd dc = 0
  alter Vr dc = 0
end

* linear output swing, where the incremental gain has fallen to 0.8
alter Vcm dc = $line
dc Vd -0.2 0.2 0.002
let vout = v(outp) - v(outn)
let slope = deriv(vout)
let k = 100
while (slope[k] gt 0.8*slope[100]) and (k lt 199)
  let k = k + 1
end
let swing = vout[k]
let k = 100
while (slope[k] gt 0.8*slope[100]) and (k gt 1)
  let k = k - 1
end
let swing = min(swing, -vout[k])*1e3
set swingv = "$&swing"

* tail voltage at the highest line common mode
alter Vcm dc = 0.294
op
let tails = vector(4)
let tails[0] = v(vdd) - v(xdut.srcsa)
let tails[1] = v(vdd) - v(xdut.srcsb)
let tails[2] = v(vdd) - v(xdut.srcra)
let tails[3] = v(vdd) - v(xdut.srcrb)
let tmin = vecmin(tails)
set tailv = "$&tmin"
alter Vcm dc = $line

* cal high: the line must not reach the output
alter Vcal dc = $vs
alter Vd dc = 0
op
let off0 = v(outp) - v(outn)
set calzero = "$&off0"
alter Vd dc = 0.18
op
let resid = abs(v(outp) - v(outn) - $calzero)/$gainv*1e3
set calres = "$&resid"
alter Vd dc = 0
alter Vcal dc = 0

* trip point of every trim code, t6 high counted positive
set step = 0
set prev = 0
let c = -63
while c le 63
  let m = abs(c)
  let sgn = c gt 0
  alter Vt6 dc = sgn*$vs
  let b = m - 2*floor(m/2)
  alter Vt0 dc = b*$vs
  let m = floor(m/2)
  let b = m - 2*floor(m/2)
  alter Vt1 dc = b*$vs
  let m = floor(m/2)
  let b = m - 2*floor(m/2)
  alter Vt2 dc = b*$vs
  let m = floor(m/2)
  let b = m - 2*floor(m/2)
  alter Vt3 dc = b*$vs
  let m = floor(m/2)
  let b = m - 2*floor(m/2)
  alter Vt4 dc = b*$vs
  let m = floor(m/2)
  let b = m - 2*floor(m/2)
  alter Vt5 dc = b*$vs
  set code = "$&c"
  dc Vd -0.13 0.13 0.001
  let dv = v(outp) - v(outn)
  let below = mean(dv lt 0)*length(dv)
  let kz = below - 1
  let trip = v(d)[kz] + 0.001*dv[kz]/(dv[kz] - dv[kz+1])
  if c eq -63
    set tripneg = "$&trip"
  end
  if c eq 0
    set tripzero = "$&trip"
  end
  if c eq 63
    set trippos = "$&trip"
  end
  if c gt -63
    let d1 = abs(trip - $prev)
    if d1 gt $step
      set step = "$&d1"
    end
  end
  set prev = "$&trip"
  let c = $code + 1
end
alter Vt0 dc = 0
alter Vt1 dc = 0
alter Vt2 dc = 0
alter Vt3 dc = 0
alter Vt4 dc = 0
alter Vt5 dc = 0
alter Vt6 dc = 0

* input to output delay on a 120 mV step
tran 0.25p 1600p
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
linearize vin vout
let dt = time[1] - time[0]
let k = floor(150p/dt)
while vin[k] lt 0
  let k = k + 1
end
let tin = time[k-1] + dt*(0 - vin[k-1])/(vin[k] - vin[k-1])
while vout[k] lt 0
  let k = k + 1
end
let tout = time[k-1] + dt*(0 - vout[k-1])/(vout[k] - vout[k-1])
let rise = tout - tin
let k = floor(420p/dt)
while vin[k] gt 0
  let k = k + 1
end
let tin = time[k-1] + dt*(0 - vin[k-1])/(vin[k] - vin[k-1])
while vout[k] gt 0
  let k = k + 1
end
let tout = time[k-1] + dt*(0 - vout[k-1])/(vout[k] - vout[k-1])
let delay_ps = max(rise, tout - tin)*1e12

* recovery from the -3 at D1: from the line's crossing to the output's zero
* crossing and to half its settled value, the slew rate on the way
let k = floor(1200p/dt)
let pinned = vout[k]
while vin[k] lt 0
  let k = k + 1
end
let tin = time[k-1] + dt*(0 - vin[k-1])/(vin[k] - vin[k-1])
let kin = k
let settled = vout[length(vout) - 1]
while vout[k] lt 0
  let k = k + 1
end
let tzero = time[k-1] + dt*(0 - vout[k-1])/(vout[k] - vout[k-1])
let half = 0.5*settled
while vout[k] lt half
  let k = k + 1
end
let thalf = time[k-1] + dt*(half - vout[k-1])/(vout[k] - vout[k-1])
let rate = deriv(vout)
let slew = vecmax(rate[kin - floor(40p/dt), k])
let recovery_ps = (thalf - tin)*1e12
let recovery_zero_ps = (tzero - tin)*1e12
let pinned_mv = pinned*1e3
let settled_mv = settled*1e3
let slew_v_per_ns = slew*1e-9

let gain = $gainv
let bw_ghz = $bwv
let idd_ua = $idd
let out_cm_v = $outcm
let gm_ratio = $gmr
let tail_v = $tailv
let swing_mv = $swingv
let cin_ff = $cinv
let cal_residual_mv = $calres
let trim_step_mv = $step*1e3
let trim_range_mv = min($trippos - $tripzero, $tripzero - $tripneg)*1e3
print gain bw_ghz idd_ua out_cm_v swing_mv gm_ratio tail_v trim_step_mv trim_range_mv cin_ff delay_ps cal_residual_mv recovery_ps recovery_zero_ps pinned_mv settled_mv slew_v_per_ns
.endc

.end
