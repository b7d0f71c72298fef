* reference ladder
.subckt refladder vdd vss vcm ib r0 r1 r2 r3 r4 vrefp vrefn
* mirror references
Npd ib ib pd vdd pmos_lvt nfin=32 l=20n $ 20 ua into 32 units
Npdt pd ib vdd vdd pmos_lvt nfin=32 l=20n $ stacked like the units
Npc nb ib pc vdd pmos_lvt nfin=4 l=20n $ 2.5 ua for the sinks
Npct pc ib vdd vdd pmos_lvt nfin=4 l=20n $ stacked like the units
Nnd nb nb nd vss nmos_lvt nfin=4 l=20n $ 4 units of sink
Nndt nd nb vss vss nmos_lvt nfin=4 l=20n $ stacked like the units

* code inverters
Nni0 rb0 r0 vss vss nmos_lvt nfin=1 l=20n $ static, minimum
Npi0 rb0 r0 vdd vdd pmos_lvt nfin=1 l=20n $ static, minimum
Nni1 rb1 r1 vss vss nmos_lvt nfin=1 l=20n $ static, minimum
Npi1 rb1 r1 vdd vdd pmos_lvt nfin=1 l=20n $ static, minimum
Nni2 rb2 r2 vss vss nmos_lvt nfin=1 l=20n $ static, minimum
Npi2 rb2 r2 vdd vdd pmos_lvt nfin=1 l=20n $ static, minimum
Nni3 rb3 r3 vss vss nmos_lvt nfin=1 l=20n $ static, minimum
Npi3 rb3 r3 vdd vdd pmos_lvt nfin=1 l=20n $ static, minimum
Nni4 rb4 r4 vss vss nmos_lvt nfin=1 l=20n $ static, minimum
Npi4 rb4 r4 vdd vdd pmos_lvt nfin=1 l=20n $ static, minimum

* Each unit is two stacked fins and one switch fin. The stack lowers the
* drain-induced gain error over the ladder's voltage range.
* sources into vrefp
Npt0 pt0 ib vdd vdd pmos_lvt nfin=1 l=20n $ 0.625 ua unit
Nps0 sp0 ib pt0 vdd pmos_lvt nfin=1 l=20n $ stacked on the unit
Npw0 vrefp rb0 sp0 vdd pmos_lvt nfin=1 l=20n $ one fin a unit
Npt1 pt1 ib vdd vdd pmos_lvt nfin=2 l=20n $ 2 units
Nps1 sp1 ib pt1 vdd pmos_lvt nfin=2 l=20n $ stacked on the unit
Npw1 vrefp rb1 sp1 vdd pmos_lvt nfin=2 l=20n $ one fin a unit
Npt2 pt2 ib vdd vdd pmos_lvt nfin=4 l=20n $ 4 units
Nps2 sp2 ib pt2 vdd pmos_lvt nfin=4 l=20n $ stacked on the unit
Npw2 vrefp rb2 sp2 vdd pmos_lvt nfin=4 l=20n $ one fin a unit
Npt3 pt3 ib vdd vdd pmos_lvt nfin=8 l=20n $ 8 units
Nps3 sp3 ib pt3 vdd pmos_lvt nfin=8 l=20n $ stacked on the unit
Npw3 vrefp rb3 sp3 vdd pmos_lvt nfin=8 l=20n $ one fin a unit
Npt4 pt4 ib vdd vdd pmos_lvt nfin=16 l=20n $ 16 units
Nps4 sp4 ib pt4 vdd pmos_lvt nfin=16 l=20n $ stacked on the unit
Npw4 vrefp rb4 sp4 vdd pmos_lvt nfin=16 l=20n $ one fin a unit

* sinks from vrefn
Nnw0 vrefn r0 sn0 vss nmos_lvt nfin=1 l=20n $ one fin a unit
Nns0 sn0 nb nt0 vss nmos_lvt nfin=1 l=20n $ stacked on the unit
Nnt0 nt0 nb vss vss nmos_lvt nfin=1 l=20n $ 0.625 ua unit
Nnw1 vrefn r1 sn1 vss nmos_lvt nfin=2 l=20n $ one fin a unit
Nns1 sn1 nb nt1 vss nmos_lvt nfin=2 l=20n $ stacked on the unit
Nnt1 nt1 nb vss vss nmos_lvt nfin=2 l=20n $ 2 units
Nnw2 vrefn r2 sn2 vss nmos_lvt nfin=4 l=20n $ one fin a unit
Nns2 sn2 nb nt2 vss nmos_lvt nfin=4 l=20n $ stacked on the unit
Nnt2 nt2 nb vss vss nmos_lvt nfin=4 l=20n $ 4 units
Nnw3 vrefn r3 sn3 vss nmos_lvt nfin=8 l=20n $ one fin a unit
Nns3 sn3 nb nt3 vss nmos_lvt nfin=8 l=20n $ stacked on the unit
Nnt3 nt3 nb vss vss nmos_lvt nfin=8 l=20n $ 8 units
Nnw4 vrefn r4 sn4 vss nmos_lvt nfin=16 l=20n $ one fin a unit
Nns4 sn4 nb nt4 vss nmos_lvt nfin=16 l=20n $ stacked on the unit
Nnt4 nt4 nb vss vss nmos_lvt nfin=16 l=20n $ 16 units

* Idle units dump their current into vcm. Their off switches then hold almost
* no voltage and leak nothing into the ladder at code 0 when hot.
Npx0 sp0 rb0 vcm vss nmos_lvt nfin=1 l=20n $ dump, one fin a unit
Npx1 sp1 rb1 vcm vss nmos_lvt nfin=2 l=20n $ dump, one fin a unit
Npx2 sp2 rb2 vcm vss nmos_lvt nfin=4 l=20n $ dump, one fin a unit
Npx3 sp3 rb3 vcm vss nmos_lvt nfin=8 l=20n $ dump, one fin a unit
Npx4 sp4 rb4 vcm vss nmos_lvt nfin=16 l=20n $ dump, one fin a unit
Nnx0 vcm rb0 sn0 vss nmos_lvt nfin=1 l=20n $ dump, one fin a unit
Nnx1 vcm rb1 sn1 vss nmos_lvt nfin=2 l=20n $ dump, one fin a unit
Nnx2 vcm rb2 sn2 vss nmos_lvt nfin=4 l=20n $ dump, one fin a unit
Nnx3 vcm rb3 sn3 vss nmos_lvt nfin=8 l=20n $ dump, one fin a unit
Nnx4 vcm rb4 sn4 vss nmos_lvt nfin=16 l=20n $ dump, one fin a unit

* ladder and decoupling
Rp vrefp vcm {5.8k*rscale} $ 7.5 mv a unit, mirror gain 1.03
Rn vcm vrefn {5.8k*rscale} $ as the top half
Cp vrefp vss {500f*cscale} $ holds the preamps' kickback
Cn vrefn vss {500f*cscale} $ holds the preamps' kickback

Cw1 vcm vss {cwire*cscale}
Cw2 ib vss {cwire*cscale}
Cw3 r0 vss {cwire*cscale}
Cw4 r1 vss {cwire*cscale}
Cw5 r2 vss {cwire*cscale}
Cw6 r3 vss {cwire*cscale}
Cw7 r4 vss {cwire*cscale}
Cw8 vrefp vss {cwire*cscale}
Cw9 vrefn vss {cwire*cscale}
Cw10 pd vss {cwire*cscale}
Cw11 pc vss {cwire*cscale}
Cw12 nb vss {cwire*cscale}
Cw13 nd vss {cwire*cscale}
Cw14 rb0 vss {cwire*cscale}
Cw15 rb1 vss {cwire*cscale}
Cw16 rb2 vss {cwire*cscale}
Cw17 rb3 vss {cwire*cscale}
Cw18 rb4 vss {cwire*cscale}
Cw19 pt0 vss {cwire*cscale}
Cw20 pt1 vss {cwire*cscale}
Cw21 pt2 vss {cwire*cscale}
Cw22 pt3 vss {cwire*cscale}
Cw23 pt4 vss {cwire*cscale}
Cw24 sp0 vss {cwire*cscale}
Cw25 sp1 vss {cwire*cscale}
Cw26 sp2 vss {cwire*cscale}
Cw27 sp3 vss {cwire*cscale}
Cw28 sp4 vss {cwire*cscale}
Cw29 nt0 vss {cwire*cscale}
Cw30 nt1 vss {cwire*cscale}
Cw31 nt2 vss {cwire*cscale}
Cw32 nt3 vss {cwire*cscale}
Cw33 nt4 vss {cwire*cscale}
Cw34 sn0 vss {cwire*cscale}
Cw35 sn1 vss {cwire*cscale}
Cw36 sn2 vss {cwire*cscale}
Cw37 sn3 vss {cwire*cscale}
Cw38 sn4 vss {cwire*cscale}
.ends refladder
