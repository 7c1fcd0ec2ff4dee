.subckt thdac_up cm ref b0 b1 b2 b3 ibias vdd vss mis=0

* bias diode
Rdiode diode_src vss {10k*rscale}
Ndiode_1 ibias ibias diode_1 vss nmos_lvt l=21e-9 nfin=640 delvtrand={mis*agauss(0,0.015,1)/sqrt(640)} $ 20 units
Ndiode_2 diode_1 ibias diode_2 vss nmos_lvt l=21e-9 nfin=640 delvtrand={mis*agauss(0,0.015,1)/sqrt(640)}
Ndiode_3 diode_2 ibias diode_3 vss nmos_lvt l=21e-9 nfin=640 delvtrand={mis*agauss(0,0.015,1)/sqrt(640)}
Ndiode_4 diode_3 ibias diode_src vss nmos_lvt l=21e-9 nfin=640 delvtrand={mis*agauss(0,0.015,1)/sqrt(640)}

* fixed source
* the top source cancels all 15 units at code 0, and each cell that turns on
* stops sinking from ref.
Rmirror mirror_src vss {40k*rscale}
Nmirror_1 pdiode ibias mirror_1 vss nmos_lvt l=21e-9 nfin=160 delvtrand={mis*agauss(0,0.015,1)/sqrt(160)} $ 5 units
Nmirror_2 mirror_1 ibias mirror_2 vss nmos_lvt l=21e-9 nfin=160 delvtrand={mis*agauss(0,0.015,1)/sqrt(160)}
Nmirror_3 mirror_2 ibias mirror_3 vss nmos_lvt l=21e-9 nfin=160 delvtrand={mis*agauss(0,0.015,1)/sqrt(160)}
Nmirror_4 mirror_3 ibias mirror_src vss nmos_lvt l=21e-9 nfin=160 delvtrand={mis*agauss(0,0.015,1)/sqrt(160)}
Npdiode_1 pdiode pdiode pdiode_1 vdd pmos_lvt l=21e-9 nfin=32 delvtrand={mis*agauss(0,0.015,1)/sqrt(32)} $ short stack for 0.19 V headroom at ss
Npdiode_2 pdiode_1 pdiode pdiode_2 vdd pmos_lvt l=21e-9 nfin=32 delvtrand={mis*agauss(0,0.015,1)/sqrt(32)}
Npdiode_3 pdiode_2 pdiode pdiode_3 vdd pmos_lvt l=21e-9 nfin=32 delvtrand={mis*agauss(0,0.015,1)/sqrt(32)}
Npdiode_4 pdiode_3 pdiode vdd vdd pmos_lvt l=21e-9 nfin=32 delvtrand={mis*agauss(0,0.015,1)/sqrt(32)}
Ntop_1 ref pdiode top_1 vdd pmos_lvt l=21e-9 nfin=96 delvtrand={mis*agauss(0,0.015,1)/sqrt(96)} $ 3x pdiode, 15 units
Ntop_2 top_1 pdiode top_2 vdd pmos_lvt l=21e-9 nfin=96 delvtrand={mis*agauss(0,0.015,1)/sqrt(96)}
Ntop_3 top_2 pdiode top_3 vdd pmos_lvt l=21e-9 nfin=96 delvtrand={mis*agauss(0,0.015,1)/sqrt(96)}
Ntop_4 top_3 pdiode vdd vdd pmos_lvt l=21e-9 nfin=96 delvtrand={mis*agauss(0,0.015,1)/sqrt(96)}

* msb decoder
Nnor_n2 msb1_off b2 vss vss nmos_lvt l=21e-9 nfin=1 delvtrand={mis*agauss(0,0.015,1)/sqrt(1)} $ static, minimum size
Nnor_n3 msb1_off b3 vss vss nmos_lvt l=21e-9 nfin=1 delvtrand={mis*agauss(0,0.015,1)/sqrt(1)}
Nnor_p2 nor_mid b2 vdd vdd pmos_lvt l=21e-9 nfin=1 delvtrand={mis*agauss(0,0.015,1)/sqrt(1)}
Nnor_p3 msb1_off b3 nor_mid vdd pmos_lvt l=21e-9 nfin=1 delvtrand={mis*agauss(0,0.015,1)/sqrt(1)}
Nmsb1_n msb1_on msb1_off vss vss nmos_lvt l=21e-9 nfin=1 delvtrand={mis*agauss(0,0.015,1)/sqrt(1)}
Nmsb1_p msb1_on msb1_off vdd vdd pmos_lvt l=21e-9 nfin=1 delvtrand={mis*agauss(0,0.015,1)/sqrt(1)}
Nmsb2b_n msb2_off b3 vss vss nmos_lvt l=21e-9 nfin=1 delvtrand={mis*agauss(0,0.015,1)/sqrt(1)}
Nmsb2b_p msb2_off b3 vdd vdd pmos_lvt l=21e-9 nfin=1 delvtrand={mis*agauss(0,0.015,1)/sqrt(1)}
Nmsb2_n msb2_on msb2_off vss vss nmos_lvt l=21e-9 nfin=1 delvtrand={mis*agauss(0,0.015,1)/sqrt(1)}
Nmsb2_p msb2_on msb2_off vdd vdd pmos_lvt l=21e-9 nfin=1 delvtrand={mis*agauss(0,0.015,1)/sqrt(1)}
Nnand_n2 msb3_off b2 nand_mid vss nmos_lvt l=21e-9 nfin=1 delvtrand={mis*agauss(0,0.015,1)/sqrt(1)}
Nnand_n3 nand_mid b3 vss vss nmos_lvt l=21e-9 nfin=1 delvtrand={mis*agauss(0,0.015,1)/sqrt(1)}
Nnand_p2 msb3_off b2 vdd vdd pmos_lvt l=21e-9 nfin=1 delvtrand={mis*agauss(0,0.015,1)/sqrt(1)}
Nnand_p3 msb3_off b3 vdd vdd pmos_lvt l=21e-9 nfin=1 delvtrand={mis*agauss(0,0.015,1)/sqrt(1)}
Nmsb3_n msb3_on msb3_off vss vss nmos_lvt l=21e-9 nfin=1 delvtrand={mis*agauss(0,0.015,1)/sqrt(1)}
Nmsb3_p msb3_on msb3_off vdd vdd pmos_lvt l=21e-9 nfin=1 delvtrand={mis*agauss(0,0.015,1)/sqrt(1)}

* lsb buffers
Nlsb1b_n lsb1_off b0 vss vss nmos_lvt l=21e-9 nfin=1 delvtrand={mis*agauss(0,0.015,1)/sqrt(1)} $ static, minimum size
Nlsb1b_p lsb1_off b0 vdd vdd pmos_lvt l=21e-9 nfin=1 delvtrand={mis*agauss(0,0.015,1)/sqrt(1)}
Nlsb1_n lsb1_on lsb1_off vss vss nmos_lvt l=21e-9 nfin=1 delvtrand={mis*agauss(0,0.015,1)/sqrt(1)}
Nlsb1_p lsb1_on lsb1_off vdd vdd pmos_lvt l=21e-9 nfin=1 delvtrand={mis*agauss(0,0.015,1)/sqrt(1)}
Nlsb2b_n lsb2_off b1 vss vss nmos_lvt l=21e-9 nfin=1 delvtrand={mis*agauss(0,0.015,1)/sqrt(1)}
Nlsb2b_p lsb2_off b1 vdd vdd pmos_lvt l=21e-9 nfin=1 delvtrand={mis*agauss(0,0.015,1)/sqrt(1)}
Nlsb2_n lsb2_on lsb2_off vss vss nmos_lvt l=21e-9 nfin=1 delvtrand={mis*agauss(0,0.015,1)/sqrt(1)}
Nlsb2_p lsb2_on lsb2_off vdd vdd pmos_lvt l=21e-9 nfin=1 delvtrand={mis*agauss(0,0.015,1)/sqrt(1)}

* current cells
* a cell sinks from ref while its bit is off and from cm while it is on.
Nlsb1_ref ref lsb1_off lsb1_tail vss nmos_lvt l=21e-9 nfin=1 delvtrand={mis*agauss(0,0.015,1)/sqrt(1)} $ one fin a unit
Nlsb1_cm cm lsb1_on lsb1_tail vss nmos_lvt l=21e-9 nfin=1 delvtrand={mis*agauss(0,0.015,1)/sqrt(1)}
Nlsb1_1 lsb1_tail ibias lsb1_1 vss nmos_lvt l=21e-9 nfin=32 delvtrand={mis*agauss(0,0.015,1)/sqrt(32)} $ 1 unit, 0.2 V degeneration, 0.6% sigma
Nlsb1_2 lsb1_1 ibias lsb1_2 vss nmos_lvt l=21e-9 nfin=32 delvtrand={mis*agauss(0,0.015,1)/sqrt(32)}
Nlsb1_3 lsb1_2 ibias lsb1_3 vss nmos_lvt l=21e-9 nfin=32 delvtrand={mis*agauss(0,0.015,1)/sqrt(32)}
Nlsb1_4 lsb1_3 ibias lsb1_src vss nmos_lvt l=21e-9 nfin=32 delvtrand={mis*agauss(0,0.015,1)/sqrt(32)}
Rlsb1 lsb1_src vss {200k*rscale}
Nlsb2_ref ref lsb2_off lsb2_tail vss nmos_lvt l=21e-9 nfin=2 delvtrand={mis*agauss(0,0.015,1)/sqrt(2)}
Nlsb2_cm cm lsb2_on lsb2_tail vss nmos_lvt l=21e-9 nfin=2 delvtrand={mis*agauss(0,0.015,1)/sqrt(2)}
Nlsb2_1 lsb2_tail ibias lsb2_1 vss nmos_lvt l=21e-9 nfin=64 delvtrand={mis*agauss(0,0.015,1)/sqrt(64)} $ 2 units
Nlsb2_2 lsb2_1 ibias lsb2_2 vss nmos_lvt l=21e-9 nfin=64 delvtrand={mis*agauss(0,0.015,1)/sqrt(64)}
Nlsb2_3 lsb2_2 ibias lsb2_3 vss nmos_lvt l=21e-9 nfin=64 delvtrand={mis*agauss(0,0.015,1)/sqrt(64)}
Nlsb2_4 lsb2_3 ibias lsb2_src vss nmos_lvt l=21e-9 nfin=64 delvtrand={mis*agauss(0,0.015,1)/sqrt(64)}
Rlsb2 lsb2_src vss {100k*rscale}
Nmsb1_ref ref msb1_off msb1_tail vss nmos_lvt l=21e-9 nfin=4 delvtrand={mis*agauss(0,0.015,1)/sqrt(4)}
Nmsb1_cm cm msb1_on msb1_tail vss nmos_lvt l=21e-9 nfin=4 delvtrand={mis*agauss(0,0.015,1)/sqrt(4)}
Nmsb1_1 msb1_tail ibias msb1_1 vss nmos_lvt l=21e-9 nfin=128 delvtrand={mis*agauss(0,0.015,1)/sqrt(128)} $ 4 units
Nmsb1_2 msb1_1 ibias msb1_2 vss nmos_lvt l=21e-9 nfin=128 delvtrand={mis*agauss(0,0.015,1)/sqrt(128)}
Nmsb1_3 msb1_2 ibias msb1_3 vss nmos_lvt l=21e-9 nfin=128 delvtrand={mis*agauss(0,0.015,1)/sqrt(128)}
Nmsb1_4 msb1_3 ibias msb1_src vss nmos_lvt l=21e-9 nfin=128 delvtrand={mis*agauss(0,0.015,1)/sqrt(128)}
Rmsb1 msb1_src vss {50k*rscale}
Nmsb2_ref ref msb2_off msb2_tail vss nmos_lvt l=21e-9 nfin=4 delvtrand={mis*agauss(0,0.015,1)/sqrt(4)}
Nmsb2_cm cm msb2_on msb2_tail vss nmos_lvt l=21e-9 nfin=4 delvtrand={mis*agauss(0,0.015,1)/sqrt(4)}
Nmsb2_1 msb2_tail ibias msb2_1 vss nmos_lvt l=21e-9 nfin=128 delvtrand={mis*agauss(0,0.015,1)/sqrt(128)} $ 4 units
Nmsb2_2 msb2_1 ibias msb2_2 vss nmos_lvt l=21e-9 nfin=128 delvtrand={mis*agauss(0,0.015,1)/sqrt(128)}
Nmsb2_3 msb2_2 ibias msb2_3 vss nmos_lvt l=21e-9 nfin=128 delvtrand={mis*agauss(0,0.015,1)/sqrt(128)}
Nmsb2_4 msb2_3 ibias msb2_src vss nmos_lvt l=21e-9 nfin=128 delvtrand={mis*agauss(0,0.015,1)/sqrt(128)}
Rmsb2 msb2_src vss {50k*rscale}
Nmsb3_ref ref msb3_off msb3_tail vss nmos_lvt l=21e-9 nfin=4 delvtrand={mis*agauss(0,0.015,1)/sqrt(4)}
Nmsb3_cm cm msb3_on msb3_tail vss nmos_lvt l=21e-9 nfin=4 delvtrand={mis*agauss(0,0.015,1)/sqrt(4)}
Nmsb3_1 msb3_tail ibias msb3_1 vss nmos_lvt l=21e-9 nfin=128 delvtrand={mis*agauss(0,0.015,1)/sqrt(128)} $ 4 units
Nmsb3_2 msb3_1 ibias msb3_2 vss nmos_lvt l=21e-9 nfin=128 delvtrand={mis*agauss(0,0.015,1)/sqrt(128)}
Nmsb3_3 msb3_2 ibias msb3_3 vss nmos_lvt l=21e-9 nfin=128 delvtrand={mis*agauss(0,0.015,1)/sqrt(128)}
Nmsb3_4 msb3_3 ibias msb3_src vss nmos_lvt l=21e-9 nfin=128 delvtrand={mis*agauss(0,0.015,1)/sqrt(128)}
Rmsb3 msb3_src vss {50k*rscale}

* reference resistor
* this resistor is 1% above the one in thdac_dn to make up for the output conductance of the top source.
Rref ref cm {2.922k*rscale}

* wire loads
Cw_diode_src diode_src vss {cwire*cscale}
Cw_diode_1 diode_1 vss {cwire*cscale}
Cw_diode_2 diode_2 vss {cwire*cscale}
Cw_diode_3 diode_3 vss {cwire*cscale}
Cw_mirror_src mirror_src vss {cwire*cscale}
Cw_pdiode pdiode vss {cwire*cscale}
Cw_mirror_1 mirror_1 vss {cwire*cscale}
Cw_mirror_2 mirror_2 vss {cwire*cscale}
Cw_mirror_3 mirror_3 vss {cwire*cscale}
Cw_pdiode_1 pdiode_1 vss {cwire*cscale}
Cw_pdiode_2 pdiode_2 vss {cwire*cscale}
Cw_pdiode_3 pdiode_3 vss {cwire*cscale}
Cw_top_1 top_1 vss {cwire*cscale}
Cw_top_2 top_2 vss {cwire*cscale}
Cw_top_3 top_3 vss {cwire*cscale}
Cw_msb1_off msb1_off vss {cwire*cscale}
Cw_nor_mid nor_mid vss {cwire*cscale}
Cw_msb1_on msb1_on vss {cwire*cscale}
Cw_msb2_off msb2_off vss {cwire*cscale}
Cw_msb2_on msb2_on vss {cwire*cscale}
Cw_msb3_off msb3_off vss {cwire*cscale}
Cw_nand_mid nand_mid vss {cwire*cscale}
Cw_msb3_on msb3_on vss {cwire*cscale}
Cw_lsb1_off lsb1_off vss {cwire*cscale}
Cw_lsb1_on lsb1_on vss {cwire*cscale}
Cw_lsb2_off lsb2_off vss {cwire*cscale}
Cw_lsb2_on lsb2_on vss {cwire*cscale}
Cw_lsb1_tail lsb1_tail vss {cwire*cscale}
Cw_lsb1_1 lsb1_1 vss {cwire*cscale}
Cw_lsb1_2 lsb1_2 vss {cwire*cscale}
Cw_lsb1_3 lsb1_3 vss {cwire*cscale}
Cw_lsb1_src lsb1_src vss {cwire*cscale}
Cw_lsb2_tail lsb2_tail vss {cwire*cscale}
Cw_lsb2_1 lsb2_1 vss {cwire*cscale}
Cw_lsb2_2 lsb2_2 vss {cwire*cscale}
Cw_lsb2_3 lsb2_3 vss {cwire*cscale}
Cw_lsb2_src lsb2_src vss {cwire*cscale}
Cw_msb1_tail msb1_tail vss {cwire*cscale}
Cw_msb1_1 msb1_1 vss {cwire*cscale}
Cw_msb1_2 msb1_2 vss {cwire*cscale}
Cw_msb1_3 msb1_3 vss {cwire*cscale}
Cw_msb1_src msb1_src vss {cwire*cscale}
Cw_msb2_tail msb2_tail vss {cwire*cscale}
Cw_msb2_1 msb2_1 vss {cwire*cscale}
Cw_msb2_2 msb2_2 vss {cwire*cscale}
Cw_msb2_3 msb2_3 vss {cwire*cscale}
Cw_msb2_src msb2_src vss {cwire*cscale}
Cw_msb3_tail msb3_tail vss {cwire*cscale}
Cw_msb3_1 msb3_1 vss {cwire*cscale}
Cw_msb3_2 msb3_2 vss {cwire*cscale}
Cw_msb3_3 msb3_3 vss {cwire*cscale}
Cw_msb3_src msb3_src vss {cwire*cscale}
.ends thdac_up
