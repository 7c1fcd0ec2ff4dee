.subckt inverter a y vdd vss
Nn y a vss vss nmos_lvt l=21e-9 nfin=1
Np y a vdd vdd pmos_lvt l=21e-9 nfin=2
.ends inverter
.subckt buffer a y vdd vss mis=0
Xfirst a mid vdd vss inverter
Xsecond mid y vdd vss inverter
Nload 0 y 0 0 nmos_lvt
+ l=21e-9 nfin=4
Cw mid vss 1f
.ends buffer
