* transmit die
.subckt tx vdd vss ckI ckIb ckQ ckQb iref rstb en dA0 dA1 dA2 dA3 dB0 dB1 dB2 dB3 datp datn clkp clkn ck2 ck2b
Xbias vdd vss iref ibdat ibclk ibx2 ibx3 ibx4 ibx5 ibx6 ibx7 bias

* data clocks, delayed like the receiver's clkbuf and its trim at its rest code
Xrep vdd vss ckI ckIb ck4r ck4rb clkrep
Xtrim vdd vss ck4r ck4rb ck4 ck4b vss vss vss vss vss vdd clktrim
Xdiv vdd vss ck4 ck4b rstb ck2 ck2b clkdiv2

* data lane
Xsera vdd vss dA0 dA1 dA2 dA3 ck4 ck4b ck2 ck2b a ab serialiser
Xserb vdd vss dB0 dB1 dB2 dB3 ck4 ck4b ck2 ck2b b bb serialiser
Xdrv vdd vss a ab b bb en datp datn ibdat driver

* forwarded clock: the same cells on ckQ, outer level, never idle
Xserc vdd vss vdd vss vdd vss ckQ ckQb ck2 ck2b c cb serialiser
Xdrvc vdd vss c cb clkp clkn ibclk clockdriver

Xpad1 datp vss pad
Xpad2 datn vss pad
Xpad3 clkp vss pad
Xpad4 clkn vss pad
.ends tx
