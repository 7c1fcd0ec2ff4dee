.subckt driver d oe pu0 pu1 pu2 pu3 pu4 pd0 pd1 pd2 pd3 pd4 pad vdd vss mis=0
* enable inverter
Noeb_p oeb oe vdd vdd pmos_lvt l=21e-9 nfin=1 delvtrand={mis*agauss(0,0.015,1)/sqrt(1)} $ static
Noeb_n oeb oe vss vss nmos_lvt l=21e-9 nfin=1 delvtrand={mis*agauss(0,0.015,1)/sqrt(1)} $ static

* pull-up predriver
* pg falls slowly to set the pad edge and rises fast to avoid crowbar current. The boost
* branch is enabled by pd4, which is set only on slow silicon, so the edge stays within
* 15 to 25 ps at every corner. pd4 serves here because it is active high like this stack.
Npg_p1 pg d vdd vdd pmos_lvt l=21e-9 nfin=30 delvtrand={mis*agauss(0,0.015,1)/sqrt(30)} $ fast turn-off
Npg_p2 pg oe vdd vdd pmos_lvt l=21e-9 nfin=1 delvtrand={mis*agauss(0,0.015,1)/sqrt(1)} $ holds pg high while disabled
Npg_n1 pg d pg_s vss nmos_lvt l=21e-9 nfin=8 delvtrand={mis*agauss(0,0.015,1)/sqrt(8)} $ 23 ps pad edge at tt
Npg_n3 pg d pg_t vss nmos_lvt l=21e-9 nfin=16 delvtrand={mis*agauss(0,0.015,1)/sqrt(16)} $ boost for ss
Npg_n4 pg_t pd4 pg_s vss nmos_lvt l=21e-9 nfin=16 delvtrand={mis*agauss(0,0.015,1)/sqrt(16)} $ boost for ss
Npg_n2 pg_s oe vss vss nmos_lvt l=21e-9 nfin=24 delvtrand={mis*agauss(0,0.015,1)/sqrt(24)} $ carries both branches

* pull-down predriver
* Mirror of the pull-up predriver, boosted by pu4, which is active low like this stack.
Nng_n1 ng d vss vss nmos_lvt l=21e-9 nfin=20 delvtrand={mis*agauss(0,0.015,1)/sqrt(20)} $ fast turn-off
Nng_n2 ng oeb vss vss nmos_lvt l=21e-9 nfin=1 delvtrand={mis*agauss(0,0.015,1)/sqrt(1)} $ holds ng low while disabled
Nng_p2 ng d ng_s vdd pmos_lvt l=21e-9 nfin=7 delvtrand={mis*agauss(0,0.015,1)/sqrt(7)} $ 23 ps pad edge at tt
Nng_p3 ng d ng_t vdd pmos_lvt l=21e-9 nfin=20 delvtrand={mis*agauss(0,0.015,1)/sqrt(20)} $ boost for ss
Nng_p4 ng_t pu4 ng_s vdd pmos_lvt l=21e-9 nfin=20 delvtrand={mis*agauss(0,0.015,1)/sqrt(20)} $ boost for ss
Nng_p1 ng_s oeb vdd vdd pmos_lvt l=21e-9 nfin=27 delvtrand={mis*agauss(0,0.015,1)/sqrt(27)} $ carries both branches

* pull-up legs
* pu0 to pu4 are active low because they drive the leg switches directly. A unit leg is
* 12 + 12 fins and 1550 ohm, about 2.8 kohm at tt. Half of each leg is resistor, which keeps
* the small-signal impedance within 6% of the large-signal one.
Npub pub_r pg vdd vdd pmos_lvt l=21e-9 nfin=162 delvtrand={mis*agauss(0,0.015,1)/sqrt(162)} $ base, 27 units, one device
Rpub pub_r pad {1550/27*rscale}
Npu0_c pu0_s pu0 vdd vdd pmos_lvt l=21e-9 nfin=12 delvtrand={mis*agauss(0,0.015,1)/sqrt(12)} $ 1 unit
Npu0_d pu0_r pg pu0_s vdd pmos_lvt l=21e-9 nfin=12 delvtrand={mis*agauss(0,0.015,1)/sqrt(12)} $ 1 unit
Rpu0 pu0_r pad {1550*rscale}
Npu1_c pu1_s pu1 vdd vdd pmos_lvt l=21e-9 nfin=24 delvtrand={mis*agauss(0,0.015,1)/sqrt(24)} $ 2 units
Npu1_d pu1_r pg pu1_s vdd pmos_lvt l=21e-9 nfin=24 delvtrand={mis*agauss(0,0.015,1)/sqrt(24)} $ 2 units
Rpu1 pu1_r pad {1550/2*rscale}
Npu2_c pu2_s pu2 vdd vdd pmos_lvt l=21e-9 nfin=48 delvtrand={mis*agauss(0,0.015,1)/sqrt(48)} $ 4 units
Npu2_d pu2_r pg pu2_s vdd pmos_lvt l=21e-9 nfin=48 delvtrand={mis*agauss(0,0.015,1)/sqrt(48)} $ 4 units
Rpu2 pu2_r pad {1550/4*rscale}
Npu3_c pu3_s pu3 vdd vdd pmos_lvt l=21e-9 nfin=96 delvtrand={mis*agauss(0,0.015,1)/sqrt(96)} $ 8 units
Npu3_d pu3_r pg pu3_s vdd pmos_lvt l=21e-9 nfin=96 delvtrand={mis*agauss(0,0.015,1)/sqrt(96)} $ 8 units
Rpu3 pu3_r pad {1550/8*rscale}
Npu4_c pu4_s pu4 vdd vdd pmos_lvt l=21e-9 nfin=192 delvtrand={mis*agauss(0,0.015,1)/sqrt(192)} $ 16 units
Npu4_d pu4_r pg pu4_s vdd pmos_lvt l=21e-9 nfin=192 delvtrand={mis*agauss(0,0.015,1)/sqrt(192)} $ 16 units
Rpu4 pu4_r pad {1550/16*rscale}

* pull-down legs
* A unit leg is 10 + 10 fins and 1720 ohm, about 2.8 kohm at tt.
Npdb pdb_r ng vss vss nmos_lvt l=21e-9 nfin=135 delvtrand={mis*agauss(0,0.015,1)/sqrt(135)} $ base, 27 units, one device
Rpdb pdb_r pad {1720/27*rscale}
Npd0_c pd0_s pd0 vss vss nmos_lvt l=21e-9 nfin=10 delvtrand={mis*agauss(0,0.015,1)/sqrt(10)} $ 1 unit
Npd0_d pd0_r ng pd0_s vss nmos_lvt l=21e-9 nfin=10 delvtrand={mis*agauss(0,0.015,1)/sqrt(10)} $ 1 unit
Rpd0 pd0_r pad {1720*rscale}
Npd1_c pd1_s pd1 vss vss nmos_lvt l=21e-9 nfin=20 delvtrand={mis*agauss(0,0.015,1)/sqrt(20)} $ 2 units
Npd1_d pd1_r ng pd1_s vss nmos_lvt l=21e-9 nfin=20 delvtrand={mis*agauss(0,0.015,1)/sqrt(20)} $ 2 units
Rpd1 pd1_r pad {1720/2*rscale}
Npd2_c pd2_s pd2 vss vss nmos_lvt l=21e-9 nfin=40 delvtrand={mis*agauss(0,0.015,1)/sqrt(40)} $ 4 units
Npd2_d pd2_r ng pd2_s vss nmos_lvt l=21e-9 nfin=40 delvtrand={mis*agauss(0,0.015,1)/sqrt(40)} $ 4 units
Rpd2 pd2_r pad {1720/4*rscale}
Npd3_c pd3_s pd3 vss vss nmos_lvt l=21e-9 nfin=80 delvtrand={mis*agauss(0,0.015,1)/sqrt(80)} $ 8 units
Npd3_d pd3_r ng pd3_s vss nmos_lvt l=21e-9 nfin=80 delvtrand={mis*agauss(0,0.015,1)/sqrt(80)} $ 8 units
Rpd3 pd3_r pad {1720/8*rscale}
Npd4_c pd4_s pd4 vss vss nmos_lvt l=21e-9 nfin=160 delvtrand={mis*agauss(0,0.015,1)/sqrt(160)} $ 16 units
Npd4_d pd4_r ng pd4_s vss nmos_lvt l=21e-9 nfin=160 delvtrand={mis*agauss(0,0.015,1)/sqrt(160)} $ 16 units
Rpd4 pd4_r pad {1720/16*rscale}

Cw_oeb oeb vss {cwire*cscale}
Cw_pg pg vss {cwire*cscale}
Cw_pg_s pg_s vss {cwire*cscale}
Cw_pg_t pg_t vss {cwire*cscale}
Cw_ng ng vss {cwire*cscale}
Cw_ng_s ng_s vss {cwire*cscale}
Cw_ng_t ng_t vss {cwire*cscale}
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
