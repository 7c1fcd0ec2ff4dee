.subckt driver d oe pu0 pu1 pu2 pu3 pu4 pd0 pd1 pd2 pd3 pd4 sl0 sl1 sl2 pad vdd vss mis=0
* enable inverter
Noeb_p oeb oe vdd vdd pmos_lvt l=21e-9 nfin=1 asej={jas(1,1)} adej={jad(1,1)} psej={jps(1,1)} pdej={jpd(1,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(1)} $ static
Noeb_n oeb oe vss vss nmos_lvt l=21e-9 nfin=1 asej={jas(1,1)} adej={jad(1,1)} psej={jps(1,1)} pdej={jpd(1,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(1)} $ static

* slew code inverters
Nsl0b_p sl0b sl0 vdd vdd pmos_lvt l=21e-9 nfin=1 asej={jas(1,1)} adej={jad(1,1)} psej={jps(1,1)} pdej={jpd(1,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(1)} $ static
Nsl0b_n sl0b sl0 vss vss nmos_lvt l=21e-9 nfin=1 asej={jas(1,1)} adej={jad(1,1)} psej={jps(1,1)} pdej={jpd(1,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(1)} $ static
Nsl1b_p sl1b sl1 vdd vdd pmos_lvt l=21e-9 nfin=1 asej={jas(1,1)} adej={jad(1,1)} psej={jps(1,1)} pdej={jpd(1,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(1)} $ static
Nsl1b_n sl1b sl1 vss vss nmos_lvt l=21e-9 nfin=1 asej={jas(1,1)} adej={jad(1,1)} psej={jps(1,1)} pdej={jpd(1,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(1)} $ static
Nsl2b_p sl2b sl2 vdd vdd pmos_lvt l=21e-9 nfin=1 asej={jas(1,1)} adej={jad(1,1)} psej={jps(1,1)} pdej={jpd(1,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(1)} $ static
Nsl2b_n sl2b sl2 vss vss nmos_lvt l=21e-9 nfin=1 asej={jas(1,1)} adej={jad(1,1)} psej={jps(1,1)} pdej={jpd(1,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(1)} $ static

* pull-up predriver
* pg falls slowly to set the pad edge and rises fast to avoid crowbar current. The slew
* code adds branches to the slow side only, and its own calibration sets it from 0 at ff
* to 5 at ss. The sl2 branch outweighs sl0 and sl1 together, so that the code stays
* monotonic and its upper half spans the slow conditions. Where its fins allow, a device
* with a drain on pg has an even finger count, so that its drain is shared strips only.
Npg_p1 pg d vdd vdd pmos_lvt l=21e-9 nfin=30 asej={jas(30,6)} adej={jad(30,6)} psej={jps(30,6)} pdej={jpd(30,6)} delvtrand={mis*agauss(0,0.015,1)/sqrt(30)} $ fast turn-off, 6 fingers for a shared drain
Npg_p2 pg oe vdd vdd pmos_lvt l=21e-9 nfin=1 asej={jas(1,1)} adej={jad(1,1)} psej={jps(1,1)} pdej={jpd(1,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(1)} $ holds pg high while disabled
Npg_n1 pg d pg_s vss nmos_lvt l=21e-9 nfin=7 asej={jas(7,1)} adej={jad(7,1)} psej={jps(7,1)} pdej={jpd(7,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(7)} $ code 0 alone, 18 to 19 ps at ff, rise matched to fall
Npg_a0 pg d pg_b0 vss nmos_lvt l=21e-9 nfin=3 asej={jas(3,1)} adej={jad(3,1)} psej={jps(3,1)} pdej={jpd(3,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(3)} $ sl0 branch, ff hot and low near 20 ps on code 1
Npg_e0 pg_b0 sl0 pg_s vss nmos_lvt l=21e-9 nfin=3 asej={jas(3,1)} adej={jad(3,1)} psej={jps(3,1)} pdej={jpd(3,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(3)} $ sl0 branch
Npg_a1 pg d pg_b1 vss nmos_lvt l=21e-9 nfin=6 asej={jas(6,2)} adej={jad(6,2)} psej={jps(6,2)} pdej={jpd(6,2)} delvtrand={mis*agauss(0,0.015,1)/sqrt(6)} $ sl1 branch, twice sl0
Npg_e1 pg_b1 sl1 pg_s vss nmos_lvt l=21e-9 nfin=6 asej={jas(6,1)} adej={jad(6,1)} psej={jps(6,1)} pdej={jpd(6,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(6)} $ sl1 branch
Npg_a2 pg d pg_b2 vss nmos_lvt l=21e-9 nfin=16 asej={jas(16,2)} adej={jad(16,2)} psej={jps(16,2)} pdej={jpd(16,2)} delvtrand={mis*agauss(0,0.015,1)/sqrt(16)} $ sl2 branch, ss near 20 ps on code 5
Npg_e2 pg_b2 sl2 pg_s vss nmos_lvt l=21e-9 nfin=16 asej={jas(16,2)} adej={jad(16,2)} psej={jps(16,2)} pdej={jpd(16,2)} delvtrand={mis*agauss(0,0.015,1)/sqrt(16)} $ sl2 branch
Npg_n2 pg_s oe vss vss nmos_lvt l=21e-9 nfin=40 asej={jas(40,5)} adej={jad(40,5)} psej={jps(40,5)} pdej={jpd(40,5)} delvtrand={mis*agauss(0,0.015,1)/sqrt(40)} $ shared, wide so branches add

* pull-down predriver
* The mirror of the pull-up side, on sl0b, sl1b and sl2b. Its code 0 branch is one fin weaker
* because the PMOS stack is relatively stronger at ff, and it has two fingers for a shared drain.
Nng_n1 ng d vss vss nmos_lvt l=21e-9 nfin=20 asej={jas(20,4)} adej={jad(20,4)} psej={jps(20,4)} pdej={jpd(20,4)} delvtrand={mis*agauss(0,0.015,1)/sqrt(20)} $ fast turn-off
Nng_n2 ng oeb vss vss nmos_lvt l=21e-9 nfin=1 asej={jas(1,1)} adej={jad(1,1)} psej={jps(1,1)} pdej={jpd(1,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(1)} $ holds ng low while disabled
Nng_p2 ng d ng_s vdd pmos_lvt l=21e-9 nfin=6 asej={jas(6,2)} adej={jad(6,2)} psej={jps(6,2)} pdej={jpd(6,2)} delvtrand={mis*agauss(0,0.015,1)/sqrt(6)} $ code 0 alone, 18 to 19 ps at ff
Nng_a0 ng d ng_b0 vdd pmos_lvt l=21e-9 nfin=3 asej={jas(3,1)} adej={jad(3,1)} psej={jps(3,1)} pdej={jpd(3,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(3)} $ sl0 branch, ff hot and low near 20 ps on code 1
Nng_e0 ng_b0 sl0b ng_s vdd pmos_lvt l=21e-9 nfin=3 asej={jas(3,1)} adej={jad(3,1)} psej={jps(3,1)} pdej={jpd(3,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(3)} $ sl0 branch
Nng_a1 ng d ng_b1 vdd pmos_lvt l=21e-9 nfin=6 asej={jas(6,2)} adej={jad(6,2)} psej={jps(6,2)} pdej={jpd(6,2)} delvtrand={mis*agauss(0,0.015,1)/sqrt(6)} $ sl1 branch, twice sl0
Nng_e1 ng_b1 sl1b ng_s vdd pmos_lvt l=21e-9 nfin=6 asej={jas(6,1)} adej={jad(6,1)} psej={jps(6,1)} pdej={jpd(6,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(6)} $ sl1 branch
Nng_a2 ng d ng_b2 vdd pmos_lvt l=21e-9 nfin=16 asej={jas(16,2)} adej={jad(16,2)} psej={jps(16,2)} pdej={jpd(16,2)} delvtrand={mis*agauss(0,0.015,1)/sqrt(16)} $ sl2 branch, ss near 20 ps on code 5
Nng_e2 ng_b2 sl2b ng_s vdd pmos_lvt l=21e-9 nfin=16 asej={jas(16,2)} adej={jad(16,2)} psej={jps(16,2)} pdej={jpd(16,2)} delvtrand={mis*agauss(0,0.015,1)/sqrt(16)} $ sl2 branch
Nng_p1 ng_s oeb vdd vdd pmos_lvt l=21e-9 nfin=40 asej={jas(40,5)} adej={jad(40,5)} psej={jps(40,5)} pdej={jpd(40,5)} delvtrand={mis*agauss(0,0.015,1)/sqrt(40)} $ shared, wide so branches add

* pull-up legs
* pu0 to pu4 are active low because they drive the leg switches directly. A unit leg is
* 12 + 12 fins and 1550 ohm, about 2.8 kohm at tt. Half of each leg is resistor, which keeps
* the small-signal impedance within 6% of the large-signal one.
Npub pub_r pg vdd vdd pmos_lvt l=21e-9 nfin=162 asej={jas(162,27)} adej={jad(162,27)} psej={jps(162,27)} pdej={jpd(162,27)} delvtrand={mis*agauss(0,0.015,1)/sqrt(162)} $ base, 27 units, one device
Rpub pub_r pad {1550/27*rscale}
Npu0_c pu0_s pu0 vdd vdd pmos_lvt l=21e-9 nfin=12 asej={jas(12,2)} adej={jad(12,2)} psej={jps(12,2)} pdej={jpd(12,2)} delvtrand={mis*agauss(0,0.015,1)/sqrt(12)} $ 1 unit
Npu0_d pu0_r pg pu0_s vdd pmos_lvt l=21e-9 nfin=12 asej={jas(12,2)} adej={jad(12,2)} psej={jps(12,2)} pdej={jpd(12,2)} delvtrand={mis*agauss(0,0.015,1)/sqrt(12)} $ 1 unit
Rpu0 pu0_r pad {1550*rscale}
Npu1_c pu1_s pu1 vdd vdd pmos_lvt l=21e-9 nfin=24 asej={jas(24,3)} adej={jad(24,3)} psej={jps(24,3)} pdej={jpd(24,3)} delvtrand={mis*agauss(0,0.015,1)/sqrt(24)} $ 2 units
Npu1_d pu1_r pg pu1_s vdd pmos_lvt l=21e-9 nfin=24 asej={jas(24,3)} adej={jad(24,3)} psej={jps(24,3)} pdej={jpd(24,3)} delvtrand={mis*agauss(0,0.015,1)/sqrt(24)} $ 2 units
Rpu1 pu1_r pad {1550/2*rscale}
Npu2_c pu2_s pu2 vdd vdd pmos_lvt l=21e-9 nfin=48 asej={jas(48,6)} adej={jad(48,6)} psej={jps(48,6)} pdej={jpd(48,6)} delvtrand={mis*agauss(0,0.015,1)/sqrt(48)} $ 4 units
Npu2_d pu2_r pg pu2_s vdd pmos_lvt l=21e-9 nfin=48 asej={jas(48,6)} adej={jad(48,6)} psej={jps(48,6)} pdej={jpd(48,6)} delvtrand={mis*agauss(0,0.015,1)/sqrt(48)} $ 4 units
Rpu2 pu2_r pad {1550/4*rscale}
Npu3_c pu3_s pu3 vdd vdd pmos_lvt l=21e-9 nfin=96 asej={jas(96,12)} adej={jad(96,12)} psej={jps(96,12)} pdej={jpd(96,12)} delvtrand={mis*agauss(0,0.015,1)/sqrt(96)} $ 8 units
Npu3_d pu3_r pg pu3_s vdd pmos_lvt l=21e-9 nfin=96 asej={jas(96,12)} adej={jad(96,12)} psej={jps(96,12)} pdej={jpd(96,12)} delvtrand={mis*agauss(0,0.015,1)/sqrt(96)} $ 8 units
Rpu3 pu3_r pad {1550/8*rscale}
Npu4_c pu4_s pu4 vdd vdd pmos_lvt l=21e-9 nfin=192 asej={jas(192,24)} adej={jad(192,24)} psej={jps(192,24)} pdej={jpd(192,24)} delvtrand={mis*agauss(0,0.015,1)/sqrt(192)} $ 16 units
Npu4_d pu4_r pg pu4_s vdd pmos_lvt l=21e-9 nfin=192 asej={jas(192,24)} adej={jad(192,24)} psej={jps(192,24)} pdej={jpd(192,24)} delvtrand={mis*agauss(0,0.015,1)/sqrt(192)} $ 16 units
Rpu4 pu4_r pad {1550/16*rscale}

* pull-down legs
* A unit leg is 10 + 10 fins and 1720 ohm, about 2.8 kohm at tt.
Npdb pdb_r ng vss vss nmos_lvt l=21e-9 nfin=135 asej={jas(135,27)} adej={jad(135,27)} psej={jps(135,27)} pdej={jpd(135,27)} delvtrand={mis*agauss(0,0.015,1)/sqrt(135)} $ base, 27 units, one device
Rpdb pdb_r pad {1720/27*rscale}
Npd0_c pd0_s pd0 vss vss nmos_lvt l=21e-9 nfin=10 asej={jas(10,2)} adej={jad(10,2)} psej={jps(10,2)} pdej={jpd(10,2)} delvtrand={mis*agauss(0,0.015,1)/sqrt(10)} $ 1 unit
Npd0_d pd0_r ng pd0_s vss nmos_lvt l=21e-9 nfin=10 asej={jas(10,2)} adej={jad(10,2)} psej={jps(10,2)} pdej={jpd(10,2)} delvtrand={mis*agauss(0,0.015,1)/sqrt(10)} $ 1 unit
Rpd0 pd0_r pad {1720*rscale}
Npd1_c pd1_s pd1 vss vss nmos_lvt l=21e-9 nfin=20 asej={jas(20,4)} adej={jad(20,4)} psej={jps(20,4)} pdej={jpd(20,4)} delvtrand={mis*agauss(0,0.015,1)/sqrt(20)} $ 2 units
Npd1_d pd1_r ng pd1_s vss nmos_lvt l=21e-9 nfin=20 asej={jas(20,4)} adej={jad(20,4)} psej={jps(20,4)} pdej={jpd(20,4)} delvtrand={mis*agauss(0,0.015,1)/sqrt(20)} $ 2 units
Rpd1 pd1_r pad {1720/2*rscale}
Npd2_c pd2_s pd2 vss vss nmos_lvt l=21e-9 nfin=40 asej={jas(40,5)} adej={jad(40,5)} psej={jps(40,5)} pdej={jpd(40,5)} delvtrand={mis*agauss(0,0.015,1)/sqrt(40)} $ 4 units
Npd2_d pd2_r ng pd2_s vss nmos_lvt l=21e-9 nfin=40 asej={jas(40,5)} adej={jad(40,5)} psej={jps(40,5)} pdej={jpd(40,5)} delvtrand={mis*agauss(0,0.015,1)/sqrt(40)} $ 4 units
Rpd2 pd2_r pad {1720/4*rscale}
Npd3_c pd3_s pd3 vss vss nmos_lvt l=21e-9 nfin=80 asej={jas(80,10)} adej={jad(80,10)} psej={jps(80,10)} pdej={jpd(80,10)} delvtrand={mis*agauss(0,0.015,1)/sqrt(80)} $ 8 units
Npd3_d pd3_r ng pd3_s vss nmos_lvt l=21e-9 nfin=80 asej={jas(80,10)} adej={jad(80,10)} psej={jps(80,10)} pdej={jpd(80,10)} delvtrand={mis*agauss(0,0.015,1)/sqrt(80)} $ 8 units
Rpd3 pd3_r pad {1720/8*rscale}
Npd4_c pd4_s pd4 vss vss nmos_lvt l=21e-9 nfin=160 asej={jas(160,20)} adej={jad(160,20)} psej={jps(160,20)} pdej={jpd(160,20)} delvtrand={mis*agauss(0,0.015,1)/sqrt(160)} $ 16 units
Npd4_d pd4_r ng pd4_s vss nmos_lvt l=21e-9 nfin=160 asej={jas(160,20)} adej={jad(160,20)} psej={jps(160,20)} pdej={jpd(160,20)} delvtrand={mis*agauss(0,0.015,1)/sqrt(160)} $ 16 units
Rpd4 pd4_r pad {1720/16*rscale}

Cw_oeb oeb vss {cwire*cscale}
Cw_pg pg vss {cwire*cscale}
Cw_pg_s pg_s vss {cwire*cscale}
Cw_pg_b0 pg_b0 vss {cwire*cscale}
Cw_pg_b1 pg_b1 vss {cwire*cscale}
Cw_pg_b2 pg_b2 vss {cwire*cscale}
Cw_ng ng vss {cwire*cscale}
Cw_ng_s ng_s vss {cwire*cscale}
Cw_ng_b0 ng_b0 vss {cwire*cscale}
Cw_ng_b1 ng_b1 vss {cwire*cscale}
Cw_ng_b2 ng_b2 vss {cwire*cscale}
Cw_sl0b sl0b vss {cwire*cscale}
Cw_sl1b sl1b vss {cwire*cscale}
Cw_sl2b sl2b vss {cwire*cscale}
Cw_pub_r pub_r vss {cwire*cscale}
Cw_pu0_s pu0_s vss {cwire*cscale}
Cw_pu0_r pu0_r vss {cwire*cscale}
Cw_pu1_s pu1_s vss {cwire*cscale}
Cw_pu1_r pu1_r vss {cwire*cscale}
Cw_pu2_s pu2_s vss {cwire*cscale}
Cw_pu2_r pu2_r vss {cwire*cscale}
Cw_pu3_s pu3_s vss {cwire*cscale}
Cw_pu3_r pu3_r vss {cwire*cscale}
Cw_pu4_s pu4_s vss {cwire*cscale}
Cw_pu4_r pu4_r vss {cwire*cscale}
Cw_pdb_r pdb_r vss {cwire*cscale}
Cw_pd0_s pd0_s vss {cwire*cscale}
Cw_pd0_r pd0_r vss {cwire*cscale}
Cw_pd1_s pd1_s vss {cwire*cscale}
Cw_pd1_r pd1_r vss {cwire*cscale}
Cw_pd2_s pd2_s vss {cwire*cscale}
Cw_pd2_r pd2_r vss {cwire*cscale}
Cw_pd3_s pd3_s vss {cwire*cscale}
Cw_pd3_r pd3_r vss {cwire*cscale}
Cw_pd4_s pd4_s vss {cwire*cscale}
Cw_pd4_r pd4_r vss {cwire*cscale}
.ends driver
