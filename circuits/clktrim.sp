* sampling-phase delay trim
* Each clock edge lets the node x, held at vdd, discharge through a resistor
* into a switched capacitance until the detector inverter trips. The delay is
* about R*C, and the corners pair rscale with an opposite cscale, so it spreads
* far less than an inverter's delay.
.subckt clktrim_ramp vdd vss st stb p0 p1 p2 p3 p4 p5 pb0 pb1 pb2 pb3 pb4 pb5 e ef
* discharge, started by the clock edge itself and held by run
Rd x s {14k*rscale} $ sets about 1.8 ps a code with the bank
Nst s st vss vss nmos_lvt nfin=4 l=20n $ small against 14k
Nsh s run vss vss nmos_lvt nfin=4 l=20n $ holds the discharge past the half cycle
* The clock gate sits away from x, because its edge half a cycle in would kick
* a ramp still running. The fired detector starts the restore two gates before
* run falls, which the top codes need at slow.
Npra x run pr vdd pmos_lvt nfin=24 l=20n $ restores x after a late edge at slow
Nprc x er pr vdd pmos_lvt nfin=16 l=20n $ restores x after a late edge at slow
Nprb pr st vdd vdd pmos_lvt nfin=32 l=20n $ carries both restore paths
Npq er e vdd vdd pmos_lvt nfin=2 l=20n $ light load on e
Nnq er e vss vss nmos_lvt nfin=2 l=20n $ light load on e

* Binary bank. An idle capacitor still loads x in series with its own node's
* wire and switch, so each is sized for 0.16 fF a code net of that share.
C0 x vss {0.05f*cscale} $ sets the code 0 delay with the parasitics
Cb0 x b0 {0.263f*cscale} $ one code
Cb1 x b1 {0.454f*cscale} $ two codes
Cb2 x b2 {0.82f*cscale} $ four codes
Cb3 x b3 {1.538f*cscale} $ eight codes
Cb4 x b4 {2.966f*cscale} $ sixteen codes
Cb5 x b5 {5.815f*cscale} $ thirty-two codes
Nk0 b0 pb0 vdd vdd pmos_lvt nfin=1 l=20n $ fins scaled with its capacitor
Nk1 b1 pb1 vdd vdd pmos_lvt nfin=2 l=20n $ fins scaled with its capacitor
Nk2 b2 pb2 vdd vdd pmos_lvt nfin=4 l=20n $ fins scaled with its capacitor
Nk3 b3 pb3 vdd vdd pmos_lvt nfin=8 l=20n $ fins scaled with its capacitor
Nk4 b4 pb4 vdd vdd pmos_lvt nfin=16 l=20n $ fins scaled with its capacitor
Nk5 b5 pb5 vdd vdd pmos_lvt nfin=32 l=20n $ fins scaled with its capacitor

* detector, tripping high on the slow ramp
Npe e x vdd vdd pmos_lvt nfin=4 l=20n $ lifts the trip, steeper ramp there
Nne e x vss vss nmos_lvt nfin=1 l=20n $ weak, resets e only
Npf ef e vdd vdd pmos_lvt nfin=4 l=20n $ drives the far latch side
Nnf ef e vss vss nmos_lvt nfin=4 l=20n $ drives the far latch side

* run = nand(stb, h), h = nand(ef, run): set by the clock, cleared once fired
Npr1 run stb vdd vdd pmos_lvt nfin=2 l=20n $ drives hold and restore gates
Npr2 run h vdd vdd pmos_lvt nfin=2 l=20n $ drives hold and restore gates
Nnr1 run stb rm vss nmos_lvt nfin=2 l=20n $ drives hold and restore gates
Nnr2 rm h vss vss nmos_lvt nfin=2 l=20n $ drives hold and restore gates
Nph1 h ef vdd vdd pmos_lvt nfin=1 l=20n $ one gate load
Nph2 h run vdd vdd pmos_lvt nfin=1 l=20n $ one gate load
Nnh1 h ef hm vss nmos_lvt nfin=1 l=20n $ one gate load
Nnh2 hm run vss vss nmos_lvt nfin=1 l=20n $ one gate load

Cw1 x vss {cwire*cscale}
Cw2 s vss {cwire*cscale}
Cw3 e vss {cwire*cscale}
Cw4 ef vss {cwire*cscale}
Cw5 run vss {cwire*cscale}
Cw6 h vss {cwire*cscale}
Cw7 pr vss {cwire*cscale}
Cw8 rm vss {cwire*cscale}
Cw9 hm vss {cwire*cscale}
Cw16 er vss {cwire*cscale}
Cw10 b0 vss {cwire*cscale}
Cw11 b1 vss {cwire*cscale}
Cw12 b2 vss {cwire*cscale}
Cw13 b3 vss {cwire*cscale}
Cw14 b4 vss {cwire*cscale}
Cw15 b5 vss {cwire*cscale}
.ends clktrim_ramp

.subckt clktrim vdd vss cki ckib ck ckb p0 p1 p2 p3 p4 p5
* code inverted for the bank switches
Ni0 pb0 p0 vdd vdd pmos_lvt nfin=1 l=20n $ static
Nj0 pb0 p0 vss vss nmos_lvt nfin=1 l=20n $ static
Ni1 pb1 p1 vdd vdd pmos_lvt nfin=1 l=20n $ static
Nj1 pb1 p1 vss vss nmos_lvt nfin=1 l=20n $ static
Ni2 pb2 p2 vdd vdd pmos_lvt nfin=1 l=20n $ static
Nj2 pb2 p2 vss vss nmos_lvt nfin=1 l=20n $ static
Ni3 pb3 p3 vdd vdd pmos_lvt nfin=1 l=20n $ static
Nj3 pb3 p3 vss vss nmos_lvt nfin=1 l=20n $ static
Ni4 pb4 p4 vdd vdd pmos_lvt nfin=1 l=20n $ static
Nj4 pb4 p4 vss vss nmos_lvt nfin=1 l=20n $ static
Ni5 pb5 p5 vdd vdd pmos_lvt nfin=1 l=20n $ static
Nj5 pb5 p5 vss vss nmos_lvt nfin=1 l=20n $ static

* ck rises after cki rises, ckb after ckib
Xa vdd vss cki ckib p0 p1 p2 p3 p4 p5 pb0 pb1 pb2 pb3 pb4 pb5 ea efa clktrim_ramp
Xb vdd vss ckib cki p0 p1 p2 p3 p4 p5 pb0 pb1 pb2 pb3 pb4 pb5 eb efb clktrim_ramp

* held complementary: each side pulled down by its own edge, up by the other's
Nya y ea vss vss nmos_lvt nfin=6 l=20n $ fanout 3 into the driver
Npya y efb vdd vdd pmos_lvt nfin=8 l=20n $ hastens the late edge for duty
Nyb yb eb vss vss nmos_lvt nfin=6 l=20n $ fanout 3 into the driver
Npyb yb efa vdd vdd pmos_lvt nfin=8 l=20n $ hastens the late edge for duty
Nnxp y yb vss vss nmos_lvt nfin=1 l=20n $ weak keeper
Npxp y yb vdd vdd pmos_lvt nfin=1 l=20n $ weak keeper
Nnxn yb y vss vss nmos_lvt nfin=1 l=20n $ weak keeper
Npxn yb y vdd vdd pmos_lvt nfin=1 l=20n $ weak keeper

* clock drivers, as clkbuf's
Nn3p ckb yb vss vss nmos_lvt nfin=11 l=20n $ hastens the late edge for duty
Np3p ckb yb vdd vdd pmos_lvt nfin=8 l=20n $ 6 ps edge into the loads
Nn3n ck y vss vss nmos_lvt nfin=11 l=20n $ hastens the late edge for duty
Np3n ck y vdd vdd pmos_lvt nfin=8 l=20n $ 6 ps edge into the loads

Cw1 cki vss {cwire*cscale}
Cw2 ckib vss {cwire*cscale}
Cw3 ck vss {cwire*cscale}
Cw4 ckb vss {cwire*cscale}
Cw5 y vss {cwire*cscale}
Cw6 yb vss {cwire*cscale}
Cw7 ea vss {cwire*cscale}
Cw8 eb vss {cwire*cscale}
Cw9 efa vss {cwire*cscale}
Cw10 efb vss {cwire*cscale}
Cw11 pb0 vss {cwire*cscale}
Cw12 pb1 vss {cwire*cscale}
Cw13 pb2 vss {cwire*cscale}
Cw14 pb3 vss {cwire*cscale}
Cw15 pb4 vss {cwire*cscale}
Cw16 pb5 vss {cwire*cscale}
.ends clktrim
