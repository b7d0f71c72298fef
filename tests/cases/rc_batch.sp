rc step in batch mode
V1 in 0 PULSE(0 0.7 100p 20p 20p 300p 800p)
R1 in out 1k
C1 out 0 50f
.tran 20p 600p
.meas tran vpeak max v(out)
.end
