wrdata into a folder that does not exist
V1 in 0 PULSE(0 0.7 100p 20p 20p 300p 800p)
R1 in out 1k
C1 out 0 50f
.control
set wr_singlescale
set wr_vecnames
tran 20p 600p
wrdata absent/wave.txt v(in) v(out)
.endc
.end
