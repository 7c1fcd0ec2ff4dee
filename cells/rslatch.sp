.subckt rslatch s r clr q qb vdd vss mis=0
* every device is split into two fingers (the 5-fin followers into five), so that each drain
* on q, qb and the stacks lies mostly between two gates and carries less junction.
* q side nor
Nmp_r q_stack r q_top vdd pmos_slvt l=21e-9 nfin=8 asej={jas(8,2)} adej={jad(8,2)} psej={jps(8,2)} pdej={jpd(8,2)} delvtrand={mis*agauss(0,0.015,1)/sqrt(8)} $ two-high stack, sets the reset pulse width
Nmp_qfb q qb q_stack vdd pmos_slvt l=21e-9 nfin=8 asej={jas(8,2)} adej={jad(8,2)} psej={jps(8,2)} pdej={jpd(8,2)} delvtrand={mis*agauss(0,0.015,1)/sqrt(8)} $ feedback device next to the output
Nmn_r q r vss vss nmos_slvt l=21e-9 nfin=4 asej={jas(4,2)} adej={jad(4,2)} psej={jps(4,2)} pdej={jpd(4,2)} delvtrand={mis*agauss(0,0.015,1)/sqrt(4)} $ drives the sampler input and wire
Nmn_qfb q qb vss vss nmos_slvt l=21e-9 nfin=4 asej={jas(4,2)} adej={jad(4,2)} psej={jps(4,2)} pdej={jpd(4,2)} delvtrand={mis*agauss(0,0.015,1)/sqrt(4)} $ matches the reset device

* qb side nor
Nmp_s qb_stack s qb_top vdd pmos_slvt l=21e-9 nfin=8 asej={jas(8,2)} adej={jad(8,2)} psej={jps(8,2)} pdej={jpd(8,2)} delvtrand={mis*agauss(0,0.015,1)/sqrt(8)} $ mirror of the q side
Nmp_qbfb qb q qb_stack vdd pmos_slvt l=21e-9 nfin=8 asej={jas(8,2)} adej={jad(8,2)} psej={jps(8,2)} pdej={jpd(8,2)} delvtrand={mis*agauss(0,0.015,1)/sqrt(8)} $ mirror of the q side
Nmn_s qb s vss vss nmos_slvt l=21e-9 nfin=4 asej={jas(4,2)} adej={jad(4,2)} psej={jps(4,2)} pdej={jpd(4,2)} delvtrand={mis*agauss(0,0.015,1)/sqrt(4)} $ mirror of the q side
Nmn_qbfb qb q vss vss nmos_slvt l=21e-9 nfin=4 asej={jas(4,2)} adej={jad(4,2)} psej={jps(4,2)} pdej={jpd(4,2)} delvtrand={mis*agauss(0,0.015,1)/sqrt(4)} $ mirror of the q side

* direct pull-up
* Each input also lifts the opposite output through an nmos follower, so that q moves on the
* input edge itself in both directions and rising and falling q edges stay within about 1 ps.
Nmn_sf q_top s q vss nmos_slvt l=21e-9 nfin=7 asej={jas(7,7)} adej={jad(7,7)} psej={jps(7,7)} pdej={jpd(7,7)} delvtrand={mis*agauss(0,0.015,1)/sqrt(7)} $ 7 fins bring the set delay to the reset delay's with junctions
Nmn_rf qb_top r qb vss nmos_slvt l=21e-9 nfin=5 asej={jas(5,5)} adej={jad(5,5)} psej={jps(5,5)} pdej={jpd(5,5)} delvtrand={mis*agauss(0,0.015,1)/sqrt(5)} $ lifts qb on reset, 5 fins as before

* clear
* The q side pull-ups hang from q_top, which clr cuts from vdd, so a comparator pulse that
* arrives during clear can't lift q. qb_top gets a matching always-on device.
Nmp_clr q_top clr vdd vdd pmos_slvt l=21e-9 nfin=16 asej={jas(16,2)} adej={jad(16,2)} psej={jps(16,2)} pdej={jpd(16,2)} delvtrand={mis*agauss(0,0.015,1)/sqrt(16)} $ feeds both pull-ups with little drop
Nmp_on qb_top vss vdd vdd pmos_slvt l=21e-9 nfin=16 asej={jas(16,2)} adej={jad(16,2)} psej={jps(16,2)} pdej={jpd(16,2)} delvtrand={mis*agauss(0,0.015,1)/sqrt(16)} $ matches the clear pmos
Nmn_clr q clr vss vss nmos_slvt l=21e-9 nfin=4 asej={jas(4,2)} adej={jad(4,2)} psej={jps(4,2)} pdej={jpd(4,2)} delvtrand={mis*agauss(0,0.015,1)/sqrt(4)} $ same as the reset device
Nmn_dummy qb vss vss vss nmos_slvt l=21e-9 nfin=4 asej={jas(4,2)} adej={jad(4,2)} psej={jps(4,2)} pdej={jpd(4,2)} delvtrand={mis*agauss(0,0.015,1)/sqrt(4)} $ matches the clear device load on qb

Cw_q_top q_top vss {cwire*cscale}
Cw_qb_top qb_top vss {cwire*cscale}
Cw_q_stack q_stack vss {cwire*cscale}
Cw_qb_stack qb_stack vss {cwire*cscale}
.ends rslatch
