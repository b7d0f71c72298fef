clktrim: the receive clock path with the trim code stepped through 0 to 63

* Supplies and bias ramp up from zero because the operating point of the
* latched loads fails to converge at the fast corner.
Vbuf vbuf 0 pwl(0 0 100p {vdd})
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
Xbuf vbuf 0 prep pren cki ckib clkbuf

* A code lasts two clock periods from 2.17 ns on and changes 10 to 40 ps
* before cki rises, so the ramp behind ck runs and restores once on the new
* code before the measured edge in the second period. The bits count up
* through kit inverters, so the sources are inverted.
Vc0 c0s 0 pulse({vdd} 0 2.66n 10p 10p 490p 1n)
Vc1 c1s 0 pulse({vdd} 0 3.16n 10p 10p 990p 2n)
Vc2 c2s 0 pulse({vdd} 0 4.16n 10p 10p 1990p 4n)
Vc3 c3s 0 pulse({vdd} 0 6.16n 10p 10p 3990p 8n)
Vc4 c4s 0 pulse({vdd} 0 10.16n 10p 10p 7990p 16n)
Vc5 c5s 0 pulse({vdd} 0 18.16n 10p 10p 15990p 32n)
Xc0 0 vdrv c0s p0 INVx2_ASAP7_75t_R
Xc1 0 vdrv c1s p1 INVx2_ASAP7_75t_R
Xc2 0 vdrv c2s p2 INVx2_ASAP7_75t_R
Xc3 0 vdrv c3s p3 INVx2_ASAP7_75t_R
Xc4 0 vdrv c4s p4 INVx2_ASAP7_75t_R
Xc5 0 vdrv c5s p5 INVx2_ASAP7_75t_R

Xtrim vbuf 0 cki ckib ck ckb p0 p1 p2 p3 p4 p5 clktrim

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

.options klu
.tran 1p 34.17n 0 2p
.control
run

* delay to ck rising in the second period of each code from the input crossing
* before it, as the clocks bench measures clkbuf. A failed measure keeps its
* old value, so each is cleared first.
let h = mean(v(vbuf))/2
let delays = vector(64)
let failed = 0
let k = 0
while k < 64
  let t0 = 2.27n + k*0.5n
  let tin = -1
  let tck = -1
  meas tran tin when v(prep)=v(pren) rise=1 td=$&t0 > /dev/null
  meas tran tck when v(ck)=$&h rise=1 td=$&tin > /dev/null
  if tin < 0 or tck < 0
    let failed = 1
  end
  let delays[$&k] = (tck-tin)*1e12
  let k = k + 1
end

* steps, half ranges about the rest code and monotonicity
let step = 0
let rising = 1
let k = 1
while k < 64
  let j = k - 1
  let d = delays[$&k] - delays[$&j]
  if abs(d) > step
    let step = abs(d)
  end
  if d <= 0
    let rising = 0
  end
  let k = k + 1
end
let low = delays[32] - delays[0]
let high = delays[63] - delays[32]
let both = low
if high < low
  let both = high
end
let rest = delays[32]

if failed > 0
  echo "clktrim: a delay measure found no edge"
else
  echo "step_ps = $&step"
  echo "range_low_ps = $&low"
  echo "range_high_ps = $&high"
  echo "range_ps = $&both"
  echo "monotonic_ok = $&rising"
  echo "rest_delay_ps = $&rest"
  setplot new
  let code = vector(64)
  let delay_ps = tran1.delays
  setscale code
  wrdata clktrim_table.txt delay_ps
end
.endc
.end
