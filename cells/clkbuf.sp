.subckt clkbuf in out outb vdd vss mis=0
* true path
Nmn_a1 a1 in vss vss nmos_slvt l=21e-9 nfin=3 asej={jas(3,1)} adej={jad(3,1)} psej={jps(3,1)} pdej={jpd(3,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(3)} $ fanout of about three into the output stage
Nmp_a1 a1 in vdd vdd pmos_slvt l=21e-9 nfin=3 asej={jas(3,1)} adej={jad(3,1)} psej={jps(3,1)} pdej={jpd(3,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(3)} $ equal fins keep rise and fall matched
Nmn_a2 out a1 vss vss nmos_slvt l=21e-9 nfin=8 asej={jas(8,1)} adej={jad(8,1)} psej={jps(8,1)} pdej={jpd(8,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(8)} $ 6 fF load under 20 ps at ss
Nmp_a2 out a1 vdd vdd pmos_slvt l=21e-9 nfin=8 asej={jas(8,1)} adej={jad(8,1)} psej={jps(8,1)} pdej={jpd(8,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(8)} $ 6 fF load under 20 ps at ss

* complement path
* The always-on pass gate stands in for the first inverter of the true path, so both outputs
* see one gate delay after the input. Its width sets the skew (within 0.5 ps at 2 fF).
Nmn_tg in vdd b1 vss nmos_slvt l=21e-9 nfin=2 asej={jas(2,1)} adej={jad(2,1)} psej={jps(2,1)} pdej={jpd(2,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(2)} $ delay match to the true path
Nmp_tg in vss b1 vdd pmos_slvt l=21e-9 nfin=2 asej={jas(2,1)} adej={jad(2,1)} psej={jps(2,1)} pdej={jpd(2,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(2)} $ delay match to the true path
Nmn_b2 outb b1 vss vss nmos_slvt l=21e-9 nfin=8 asej={jas(8,1)} adej={jad(8,1)} psej={jps(8,1)} pdej={jpd(8,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(8)} $ same as the true output
Nmp_b2 outb b1 vdd vdd pmos_slvt l=21e-9 nfin=8 asej={jas(8,1)} adej={jad(8,1)} psej={jps(8,1)} pdej={jpd(8,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(8)} $ same as the true output

* output cross coupling
Nmn_x1 outb out vss vss nmos_slvt l=21e-9 nfin=2 asej={jas(2,1)} adej={jad(2,1)} psej={jps(2,1)} pdej={jpd(2,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(2)} $ pulls the crossings together
Nmp_x1 outb out vdd vdd pmos_slvt l=21e-9 nfin=2 asej={jas(2,1)} adej={jad(2,1)} psej={jps(2,1)} pdej={jpd(2,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(2)} $ pulls the crossings together
Nmn_x2 out outb vss vss nmos_slvt l=21e-9 nfin=2 asej={jas(2,1)} adej={jad(2,1)} psej={jps(2,1)} pdej={jpd(2,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(2)} $ pulls the crossings together
Nmp_x2 out outb vdd vdd pmos_slvt l=21e-9 nfin=2 asej={jas(2,1)} adej={jad(2,1)} psej={jps(2,1)} pdej={jpd(2,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(2)} $ pulls the crossings together

Cw_a1 a1 vss {cwire*cscale}
Cw_b1 b1 vss {cwire*cscale}
.ends clkbuf
