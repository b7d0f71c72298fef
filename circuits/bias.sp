* reference current mirror
.subckt bias vdd vss iref ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7

* reference diode
Nrefa iref iref r1 vss nmos_lvt nfin=8 l=20n $ four in series, 80 nm for matching
Nrefb r1 iref r2 vss nmos_lvt nfin=8 l=20n $ rest of the 80 nm stack
Nrefc r2 iref r3 vss nmos_lvt nfin=8 l=20n $ rest of the 80 nm stack
Nrefd r3 iref vss vss nmos_lvt nfin=8 l=20n $ rest of the 80 nm stack
Cref iref vss {50f*cscale} $ quiet gate line

* sink 0
N0a ib0 iref m0a vss nmos_lvt nfin=8 l=20n $ copies the reference stack
N0b m0a iref m0b vss nmos_lvt nfin=8 l=20n $ rest of the 80 nm stack
N0c m0b iref m0c vss nmos_lvt nfin=8 l=20n $ rest of the 80 nm stack
N0d m0c iref vss vss nmos_lvt nfin=8 l=20n $ rest of the 80 nm stack

* sink 1
N1a ib1 iref m1a vss nmos_lvt nfin=8 l=20n $ copies the reference stack
N1b m1a iref m1b vss nmos_lvt nfin=8 l=20n $ rest of the 80 nm stack
N1c m1b iref m1c vss nmos_lvt nfin=8 l=20n $ rest of the 80 nm stack
N1d m1c iref vss vss nmos_lvt nfin=8 l=20n $ rest of the 80 nm stack

* sink 2
N2a ib2 iref m2a vss nmos_lvt nfin=8 l=20n $ copies the reference stack
N2b m2a iref m2b vss nmos_lvt nfin=8 l=20n $ rest of the 80 nm stack
N2c m2b iref m2c vss nmos_lvt nfin=8 l=20n $ rest of the 80 nm stack
N2d m2c iref vss vss nmos_lvt nfin=8 l=20n $ rest of the 80 nm stack

* sink 3
N3a ib3 iref m3a vss nmos_lvt nfin=8 l=20n $ copies the reference stack
N3b m3a iref m3b vss nmos_lvt nfin=8 l=20n $ rest of the 80 nm stack
N3c m3b iref m3c vss nmos_lvt nfin=8 l=20n $ rest of the 80 nm stack
N3d m3c iref vss vss nmos_lvt nfin=8 l=20n $ rest of the 80 nm stack

* sink 4
N4a ib4 iref m4a vss nmos_lvt nfin=8 l=20n $ copies the reference stack
N4b m4a iref m4b vss nmos_lvt nfin=8 l=20n $ rest of the 80 nm stack
N4c m4b iref m4c vss nmos_lvt nfin=8 l=20n $ rest of the 80 nm stack
N4d m4c iref vss vss nmos_lvt nfin=8 l=20n $ rest of the 80 nm stack

* sink 5
N5a ib5 iref m5a vss nmos_lvt nfin=8 l=20n $ copies the reference stack
N5b m5a iref m5b vss nmos_lvt nfin=8 l=20n $ rest of the 80 nm stack
N5c m5b iref m5c vss nmos_lvt nfin=8 l=20n $ rest of the 80 nm stack
N5d m5c iref vss vss nmos_lvt nfin=8 l=20n $ rest of the 80 nm stack

* sink 6
N6a ib6 iref m6a vss nmos_lvt nfin=8 l=20n $ copies the reference stack
N6b m6a iref m6b vss nmos_lvt nfin=8 l=20n $ rest of the 80 nm stack
N6c m6b iref m6c vss nmos_lvt nfin=8 l=20n $ rest of the 80 nm stack
N6d m6c iref vss vss nmos_lvt nfin=8 l=20n $ rest of the 80 nm stack

* sink 7
N7a ib7 iref m7a vss nmos_lvt nfin=8 l=20n $ copies the reference stack
N7b m7a iref m7b vss nmos_lvt nfin=8 l=20n $ rest of the 80 nm stack
N7c m7b iref m7c vss nmos_lvt nfin=8 l=20n $ rest of the 80 nm stack
N7d m7c iref vss vss nmos_lvt nfin=8 l=20n $ rest of the 80 nm stack

Cw1 iref vss {cwire*cscale}
Cw2 r1 vss {cwire*cscale}
Cw3 r2 vss {cwire*cscale}
Cw4 r3 vss {cwire*cscale}
Cw5 ib0 vss {cwire*cscale}
Cw6 ib1 vss {cwire*cscale}
Cw7 ib2 vss {cwire*cscale}
Cw8 ib3 vss {cwire*cscale}
Cw9 ib4 vss {cwire*cscale}
Cw10 ib5 vss {cwire*cscale}
Cw11 ib6 vss {cwire*cscale}
Cw12 ib7 vss {cwire*cscale}
Cw13 m0a vss {cwire*cscale}
Cw14 m0b vss {cwire*cscale}
Cw15 m0c vss {cwire*cscale}
Cw16 m1a vss {cwire*cscale}
Cw17 m1b vss {cwire*cscale}
Cw18 m1c vss {cwire*cscale}
Cw19 m2a vss {cwire*cscale}
Cw20 m2b vss {cwire*cscale}
Cw21 m2c vss {cwire*cscale}
Cw22 m3a vss {cwire*cscale}
Cw23 m3b vss {cwire*cscale}
Cw24 m3c vss {cwire*cscale}
Cw25 m4a vss {cwire*cscale}
Cw26 m4b vss {cwire*cscale}
Cw27 m4c vss {cwire*cscale}
Cw28 m5a vss {cwire*cscale}
Cw29 m5b vss {cwire*cscale}
Cw30 m5c vss {cwire*cscale}
Cw31 m6a vss {cwire*cscale}
Cw32 m6b vss {cwire*cscale}
Cw33 m6c vss {cwire*cscale}
Cw34 m7a vss {cwire*cscale}
Cw35 m7b vss {cwire*cscale}
Cw36 m7c vss {cwire*cscale}
.ends bias
