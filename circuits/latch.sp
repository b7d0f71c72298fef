* latch
.subckt latch vdd vss inp inn ck q qb

* evaluation runs while ck is high, so the pmos tail takes the inverted clock
Nckp ckn ck vdd vdd pmos_lvt nfin=3 l=20n $ drives tail and resets
Nckn ckn ck vss vss nmos_lvt nfin=2 l=20n $ drives tail and resets

* strongarm, pmos input for a low common mode
Ntail tail ckn vdd vdd pmos_lvt nfin=4 l=20n $ 2 mV within half cycle
Ninp dinp inp tail vdd pmos_lvt nfin=4 l=20n $ low kickback, fast regen
Ninn dinn inn tail vdd pmos_lvt nfin=4 l=20n $ low kickback, fast regen
Nxp outm outp dinp vdd pmos_lvt nfin=2 l=20n $ regenerative pair
Nxn outp outm dinn vdd pmos_lvt nfin=2 l=20n $ regenerative pair
Nyp outm outp vss vss nmos_lvt nfin=2 l=20n $ regenerative pair
Nyn outp outm vss vss nmos_lvt nfin=2 l=20n $ regenerative pair

* reset low while ck is low
Nrm outm ckn vss vss nmos_lvt nfin=1 l=20n $ reset only
Nrp outp ckn vss vss nmos_lvt nfin=1 l=20n $ reset only
Nrdp dinp ckn vss vss nmos_lvt nfin=1 l=20n $ reset only
Nrdn dinn ckn vss vss nmos_lvt nfin=1 l=20n $ reset only

* buffers, high during reset
Nbmp setb outp vdd vdd pmos_lvt nfin=1 l=20n $ light load on strongarm
Nbmn setb outp vss vss nmos_lvt nfin=1 l=20n $ light load on strongarm
Nbpp resetb outm vdd vdd pmos_lvt nfin=1 l=20n $ light load on strongarm
Nbpn resetb outm vss vss nmos_lvt nfin=1 l=20n $ light load on strongarm

* nand sr latch holds the decision through reset
Nqpa q setb vdd vdd pmos_lvt nfin=2 l=20n $ drives next stage
Nqpb q qb vdd vdd pmos_lvt nfin=2 l=20n $ drives next stage
Nqna q setb qmid vss nmos_lvt nfin=2 l=20n $ drives next stage
Nqnb qmid qb vss vss nmos_lvt nfin=2 l=20n $ drives next stage
Nbpa qb resetb vdd vdd pmos_lvt nfin=2 l=20n $ drives next stage
Nbpb qb q vdd vdd pmos_lvt nfin=2 l=20n $ drives next stage
Nbna qb resetb qbmid vss nmos_lvt nfin=2 l=20n $ drives next stage
Nbnb qbmid q vss vss nmos_lvt nfin=2 l=20n $ drives next stage

Cw1 inp vss {cwire*cscale}
Cw2 inn vss {cwire*cscale}
Cw3 ck vss {cwire*cscale}
Cw4 q vss {cwire*cscale}
Cw5 qb vss {cwire*cscale}
Cw6 ckn vss {cwire*cscale}
Cw7 tail vss {cwire*cscale}
Cw8 dinp vss {cwire*cscale}
Cw9 dinn vss {cwire*cscale}
Cw10 outp vss {cwire*cscale}
Cw11 outm vss {cwire*cscale}
Cw12 setb vss {cwire*cscale}
Cw13 resetb vss {cwire*cscale}
Cw14 qmid vss {cwire*cscale}
Cw15 qbmid vss {cwire*cscale}
.ends latch
