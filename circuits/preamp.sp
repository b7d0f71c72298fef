* preamp
.subckt preamp_inv vdd vss a y
Np y a vdd vdd pmos_lvt nfin=1 l=20n $ static trim logic
Nn y a vss vss nmos_lvt nfin=1 l=20n $ static trim logic
Cw1 a vss {cwire*cscale}
Cw2 y vss {cwire*cscale}
.ends preamp_inv

.subckt preamp_nand2 vdd vss a b y
Npa y a vdd vdd pmos_lvt nfin=1 l=20n $ static trim logic
Npb y b vdd vdd pmos_lvt nfin=1 l=20n $ static trim logic
Nna y a mid vss nmos_lvt nfin=1 l=20n $ static trim logic
Nnb mid b vss vss nmos_lvt nfin=1 l=20n $ static trim logic
Cw1 a vss {cwire*cscale}
Cw2 b vss {cwire*cscale}
Cw3 y vss {cwire*cscale}
Cw4 mid vss {cwire*cscale}
.ends preamp_nand2

.subckt preamp_nor2 vdd vss a b y
Npa mid a vdd vdd pmos_lvt nfin=1 l=20n $ static trim logic
Npb y b mid vdd pmos_lvt nfin=1 l=20n $ static trim logic
Nna y a vss vss nmos_lvt nfin=1 l=20n $ static trim logic
Nnb y b vss vss nmos_lvt nfin=1 l=20n $ static trim logic
Cw1 a vss {cwire*cscale}
Cw2 b vss {cwire*cscale}
Cw3 y vss {cwire*cscale}
Cw4 mid vss {cwire*cscale}
.ends preamp_nor2

* Output common mode is 0.25 V at typical (0.21 V fast, 0.28 V slow), set by
* the load nmos and lowered by the shift current through the load resistors.
* The differential output is linear to about +-150 mV (incremental gain down
* to 0.8 at +-148 mV at slow, +-175 mV at typical).
.subckt preamp vdd vss inp inn refp refn cal vcm outp outn ib t0 t1 t2 t3 t4 t5 t6

* bias
Nib ib ib vdd vdd pmos_lvt nfin=16 l=20n $ 20 uA diode, low vsg

* input switches
Xcal vdd vss cal calb preamp_inv
Nswp inp calb gatep vss nmos_lvt nfin=4 l=20n $ low ron into pair gate
Nswn inn calb gaten vss nmos_lvt nfin=4 l=20n $ low ron into pair gate
Ntiep gatep cal vcm vss nmos_lvt nfin=2 l=20n $ only holds a gate
Ntien gaten cal vcm vss nmos_lvt nfin=2 l=20n $ only holds a gate

* signal pair
Ntsa srcsa ib vdd vdd pmos_lvt nfin=14 l=20n $ 16 uA split tail
Ntsb srcsb ib vdd vdd pmos_lvt nfin=14 l=20n $ 16 uA split tail
Rsig srcsa srcsb {22k*rscale}
Nsa outn gatep srcsa vdd pmos_lvt nfin=14 l=20n $ vsg under 0.25 V slow
Nsb outp gaten srcsb vdd pmos_lvt nfin=14 l=20n $ vsg under 0.25 V slow

* reference pair
Ntra srcra ib vdd vdd pmos_lvt nfin=14 l=20n $ 16 uA split tail
Ntrb srcrb ib vdd vdd pmos_lvt nfin=14 l=20n $ 16 uA split tail
Rref srcra srcrb {22k*rscale}
Nra outp refp srcra vdd pmos_lvt nfin=14 l=20n $ matches signal pair
Nrb outn refn srcrb vdd pmos_lvt nfin=14 l=20n $ matches signal pair

* load, common mode sensed between the outputs
Rloadp outp cmsense {75k*rscale}
Rloadn outn cmsense {75k*rscale}
Nloadp outp cmsense vss vss nmos_lvt nfin=6 l=20n $ sets output common mode
Nloadn outn cmsense vss vss nmos_lvt nfin=6 l=20n $ sets output common mode
Nshift cmsense ib vdd vdd pmos_lvt nfin=2 l=20n $ lifts gates over outputs

* trim current, a tail slice pulled from a reference pair source
* The step is Itrim*Rref/2 input-referred, so it follows the resistor rather
* than the pair's gm.
Ntrim dacref ib vdd vdd pmos_lvt nfin=1 l=20n $ one fin of tail
Ndiode dacref dacref vss vss nmos_lvt nfin=13 l=20n $ sets 1.2 mV step

* An idle unit has its source parked at vdd to keep it from leaking into sum,
* because hot switch leakage is comparable to the lsb.

* binary units
Nu0 sum dacref sw0 vss nmos_lvt nfin=1 l=20n $ lsb unit
Nk0 sw0 t0 vss vss nmos_lvt nfin=1 l=20n $ unit switch
Nk0p sw0 t0 vdd vdd pmos_lvt nfin=1 l=20n $ parks the source high
Nu1 sum dacref sw1 vss nmos_lvt nfin=2 l=20n $ two units
Nk1 sw1 t1 vss vss nmos_lvt nfin=2 l=20n $ unit switch
Nk1p sw1 t1 vdd vdd pmos_lvt nfin=1 l=20n $ parks the source high
Nu2 sum dacref sw2 vss nmos_lvt nfin=4 l=20n $ four units
Nk2 sw2 t2 vss vss nmos_lvt nfin=4 l=20n $ unit switch
Nk2p sw2 t2 vdd vdd pmos_lvt nfin=1 l=20n $ parks the source high

* thermometer decode of t5 t4 t3
Xnor43 vdd vss t4 t3 nor43 preamp_nor2
Xinv43 vdd vss nor43 or43 preamp_inv
Xnand43 vdd vss t4 t3 nand43 preamp_nand2
Xinvand vdd vss nand43 and43 preamp_inv
Xg1 vdd vss t5 or43 nu1 preamp_nor2
Xi1 vdd vss nu1 u1 preamp_inv
Xg2 vdd vss t5 t4 nu2 preamp_nor2
Xi2 vdd vss nu2 u2 preamp_inv
Xg3 vdd vss t5 and43 nu3 preamp_nor2
Xi3 vdd vss nu3 u3 preamp_inv
Xg5 vdd vss t5 or43 nu5 preamp_nand2
Xi5 vdd vss nu5 u5 preamp_inv
Xg6 vdd vss t5 t4 nu6 preamp_nand2
Xi6 vdd vss nu6 u6 preamp_inv
Xg7 vdd vss t5 and43 nu7 preamp_nand2
Xi7 vdd vss nu7 u7 preamp_inv

* unary units of eight
Nv1 sum dacref sv1 vss nmos_lvt nfin=8 l=20n $ eight units
Nw1 sv1 u1 vss vss nmos_lvt nfin=8 l=20n $ unit switch
Nw1p sv1 u1 vdd vdd pmos_lvt nfin=1 l=20n $ parks the source high
Nv2 sum dacref sv2 vss nmos_lvt nfin=8 l=20n $ eight units
Nw2 sv2 u2 vss vss nmos_lvt nfin=8 l=20n $ unit switch
Nw2p sv2 u2 vdd vdd pmos_lvt nfin=1 l=20n $ parks the source high
Nv3 sum dacref sv3 vss nmos_lvt nfin=8 l=20n $ eight units
Nw3 sv3 u3 vss vss nmos_lvt nfin=8 l=20n $ unit switch
Nw3p sv3 u3 vdd vdd pmos_lvt nfin=1 l=20n $ parks the source high
Nv4 sum dacref sv4 vss nmos_lvt nfin=8 l=20n $ eight units
Nw4 sv4 t5 vss vss nmos_lvt nfin=8 l=20n $ unit switch
Nw4p sv4 t5 vdd vdd pmos_lvt nfin=1 l=20n $ parks the source high
Nv5 sum dacref sv5 vss nmos_lvt nfin=8 l=20n $ eight units
Nw5 sv5 u5 vss vss nmos_lvt nfin=8 l=20n $ unit switch
Nw5p sv5 u5 vdd vdd pmos_lvt nfin=1 l=20n $ parks the source high
Nv6 sum dacref sv6 vss nmos_lvt nfin=8 l=20n $ eight units
Nw6 sv6 u6 vss vss nmos_lvt nfin=8 l=20n $ unit switch
Nw6p sv6 u6 vdd vdd pmos_lvt nfin=1 l=20n $ parks the source high
Nv7 sum dacref sv7 vss nmos_lvt nfin=8 l=20n $ eight units
Nw7 sv7 u7 vss vss nmos_lvt nfin=8 l=20n $ unit switch
Nw7p sv7 u7 vdd vdd pmos_lvt nfin=1 l=20n $ parks the source high

* sign, t6 high pulls from the refp source and raises the trip point
Xsign vdd vss t6 t6b preamp_inv
Nsgp srcra t6b sum vdd pmos_lvt nfin=2 l=20n $ pmos, sources near 0.55 V
Nsgn srcrb t6 sum vdd pmos_lvt nfin=2 l=20n $ pmos, sources near 0.55 V

Cw1 inp vss {cwire*cscale}
Cw2 inn vss {cwire*cscale}
Cw3 refp vss {cwire*cscale}
Cw4 refn vss {cwire*cscale}
Cw5 cal vss {cwire*cscale}
Cw6 vcm vss {cwire*cscale}
Cw7 outp vss {cwire*cscale}
Cw8 outn vss {cwire*cscale}
Cw9 ib vss {cwire*cscale}
Cw10 t0 vss {cwire*cscale}
Cw11 t1 vss {cwire*cscale}
Cw12 t2 vss {cwire*cscale}
Cw13 t3 vss {cwire*cscale}
Cw14 t4 vss {cwire*cscale}
Cw15 t5 vss {cwire*cscale}
Cw16 t6 vss {cwire*cscale}
Cw17 calb vss {cwire*cscale}
Cw18 gatep vss {cwire*cscale}
Cw19 gaten vss {cwire*cscale}
Cw20 srcsa vss {cwire*cscale}
Cw21 srcsb vss {cwire*cscale}
Cw22 srcra vss {cwire*cscale}
Cw23 srcrb vss {cwire*cscale}
Cw24 cmsense vss {cwire*cscale}
Cw25 dacref vss {cwire*cscale}
Cw26 sum vss {cwire*cscale}
Cw27 sw0 vss {cwire*cscale}
Cw28 sw1 vss {cwire*cscale}
Cw29 sw2 vss {cwire*cscale}
Cw30 nor43 vss {cwire*cscale}
Cw31 or43 vss {cwire*cscale}
Cw32 nand43 vss {cwire*cscale}
Cw33 and43 vss {cwire*cscale}
Cw34 nu1 vss {cwire*cscale}
Cw35 u1 vss {cwire*cscale}
Cw36 nu2 vss {cwire*cscale}
Cw37 u2 vss {cwire*cscale}
Cw38 nu3 vss {cwire*cscale}
Cw39 u3 vss {cwire*cscale}
Cw40 nu5 vss {cwire*cscale}
Cw41 u5 vss {cwire*cscale}
Cw42 nu6 vss {cwire*cscale}
Cw43 u6 vss {cwire*cscale}
Cw44 nu7 vss {cwire*cscale}
Cw45 u7 vss {cwire*cscale}
Cw46 sv1 vss {cwire*cscale}
Cw47 sv2 vss {cwire*cscale}
Cw48 sv3 vss {cwire*cscale}
Cw49 sv4 vss {cwire*cscale}
Cw50 sv5 vss {cwire*cscale}
Cw51 sv6 vss {cwire*cscale}
Cw52 sv7 vss {cwire*cscale}
Cw53 t6b vss {cwire*cscale}
.ends preamp
