.subckt spinebuf in out vdd vss mis=0
* input stage
Nmn_a a in vss vss nmos_slvt l=21e-9 nfin=8 asej={jas(8,1)} adej={jad(8,1)} psej={jps(8,1)} pdej={jpd(8,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(8)} $ fanout of four into the output stage
Nmp_a a in vdd vdd pmos_slvt l=21e-9 nfin=8 asej={jas(8,1)} adej={jad(8,1)} psej={jps(8,1)} pdej={jpd(8,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(8)} $ equal fins keep rise and fall matched

* output stage
Nmn_b out a vss vss nmos_slvt l=21e-9 nfin=32 asej={jas(32,4)} adej={jad(32,4)} psej={jps(32,4)} pdej={jpd(32,4)} delvtrand={mis*agauss(0,0.015,1)/sqrt(32)} $ half the M6 spine, far tap edge about 22 ps at ss
Nmp_b out a vdd vdd pmos_slvt l=21e-9 nfin=32 asej={jas(32,4)} adej={jad(32,4)} psej={jps(32,4)} pdej={jpd(32,4)} delvtrand={mis*agauss(0,0.015,1)/sqrt(32)} $ half the M6 spine, far tap edge about 22 ps at ss

Cw_a a vss {cwire*cscale}
.ends spinebuf
