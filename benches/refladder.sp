refladder: reference codes 0, 1, 15, 16, 17, 31 into the reference inputs of four preamps
Vdd vdd 0 {vdd}
Vlogic vlogic 0 {vdd}

* bias-like sink and termination centre tap
Iib ib 0 20u
Vcm vt 0 0.28
Rcm vt vcm 100

* code from the logic, one code every 30 ns
* The sources start high because a kit cell with its input at 0 V fails the
* operating point here. The inverters restore the polarity.
* Each edge has a corner at its middle, which holds the first steps into it
* to 1 ps. With 2 ps steps there Newton failed on ib at the fast corner.
Vc0 c0 0 pwl(0 {vdd} 30n {vdd} 30.01n {vdd/2} 30.02n 0 60n 0 60.02n 0 90n 0 90.01n {vdd/2} 90.02n {vdd} 120n {vdd} 120.01n {vdd/2} 120.02n 0 150n 0 150.02n 0)
Vc1 c1 0 pwl(0 {vdd} 30n {vdd} 30.02n {vdd} 60n {vdd} 60.01n {vdd/2} 60.02n 0 90n 0 90.01n {vdd/2} 90.02n {vdd} 120n {vdd} 120.02n {vdd} 150n {vdd} 150.01n {vdd/2} 150.02n 0)
Vc2 c2 0 pwl(0 {vdd} 30n {vdd} 30.02n {vdd} 60n {vdd} 60.01n {vdd/2} 60.02n 0 90n 0 90.01n {vdd/2} 90.02n {vdd} 120n {vdd} 120.02n {vdd} 150n {vdd} 150.01n {vdd/2} 150.02n 0)
Vc3 c3 0 pwl(0 {vdd} 30n {vdd} 30.02n {vdd} 60n {vdd} 60.01n {vdd/2} 60.02n 0 90n 0 90.01n {vdd/2} 90.02n {vdd} 120n {vdd} 120.02n {vdd} 150n {vdd} 150.01n {vdd/2} 150.02n 0)
Vc4 c4 0 pwl(0 {vdd} 30n {vdd} 30.02n {vdd} 60n {vdd} 60.02n {vdd} 90n {vdd} 90.01n {vdd/2} 90.02n 0 120n 0 120.02n 0 150n 0 150.02n 0)
Xb0 0 vlogic c0 r0 INVx2_ASAP7_75t_R
Xb1 0 vlogic c1 r1 INVx2_ASAP7_75t_R
Xb2 0 vlogic c2 r2 INVx2_ASAP7_75t_R
Xb3 0 vlogic c3 r3 INVx2_ASAP7_75t_R
Xb4 0 vlogic c4 r4 INVx2_ASAP7_75t_R

Xdut vdd 0 vcm ib r0 r1 r2 r3 r4 vrefp vrefn refladder

* reference inputs of the four magnitude preamps, line at vcm, cal low, trim at zero
Vpre vpre 0 {vdd}
Iib1 ib1 0 20u
Iib2 ib2 0 20u
Iib3 ib3 0 20u
Iib4 ib4 0 20u
Xu0 vpre 0 vcm vcm vrefp vrefn 0 vcm u0p u0n ib1 0 0 0 0 0 0 0 preamp
Xu1 vpre 0 vcm vcm vrefp vrefn 0 vcm u1p u1n ib2 0 0 0 0 0 0 0 preamp
Xl0 vpre 0 vcm vcm vrefn vrefp 0 vcm l0p l0n ib3 0 0 0 0 0 0 0 preamp
Xl1 vpre 0 vcm vcm vrefn vrefp 0 vcm l1p l1n ib4 0 0 0 0 0 0 0 preamp

* Between code changes the ladder only settles, and steps may grow to 100 ps.
* The output stays on a 10 ps grid for the window means.
.tran 10p 180n 0 100p
.control
run
linearize v(vrefp) v(vrefn) v(vcm) i(Vdd)
let vr = (v(vrefp)-v(vrefn))*1000
let mid = ((v(vrefp)+v(vrefn))/2-v(vcm))*1000
let idd = -i(Vdd)*1e6
let n = length(vr)/180
let w0 = mean(vr[25*n,30*n-1])
let w1 = mean(vr[55*n,60*n-1])
let w15 = mean(vr[85*n,90*n-1])
let w16 = mean(vr[115*n,120*n-1])
let w17 = mean(vr[145*n,150*n-1])
let w31 = mean(vr[175*n,180*n-1])
let s1 = abs(w1-w0)
let s16 = abs(w16-w15)
let s17 = abs(w17-w16)
let step = s1
if s16 > step
  let step = s16
end
if s17 > step
  let step = s17
end
let shift = mean(mid[115*n,120*n-1])
let supply = mean(idd[115*n,120*n-1])
echo "vref_c0_mv = $&w0"
echo "vref_c16_mv = $&w16"
echo "vref_c31_mv = $&w31"
echo "step_mv = $&step"
echo "vcm_shift_mv = $&shift"
echo "idd_ua = $&supply"
.endc
.end
