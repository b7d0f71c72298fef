* far-end termination
.subckt termination padp padn vcm vss
Rp padp vcm {50*rscale} $ half of 100 ohm differential
Rn vcm padn {50*rscale}
Ccm vcm vss {2p*cscale} $ holds vcm through a pattern of one polarity
Cw1 padp vss {cwire*cscale}
Cw2 padn vss {cwire*cscale}
Cw3 vcm vss {cwire*cscale}
.ends termination
