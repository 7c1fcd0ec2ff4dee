.subckt thdac_dn cm ref b0 b1 b2 b3 ibias vdd vss mis=0

* bias diode
Ndiode ibias ibias diode_src vss nmos_sram l=21e-9 nfin=5120 asej={jas(5120,640)} adej={jad(5120,640)} psej={jps(5120,640)} pdej={jpd(5120,640)} delvtrand={mis*agauss(0,0.015,1)/sqrt(5120)} $ 20 units, high vt keeps it saturated at ss
Rdiode diode_src vss {10k*rscale}

* bit inverters
Ninv0 bit0_off b0 vss vss nmos_lvt l=21e-9 nfin=1 asej={jas(1,1)} adej={jad(1,1)} psej={jps(1,1)} pdej={jpd(1,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(1)} $ static, resistor load
Ninv1 bit1_off b1 vss vss nmos_lvt l=21e-9 nfin=1 asej={jas(1,1)} adej={jad(1,1)} psej={jps(1,1)} pdej={jpd(1,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(1)}
Ninv2 bit2_off b2 vss vss nmos_lvt l=21e-9 nfin=1 asej={jas(1,1)} adej={jad(1,1)} psej={jps(1,1)} pdej={jpd(1,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(1)}
Ninv3 bit3_off b3 vss vss nmos_lvt l=21e-9 nfin=1 asej={jas(1,1)} adej={jad(1,1)} psej={jps(1,1)} pdej={jpd(1,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(1)}
Rinv0 vdd bit0_off {500k*rscale}
Rinv1 vdd bit1_off {500k*rscale}
Rinv2 vdd bit2_off {500k*rscale}
Rinv3 vdd bit3_off {500k*rscale}

* current cells
* a cell sinks from ref while its bit is on and from cm while it is off, which keeps
* the current drawn from cm at 15 units for every code.
Nsource0 tail0 ibias source0 vss nmos_sram l=21e-9 nfin=256 asej={jas(256,32)} adej={jad(256,32)} psej={jps(256,32)} pdej={jpd(256,32)} delvtrand={mis*agauss(0,0.015,1)/sqrt(256)} $ 1 unit, 0.2 V degeneration, 0.4% sigma
Nsource1 tail1 ibias source1 vss nmos_sram l=21e-9 nfin=512 asej={jas(512,64)} adej={jad(512,64)} psej={jps(512,64)} pdej={jpd(512,64)} delvtrand={mis*agauss(0,0.015,1)/sqrt(512)} $ 2 units
Nsource2 tail2 ibias source2 vss nmos_sram l=21e-9 nfin=1024 asej={jas(1024,128)} adej={jad(1024,128)} psej={jps(1024,128)} pdej={jpd(1024,128)} delvtrand={mis*agauss(0,0.015,1)/sqrt(1024)} $ 4 units
Nsource3 tail3 ibias source3 vss nmos_sram l=21e-9 nfin=2048 asej={jas(2048,256)} adej={jad(2048,256)} psej={jps(2048,256)} pdej={jpd(2048,256)} delvtrand={mis*agauss(0,0.015,1)/sqrt(2048)} $ 8 units
Rsource0 source0 vss {200k*rscale}
Rsource1 source1 vss {100k*rscale}
Rsource2 source2 vss {50k*rscale}
Rsource3 source3 vss {25k*rscale}
Nref0 ref b0 tail0 vss nmos_slvt l=21e-9 nfin=1 asej={jas(1,1)} adej={jad(1,1)} psej={jps(1,1)} pdej={jpd(1,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(1)} $ switch, one fin a unit
Nref1 ref b1 tail1 vss nmos_slvt l=21e-9 nfin=2 asej={jas(2,1)} adej={jad(2,1)} psej={jps(2,1)} pdej={jpd(2,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(2)}
Nref2 ref b2 tail2 vss nmos_slvt l=21e-9 nfin=4 asej={jas(4,1)} adej={jad(4,1)} psej={jps(4,1)} pdej={jpd(4,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(4)}
Nref3 ref b3 tail3 vss nmos_slvt l=21e-9 nfin=8 asej={jas(8,1)} adej={jad(8,1)} psej={jps(8,1)} pdej={jpd(8,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(8)}
Ncm0 cm bit0_off tail0 vss nmos_slvt l=21e-9 nfin=1 asej={jas(1,1)} adej={jad(1,1)} psej={jps(1,1)} pdej={jpd(1,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(1)}
Ncm1 cm bit1_off tail1 vss nmos_slvt l=21e-9 nfin=2 asej={jas(2,1)} adej={jad(2,1)} psej={jps(2,1)} pdej={jpd(2,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(2)}
Ncm2 cm bit2_off tail2 vss nmos_slvt l=21e-9 nfin=4 asej={jas(4,1)} adej={jad(4,1)} psej={jps(4,1)} pdej={jpd(4,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(4)}
Ncm3 cm bit3_off tail3 vss nmos_slvt l=21e-9 nfin=8 asej={jas(8,1)} adej={jad(8,1)} psej={jps(8,1)} pdej={jpd(8,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(8)}

* reference resistor
Rref ref cm {2.921k*rscale}

* wire loads
Cw_diode_src diode_src vss {cwire*cscale}
Cw_bit0_off bit0_off vss {cwire*cscale}
Cw_bit1_off bit1_off vss {cwire*cscale}
Cw_bit2_off bit2_off vss {cwire*cscale}
Cw_bit3_off bit3_off vss {cwire*cscale}
Cw_tail0 tail0 vss {cwire*cscale}
Cw_tail1 tail1 vss {cwire*cscale}
Cw_tail2 tail2 vss {cwire*cscale}
Cw_tail3 tail3 vss {cwire*cscale}
Cw_source0 source0 vss {cwire*cscale}
Cw_source1 source1 vss {cwire*cscale}
Cw_source2 source2 vss {cwire*cscale}
Cw_source3 source3 vss {cwire*cscale}
.ends thdac_dn
