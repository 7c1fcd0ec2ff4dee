.subckt demux2 d ck ckb q0 q1 vdd vss mis=0
* The storage nodes are dynamic and hold for at most 500 ps at 1 GHz. The early path
* has three latches, so it ends in an extra inverter to keep q0 true.

* late master
Nmn_l1_pass d ckb l1_s vss nmos_lvt l=21e-9 nfin=1 asej={jas(1,1)} adej={jad(1,1)} psej={jps(1,1)} pdej={jpd(1,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(1)} $ minimum, 2 GHz at most
Nmp_l1_pass d ck l1_s vdd pmos_lvt l=21e-9 nfin=1 asej={jas(1,1)} adej={jad(1,1)} psej={jps(1,1)} pdej={jpd(1,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(1)} $ minimum, 2 GHz at most
Nmn_l1_inv l1_b l1_s vss vss nmos_lvt l=21e-9 nfin=1 asej={jas(1,1)} adej={jad(1,1)} psej={jps(1,1)} pdej={jpd(1,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(1)} $ minimum
Nmp_l1_inv l1_b l1_s vdd vdd pmos_lvt l=21e-9 nfin=1 asej={jas(1,1)} adej={jad(1,1)} psej={jps(1,1)} pdej={jpd(1,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(1)} $ minimum

* late slave
Nmn_l2_pass l1_b ck l2_s vss nmos_lvt l=21e-9 nfin=1 asej={jas(1,1)} adej={jad(1,1)} psej={jps(1,1)} pdej={jpd(1,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(1)} $ minimum, 2 GHz at most
Nmp_l2_pass l1_b ckb l2_s vdd pmos_lvt l=21e-9 nfin=1 asej={jas(1,1)} adej={jad(1,1)} psej={jps(1,1)} pdej={jpd(1,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(1)} $ minimum, 2 GHz at most
Nmn_l2_inv q1 l2_s vss vss nmos_lvt l=21e-9 nfin=1 asej={jas(1,1)} adej={jad(1,1)} psej={jps(1,1)} pdej={jpd(1,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(1)} $ drives the next stage or the core
Nmp_l2_inv q1 l2_s vdd vdd pmos_lvt l=21e-9 nfin=1 asej={jas(1,1)} adej={jad(1,1)} psej={jps(1,1)} pdej={jpd(1,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(1)} $ drives the next stage or the core

* early master
Nmn_e1_pass d ck e1_s vss nmos_lvt l=21e-9 nfin=1 asej={jas(1,1)} adej={jad(1,1)} psej={jps(1,1)} pdej={jpd(1,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(1)} $ minimum, 2 GHz at most
Nmp_e1_pass d ckb e1_s vdd pmos_lvt l=21e-9 nfin=1 asej={jas(1,1)} adej={jad(1,1)} psej={jps(1,1)} pdej={jpd(1,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(1)} $ minimum, 2 GHz at most
Nmn_e1_inv e1_b e1_s vss vss nmos_lvt l=21e-9 nfin=1 asej={jas(1,1)} adej={jad(1,1)} psej={jps(1,1)} pdej={jpd(1,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(1)} $ minimum
Nmp_e1_inv e1_b e1_s vdd vdd pmos_lvt l=21e-9 nfin=1 asej={jas(1,1)} adej={jad(1,1)} psej={jps(1,1)} pdej={jpd(1,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(1)} $ minimum

* early slave
Nmn_e2_pass e1_b ckb e2_s vss nmos_lvt l=21e-9 nfin=1 asej={jas(1,1)} adej={jad(1,1)} psej={jps(1,1)} pdej={jpd(1,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(1)} $ minimum, 2 GHz at most
Nmp_e2_pass e1_b ck e2_s vdd pmos_lvt l=21e-9 nfin=1 asej={jas(1,1)} adej={jad(1,1)} psej={jps(1,1)} pdej={jpd(1,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(1)} $ minimum, 2 GHz at most
Nmn_e2_inv e2_b e2_s vss vss nmos_lvt l=21e-9 nfin=1 asej={jas(1,1)} adej={jad(1,1)} psej={jps(1,1)} pdej={jpd(1,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(1)} $ minimum
Nmp_e2_inv e2_b e2_s vdd vdd pmos_lvt l=21e-9 nfin=1 asej={jas(1,1)} adej={jad(1,1)} psej={jps(1,1)} pdej={jpd(1,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(1)} $ minimum

* early retime
* q0 takes d at the falling edge of ck and q1 at the next rising edge, and both change just
* after that rising edge.
Nmn_e3_pass e2_b ck e3_s vss nmos_lvt l=21e-9 nfin=1 asej={jas(1,1)} adej={jad(1,1)} psej={jps(1,1)} pdej={jpd(1,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(1)} $ minimum, 2 GHz at most
Nmp_e3_pass e2_b ckb e3_s vdd pmos_lvt l=21e-9 nfin=1 asej={jas(1,1)} adej={jad(1,1)} psej={jps(1,1)} pdej={jpd(1,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(1)} $ minimum, 2 GHz at most
Nmn_e3_inv e3_b e3_s vss vss nmos_lvt l=21e-9 nfin=1 asej={jas(1,1)} adej={jad(1,1)} psej={jps(1,1)} pdej={jpd(1,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(1)} $ minimum
Nmp_e3_inv e3_b e3_s vdd vdd pmos_lvt l=21e-9 nfin=1 asej={jas(1,1)} adej={jad(1,1)} psej={jps(1,1)} pdej={jpd(1,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(1)} $ minimum
Nmn_e3_out q0 e3_b vss vss nmos_lvt l=21e-9 nfin=1 asej={jas(1,1)} adej={jad(1,1)} psej={jps(1,1)} pdej={jpd(1,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(1)} $ restores the polarity, drives like q1
Nmp_e3_out q0 e3_b vdd vdd pmos_lvt l=21e-9 nfin=1 asej={jas(1,1)} adej={jad(1,1)} psej={jps(1,1)} pdej={jpd(1,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(1)} $ restores the polarity, drives like q1

Cw_l1_s l1_s vss {cwire*cscale}
Cw_l1_b l1_b vss {cwire*cscale}
Cw_l2_s l2_s vss {cwire*cscale}
Cw_e1_s e1_s vss {cwire*cscale}
Cw_e1_b e1_b vss {cwire*cscale}
Cw_e2_s e2_s vss {cwire*cscale}
Cw_e2_b e2_b vss {cwire*cscale}
Cw_e3_s e3_s vss {cwire*cscale}
Cw_e3_b e3_b vss {cwire*cscale}
.ends demux2
