inverter fall delay
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
Vd vdd 0 0.7
Vi in 0 PULSE(0 0.7 10p 10p 10p 50p 100p)
Nn out in 0 0 nmos_lvt nfin=2 l=20n
Np out in vdd vdd pmos_lvt nfin=2 l=20n
C1 out 0 1f
.tran 0.5p 200p
.meas tran tfall trig v(in) val=0.35 rise=1 targ v(out) val=0.35 fall=1
.end
