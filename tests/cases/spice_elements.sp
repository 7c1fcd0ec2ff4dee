.subckt stage a y vdd vss
Nn y a vss vss nmos_lvt l=21e-9 nfin=1
Np y a vdd vdd pmos_lvt l=21e-9 nfin=2
Rload y vss {10k*rscale}
Cw_y y vss {cwire*cscale}
.ends stage
.subckt pair a y vdd vss mis=0
Xone a mid vdd vss stage
Xtwo mid y vdd vss stage
Cdec vdd vss {100f*cscale} $ Cw_fake {cwire}
Cmid_wire mid vss {2*cwire*cscale}
.ends pair
