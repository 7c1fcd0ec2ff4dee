.subckt mux2 d0 d1 ck ckb q vdd vss mis=0
* even input
Na_p a_b d0 vdd vdd pmos_lvt l=21e-9 nfin=4 asej={jas(4,1)} adej={jad(4,1)} psej={jps(4,1)} pdej={jpd(4,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(4)} $ same drive as the latch output
Na_n a_b d0 vss vss nmos_lvt l=21e-9 nfin=3 asej={jas(3,1)} adej={jad(3,1)} psej={jps(3,1)} pdej={jpd(3,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(3)} $ same drive as the latch output

* odd latch
Nl_tn d1 ck l_x vss nmos_lvt l=21e-9 nfin=2 asej={jas(2,1)} adej={jad(2,1)} psej={jps(2,1)} pdej={jpd(2,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(2)} $ overrides the keeper
Nl_tp d1 ckb l_x vdd pmos_lvt l=21e-9 nfin=2 asej={jas(2,1)} adej={jad(2,1)} psej={jps(2,1)} pdej={jpd(2,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(2)} $ overrides the keeper
Nl_p l_b l_x vdd vdd pmos_lvt l=21e-9 nfin=4 asej={jas(4,1)} adej={jad(4,1)} psej={jps(4,1)} pdej={jpd(4,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(4)} $ same drive as the even input
Nl_n l_b l_x vss vss nmos_lvt l=21e-9 nfin=3 asej={jas(3,1)} adej={jad(3,1)} psej={jps(3,1)} pdej={jpd(3,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(3)} $ same drive as the even input
Nl_kp l_x l_b vdd vdd pmos_lvt l=21e-9 nfin=1 asej={jas(1,1)} adej={jad(1,1)} psej={jps(1,1)} pdej={jpd(1,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(1)} $ weak keeper
Nl_kn l_x l_b vss vss nmos_lvt l=21e-9 nfin=1 asej={jas(1,1)} adej={jad(1,1)} psej={jps(1,1)} pdej={jpd(1,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(1)} $ weak keeper

* clock select
Nme_n a_b ck mx vss nmos_lvt l=21e-9 nfin=2 asej={jas(2,1)} adej={jad(2,1)} psej={jps(2,1)} pdej={jpd(2,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(2)} $ 4 GHz select
Nme_p a_b ckb mx vdd pmos_lvt l=21e-9 nfin=2 asej={jas(2,1)} adej={jad(2,1)} psej={jps(2,1)} pdej={jpd(2,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(2)} $ 4 GHz select
Nmo_n l_b ckb mx vss nmos_lvt l=21e-9 nfin=2 asej={jas(2,1)} adej={jad(2,1)} psej={jps(2,1)} pdej={jpd(2,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(2)} $ 4 GHz select
Nmo_p l_b ck mx vdd pmos_lvt l=21e-9 nfin=2 asej={jas(2,1)} adej={jad(2,1)} psej={jps(2,1)} pdej={jpd(2,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(2)} $ 4 GHz select

* output inverter
Nq_p q mx vdd vdd pmos_lvt l=21e-9 nfin=12 asej={jas(12,2)} adej={jad(12,2)} psej={jps(12,2)} pdej={jpd(12,2)} delvtrand={mis*agauss(0,0.015,1)/sqrt(12)} $ 6 fF driver input, rise matched to fall at ss
Nq_n q mx vss vss nmos_lvt l=21e-9 nfin=12 asej={jas(12,2)} adej={jad(12,2)} psej={jps(12,2)} pdej={jpd(12,2)} delvtrand={mis*agauss(0,0.015,1)/sqrt(12)} $ 6 fF driver input, rise matched to fall at ss

Cw_a_b a_b vss {cwire*cscale}
Cw_l_x l_x vss {cwire*cscale}
Cw_l_b l_b vss {cwire*cscale}
Cw_mx mx vss {cwire*cscale}
.ends mux2
