rc step and a resistive supply load
Vin in 0 pulse(0 0.7 100p 1p 1p 1n 2n)
R1 in out 1k
C1 out 0 100f
Vdd vdd 0 dc 0.7
R2 vdd 0 2k
.tran 1p 600p 0 1p
.end
