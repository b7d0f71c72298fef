* driver, behavioural: ideal bipolar current into the line, resistive common mode
.subckt driver vdd vss a ab b bb en padp padn ib
Rib vdd ib 10k
Ecm cmref vss vdd vss 0.4
Bi vss padp I=((v(a)-v(ab))/v(vdd))*(0.6m+1.2m*(1+(v(b)-v(bb))/v(vdd))/2)*v(en)/v(vdd)
Bo padn vss I=((v(a)-v(ab))/v(vdd))*(0.6m+1.2m*(1+(v(b)-v(bb))/v(vdd))/2)*v(en)/v(vdd)
Rp padp cmref 10k
Rn padn cmref 10k
Bs vdd vss I=1.9m
.ends driver
