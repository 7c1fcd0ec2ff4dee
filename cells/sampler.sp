.subckt sampler d ck ckb qe qo vdd vss mis=0
* The storage nodes are dynamic. No node holds for more than half a strobe period
* while the strobe runs, and nothing downstream reads them while it is idle.

* even master
Nmn_even1_pass d ckb even1_s vss nmos_slvt l=21e-9 nfin=2 asej={jas(2,1)} adej={jad(2,1)} psej={jps(2,1)} pdej={jpd(2,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(2)} $ aperture under 15 ps at ss
Nmp_even1_pass d ck even1_s vdd pmos_slvt l=21e-9 nfin=2 asej={jas(2,1)} adej={jad(2,1)} psej={jps(2,1)} pdej={jpd(2,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(2)} $ aperture under 15 ps at ss
Nmn_even1_inv even1_b even1_s vss vss nmos_slvt l=21e-9 nfin=2 asej={jas(2,1)} adej={jad(2,1)} psej={jps(2,1)} pdej={jpd(2,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(2)} $ light storage node
Nmp_even1_inv even1_b even1_s vdd vdd pmos_slvt l=21e-9 nfin=2 asej={jas(2,1)} adej={jad(2,1)} psej={jps(2,1)} pdej={jpd(2,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(2)} $ light storage node

* even slave
Nmn_even2_pass even1_b ck even2_s vss nmos_slvt l=21e-9 nfin=2 asej={jas(2,1)} adej={jad(2,1)} psej={jps(2,1)} pdej={jpd(2,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(2)} $ same as master
Nmp_even2_pass even1_b ckb even2_s vdd pmos_slvt l=21e-9 nfin=2 asej={jas(2,1)} adej={jad(2,1)} psej={jps(2,1)} pdej={jpd(2,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(2)} $ same as master
Nmn_even2_inv qe even2_s vss vss nmos_slvt l=21e-9 nfin=2 asej={jas(2,1)} adej={jad(2,1)} psej={jps(2,1)} pdej={jpd(2,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(2)} $ drives the first demux stage
Nmp_even2_inv qe even2_s vdd vdd pmos_slvt l=21e-9 nfin=2 asej={jas(2,1)} adej={jad(2,1)} psej={jps(2,1)} pdej={jpd(2,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(2)} $ drives the first demux stage

* odd master
Nmn_odd1_pass d ck odd1_s vss nmos_slvt l=21e-9 nfin=2 asej={jas(2,1)} adej={jad(2,1)} psej={jps(2,1)} pdej={jpd(2,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(2)} $ aperture under 15 ps at ss
Nmp_odd1_pass d ckb odd1_s vdd pmos_slvt l=21e-9 nfin=2 asej={jas(2,1)} adej={jad(2,1)} psej={jps(2,1)} pdej={jpd(2,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(2)} $ aperture under 15 ps at ss
Nmn_odd1_inv odd1_b odd1_s vss vss nmos_slvt l=21e-9 nfin=2 asej={jas(2,1)} adej={jad(2,1)} psej={jps(2,1)} pdej={jpd(2,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(2)} $ light storage node
Nmp_odd1_inv odd1_b odd1_s vdd vdd pmos_slvt l=21e-9 nfin=2 asej={jas(2,1)} adej={jad(2,1)} psej={jps(2,1)} pdej={jpd(2,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(2)} $ light storage node

* odd slave
Nmn_odd2_pass odd1_b ckb odd2_s vss nmos_slvt l=21e-9 nfin=2 asej={jas(2,1)} adej={jad(2,1)} psej={jps(2,1)} pdej={jpd(2,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(2)} $ same as master
Nmp_odd2_pass odd1_b ck odd2_s vdd pmos_slvt l=21e-9 nfin=2 asej={jas(2,1)} adej={jad(2,1)} psej={jps(2,1)} pdej={jpd(2,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(2)} $ same as master
Nmn_odd2_inv odd2_b odd2_s vss vss nmos_slvt l=21e-9 nfin=2 asej={jas(2,1)} adej={jad(2,1)} psej={jps(2,1)} pdej={jpd(2,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(2)} $ same as master
Nmp_odd2_inv odd2_b odd2_s vdd vdd pmos_slvt l=21e-9 nfin=2 asej={jas(2,1)} adej={jad(2,1)} psej={jps(2,1)} pdej={jpd(2,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(2)} $ same as master

* odd retime
* The odd bit passes a third latch, open while ck is high, so qo changes on the rising edge
* together with qe and the 2 GHz stage can take both on the same clock phase.
Nmn_odd3_pass odd2_b ck odd3_s vss nmos_slvt l=21e-9 nfin=2 asej={jas(2,1)} adej={jad(2,1)} psej={jps(2,1)} pdej={jpd(2,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(2)} $ same as master
Nmp_odd3_pass odd2_b ckb odd3_s vdd pmos_slvt l=21e-9 nfin=2 asej={jas(2,1)} adej={jad(2,1)} psej={jps(2,1)} pdej={jpd(2,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(2)} $ same as master
Nmn_odd3_inv odd3_b odd3_s vss vss nmos_slvt l=21e-9 nfin=2 asej={jas(2,1)} adej={jad(2,1)} psej={jps(2,1)} pdej={jpd(2,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(2)} $ same as master
Nmp_odd3_inv odd3_b odd3_s vdd vdd pmos_slvt l=21e-9 nfin=2 asej={jas(2,1)} adej={jad(2,1)} psej={jps(2,1)} pdej={jpd(2,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(2)} $ same as master
Nmn_odd3_out qo odd3_b vss vss nmos_slvt l=21e-9 nfin=2 asej={jas(2,1)} adej={jad(2,1)} psej={jps(2,1)} pdej={jpd(2,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(2)} $ matches the qe output
Nmp_odd3_out qo odd3_b vdd vdd pmos_slvt l=21e-9 nfin=2 asej={jas(2,1)} adej={jad(2,1)} psej={jps(2,1)} pdej={jpd(2,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(2)} $ matches the qe output

Cw_even1_s even1_s vss {cwire*cscale}
Cw_even1_b even1_b vss {cwire*cscale}
Cw_even2_s even2_s vss {cwire*cscale}
Cw_odd1_s odd1_s vss {cwire*cscale}
Cw_odd1_b odd1_b vss {cwire*cscale}
Cw_odd2_s odd2_s vss {cwire*cscale}
Cw_odd2_b odd2_b vss {cwire*cscale}
Cw_odd3_s odd3_s vss {cwire*cscale}
Cw_odd3_b odd3_b vss {cwire*cscale}
.ends sampler
