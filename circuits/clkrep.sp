* clock buffer replica
.subckt clkrep vdd vss inp inn ck ckb
* The rail-to-rail clock is divided down to the clock preamp's output level
* (0.23 V common mode, +-125 mV a side) so that the input pair and the slicers
* see the same waveform as in clkbuf and add the same delay.
R1p inp dp {16.8k*rscale} $ 6k thevenin, 0.36 of the swing
R2p dp vss {12.1k*rscale} $ sets 0.23 v common mode
R3p vdd dp {40.8k*rscale} $ sets 0.23 v common mode
Csp dp vss {0.75f*cscale} $ trims the edge to the preamp's
R1n inn dn {16.8k*rscale} $ 6k thevenin, 0.36 of the swing
R2n dn vss {12.1k*rscale} $ sets 0.23 v common mode
R3n vdd dn {40.8k*rscale} $ sets 0.23 v common mode
Csn dn vss {0.75f*cscale} $ trims the edge to the preamp's

* input pair
Rtail vdd tail {3.3k*rscale} $ about 37 ua, no bias port
Npa an dp tail vdd pmos_lvt nfin=4 l=20n $ as in clkbuf
Npb ap dn tail vdd pmos_lvt nfin=4 l=20n $ as in clkbuf
Rla an vss {3k*rscale} $ gain 0.5, isolates the slicer
Rlb ap vss {3k*rscale} $ gain 0.5, isolates the slicer

* ac coupled slicers
Ccp ap xp {20f*cscale} $ large against the slicer gate
Ccn an xn {20f*cscale} $ large against the slicer gate
Rfp xp yp {100k*rscale} $ corner far below 4 ghz
Rfn xn yn {100k*rscale} $ corner far below 4 ghz
Nn1p yp xp vss vss nmos_lvt nfin=3 l=20n $ gain about 10 at trip
Np1p yp xp vdd vdd pmos_lvt nfin=3 l=20n $ gain about 10 at trip
Nn1n yn xn vss vss nmos_lvt nfin=3 l=20n $ gain about 10 at trip
Np1n yn xn vdd vdd pmos_lvt nfin=3 l=20n $ gain about 10 at trip

* rail to rail, then held complementary
Nn2p zp yp vss vss nmos_lvt nfin=6 l=20n $ fanout 2 from slicer
Np2p zp yp vdd vdd pmos_lvt nfin=7 l=20n $ evens rise and fall
Nn2n zn yn vss vss nmos_lvt nfin=6 l=20n $ fanout 2 from slicer
Np2n zn yn vdd vdd pmos_lvt nfin=7 l=20n $ evens rise and fall
Nnxp zn zp vss vss nmos_lvt nfin=1 l=20n $ weak, aligns edges only
Npxp zn zp vdd vdd pmos_lvt nfin=1 l=20n $ weak, aligns edges only
Nnxn zp zn vss vss nmos_lvt nfin=1 l=20n $ weak, aligns edges only
Npxn zp zn vdd vdd pmos_lvt nfin=1 l=20n $ weak, aligns edges only

* clock drivers
Nn3p ckb zp vss vss nmos_lvt nfin=10 l=20n $ evens rise and fall
Np3p ckb zp vdd vdd pmos_lvt nfin=8 l=20n $ 6 ps edge into the loads
Nn3n ck zn vss vss nmos_lvt nfin=10 l=20n $ evens rise and fall
Np3n ck zn vdd vdd pmos_lvt nfin=8 l=20n $ 6 ps edge into the loads

Cw1 inp vss {cwire*cscale}
Cw2 inn vss {cwire*cscale}
Cw3 ck vss {cwire*cscale}
Cw4 ckb vss {cwire*cscale}
Cw5 tail vss {cwire*cscale}
Cw6 ap vss {cwire*cscale}
Cw7 an vss {cwire*cscale}
Cw8 xp vss {cwire*cscale}
Cw9 xn vss {cwire*cscale}
Cw10 yp vss {cwire*cscale}
Cw11 yn vss {cwire*cscale}
Cw12 zp vss {cwire*cscale}
Cw13 zn vss {cwire*cscale}
Cw14 dp vss {cwire*cscale}
Cw15 dn vss {cwire*cscale}
.ends clkrep
