* clock buffer
.subckt clkbuf vdd vss inp inn ck ckb
Cip inp xp {40f*cscale}
Cin inn xn {40f*cscale}
Rfp xp yp {40k*rscale}
Rfn xn yn {40k*rscale}
Nn1p yp xp vss vss nmos_lvt nfin=3 l=20n
Np1p yp xp vdd vdd pmos_lvt nfin=3 l=20n
Nn1n yn xn vss vss nmos_lvt nfin=3 l=20n
Np1n yn xn vdd vdd pmos_lvt nfin=3 l=20n
Nn2p zp yp vss vss nmos_lvt nfin=4 l=20n
Np2p zp yp vdd vdd pmos_lvt nfin=4 l=20n
Nn2n zn yn vss vss nmos_lvt nfin=4 l=20n
Np2n zn yn vdd vdd pmos_lvt nfin=4 l=20n
Nnxp zn zp vss vss nmos_lvt nfin=1 l=20n
Npxp zn zp vdd vdd pmos_lvt nfin=1 l=20n
Nnxn zp zn vss vss nmos_lvt nfin=1 l=20n
Npxn zp zn vdd vdd pmos_lvt nfin=1 l=20n
Nn3p ckb zp vss vss nmos_lvt nfin=8 l=20n
Np3p ckb zp vdd vdd pmos_lvt nfin=8 l=20n
Nn3n ck zn vss vss nmos_lvt nfin=8 l=20n
Np3n ck zn vdd vdd pmos_lvt nfin=8 l=20n
Cw1 inp vss {cwire*cscale}
Cw2 inn vss {cwire*cscale}
Cw3 xp vss {cwire*cscale}
Cw4 xn vss {cwire*cscale}
Cw5 yp vss {cwire*cscale}
Cw6 yn vss {cwire*cscale}
Cw7 zp vss {cwire*cscale}
Cw8 zn vss {cwire*cscale}
Cw9 ck vss {cwire*cscale}
Cw10 ckb vss {cwire*cscale}
.ends clkbuf
