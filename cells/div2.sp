.subckt div2 ck rst q qb vdd vss mis=0
* local clock phase
Nmn_ckb ckb ck vss vss nmos_lvt l=21e-9 nfin=2 asej={jas(2,1)} adej={jad(2,1)} psej={jps(2,1)} pdej={jpd(2,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(2)} $ drives four pass gates
Nmp_ckb ckb ck vdd vdd pmos_lvt l=21e-9 nfin=2 asej={jas(2,1)} adej={jad(2,1)} psej={jps(2,1)} pdej={jpd(2,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(2)} $ drives four pass gates

* master latch
* The master output is a nor gate on rst as well as the slave output, so that rst leaves the
* master holding a zero. Releasing rst in either clock phase then gives the first rising q on
* the first rising ck edge after release, with no glitch.
Nmn_tgm xm ckb qint vss nmos_lvt l=21e-9 nfin=1 asej={jas(1,1)} adej={jad(1,1)} psej={jps(1,1)} pdej={jpd(1,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(1)} $ open while ck is low
Nmp_tgm xm ck qint vdd pmos_lvt l=21e-9 nfin=1 asej={jas(1,1)} adej={jad(1,1)} psej={jps(1,1)} pdej={jpd(1,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(1)} $ open while ck is low
Nmp_nm1 ym_stack rst vdd vdd pmos_lvt l=21e-9 nfin=2 asej={jas(2,1)} adej={jad(2,1)} psej={jps(2,1)} pdej={jpd(2,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(2)} $ two-high stack
Nmp_nm2 ym xm ym_stack vdd pmos_lvt l=21e-9 nfin=2 asej={jas(2,1)} adej={jad(2,1)} psej={jps(2,1)} pdej={jpd(2,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(2)} $ two-high stack
Nmn_nm1 ym xm vss vss nmos_lvt l=21e-9 nfin=1 asej={jas(1,1)} adej={jad(1,1)} psej={jps(1,1)} pdej={jpd(1,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(1)} $ minimum
Nmn_nm2 ym rst vss vss nmos_lvt l=21e-9 nfin=1 asej={jas(1,1)} adej={jad(1,1)} psej={jps(1,1)} pdej={jpd(1,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(1)} $ minimum
Nmn_fim zm ym vss vss nmos_lvt l=21e-9 nfin=1 asej={jas(1,1)} adej={jad(1,1)} psej={jps(1,1)} pdej={jpd(1,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(1)} $ keeper and slave drive
Nmp_fim zm ym vdd vdd pmos_lvt l=21e-9 nfin=1 asej={jas(1,1)} adej={jad(1,1)} psej={jps(1,1)} pdej={jpd(1,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(1)} $ keeper and slave drive
Nmn_ftm zm ck xm vss nmos_lvt l=21e-9 nfin=1 asej={jas(1,1)} adej={jad(1,1)} psej={jps(1,1)} pdej={jpd(1,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(1)} $ closes the loop while ck is high
Nmp_ftm zm ckb xm vdd pmos_lvt l=21e-9 nfin=1 asej={jas(1,1)} adej={jad(1,1)} psej={jps(1,1)} pdej={jpd(1,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(1)} $ closes the loop while ck is high

* slave latch
Nmn_tgs xs ck zm vss nmos_lvt l=21e-9 nfin=1 asej={jas(1,1)} adej={jad(1,1)} psej={jps(1,1)} pdej={jpd(1,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(1)} $ open while ck is high
Nmp_tgs xs ckb zm vdd pmos_lvt l=21e-9 nfin=1 asej={jas(1,1)} adej={jad(1,1)} psej={jps(1,1)} pdej={jpd(1,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(1)} $ open while ck is high
Nmp_ns1 qint_stack rst vdd vdd pmos_lvt l=21e-9 nfin=2 asej={jas(2,1)} adej={jad(2,1)} psej={jps(2,1)} pdej={jpd(2,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(2)} $ two-high stack
Nmp_ns2 qint xs qint_stack vdd pmos_lvt l=21e-9 nfin=2 asej={jas(2,1)} adej={jad(2,1)} psej={jps(2,1)} pdej={jpd(2,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(2)} $ two-high stack
Nmn_ns1 qint xs vss vss nmos_lvt l=21e-9 nfin=1 asej={jas(1,1)} adej={jad(1,1)} psej={jps(1,1)} pdej={jpd(1,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(1)} $ minimum
Nmn_ns2 qint rst vss vss nmos_lvt l=21e-9 nfin=1 asej={jas(1,1)} adej={jad(1,1)} psej={jps(1,1)} pdej={jpd(1,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(1)} $ minimum
Nmn_fis zs qint vss vss nmos_lvt l=21e-9 nfin=1 asej={jas(1,1)} adej={jad(1,1)} psej={jps(1,1)} pdej={jpd(1,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(1)} $ keeper
Nmp_fis zs qint vdd vdd pmos_lvt l=21e-9 nfin=1 asej={jas(1,1)} adej={jad(1,1)} psej={jps(1,1)} pdej={jpd(1,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(1)} $ keeper
Nmn_fts zs ckb xs vss nmos_lvt l=21e-9 nfin=1 asej={jas(1,1)} adej={jad(1,1)} psej={jps(1,1)} pdej={jpd(1,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(1)} $ closes the loop while ck is low
Nmp_fts zs ck xs vdd pmos_lvt l=21e-9 nfin=1 asej={jas(1,1)} adej={jad(1,1)} psej={jps(1,1)} pdej={jpd(1,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(1)} $ closes the loop while ck is low

* output drivers
Nmn_q q xs vss vss nmos_lvt l=21e-9 nfin=4 asej={jas(4,1)} adej={jad(4,1)} psej={jps(4,1)} pdej={jpd(4,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(4)} $ two demux stages and a divider
Nmp_q q xs vdd vdd pmos_lvt l=21e-9 nfin=4 asej={jas(4,1)} adej={jad(4,1)} psej={jps(4,1)} pdej={jpd(4,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(4)} $ two demux stages and a divider
Nmn_qb qb qint vss vss nmos_lvt l=21e-9 nfin=4 asej={jas(4,1)} adej={jad(4,1)} psej={jps(4,1)} pdej={jpd(4,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(4)} $ same load as q
Nmp_qb qb qint vdd vdd pmos_lvt l=21e-9 nfin=4 asej={jas(4,1)} adej={jad(4,1)} psej={jps(4,1)} pdej={jpd(4,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(4)} $ same load as q

Cw_ckb ckb vss {cwire*cscale}
Cw_xm xm vss {cwire*cscale}
Cw_ym ym vss {cwire*cscale}
Cw_ym_stack ym_stack vss {cwire*cscale}
Cw_zm zm vss {cwire*cscale}
Cw_xs xs vss {cwire*cscale}
Cw_qint qint vss {cwire*cscale}
Cw_qint_stack qint_stack vss {cwire*cscale}
Cw_zs zs vss {cwire*cscale}
.ends div2
