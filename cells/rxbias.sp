.subckt rxbias cm ibias0 ibias1 ibias2 ibias3 vdd vss mis=0

* reference divider
Rvref_top vdd vref {100k*rscale}
Rvref_bottom vref vss {40k*rscale}

* reference resistor
* The loop holds sense at vref, so every output current follows vdd over the resistor.
* The replica puts the master drain where the DAC bias diodes hold ibias2 and ibias3,
* because the short mirror devices change their current by about 0.25% for 10 mV of drain.
Nreplica top top sense vss nmos_sram l=21e-9 nfin=5120 asej={jas(5120,640)} adej={jad(5120,640)} psej={jps(5120,640)} pdej={jpd(5120,640)} delvtrand={mis*agauss(0,0.015,1)/sqrt(5120)} $ copy of the DAC bias diode
Rsense sense vss {10k*rscale}

* error amplifier
* the tail is a resistor, so the amplifier is biased before the loop carries any current
* and no start-up circuit is needed.
Nsense fold sense tail vss nmos_slvt l=21e-9 nfin=1024 asej={jas(1024,128)} adej={jad(1024,128)} psej={jps(1024,128)} pdej={jpd(1024,128)} delvtrand={mis*agauss(0,0.015,1)/sqrt(1024)} $ weak inversion, 0.66 mV pair sigma
Nvref pgate vref tail vss nmos_slvt l=21e-9 nfin=1024 asej={jas(1024,128)} adej={jad(1024,128)} psej={jps(1024,128)} pdej={jpd(1024,128)} delvtrand={mis*agauss(0,0.015,1)/sqrt(1024)}
Rtail tail vss {18k*rscale}
Nfold fold fold fold_src vdd pmos_rvt l=21e-9 nfin=256 asej={jas(256,32)} adej={jad(256,32)} psej={jps(256,32)} pdej={jpd(256,32)} delvtrand={mis*agauss(0,0.015,1)/sqrt(256)} $ density and drop of the master
Nload pgate fold load_src vdd pmos_rvt l=21e-9 nfin=256 asej={jas(256,32)} adej={jad(256,32)} psej={jps(256,32)} pdej={jpd(256,32)} delvtrand={mis*agauss(0,0.015,1)/sqrt(256)}
Rfold vdd fold_src {20k*rscale}
Rload vdd load_src {20k*rscale}

* output mirror
Cgate vdd pgate {0.2p*cscale}
Nmaster top pgate master_src vdd pmos_rvt l=21e-9 nfin=1024 asej={jas(1024,128)} adej={jad(1024,128)} psej={jps(1024,128)} pdej={jpd(1024,128)} delvtrand={mis*agauss(0,0.015,1)/sqrt(1024)} $ 0.1 V degeneration, 0.35% sigma
Nout0 drop0 pgate out0_src vdd pmos_rvt l=21e-9 nfin=1024 asej={jas(1024,128)} adej={jad(1024,128)} psej={jps(1024,128)} pdej={jpd(1024,128)} delvtrand={mis*agauss(0,0.015,1)/sqrt(1024)}
Nout1 drop1 pgate out1_src vdd pmos_rvt l=21e-9 nfin=1024 asej={jas(1024,128)} adej={jad(1024,128)} psej={jps(1024,128)} pdej={jpd(1024,128)} delvtrand={mis*agauss(0,0.015,1)/sqrt(1024)}
Nout2 ibias2 pgate out2_src vdd pmos_rvt l=21e-9 nfin=1024 asej={jas(1024,128)} adej={jad(1024,128)} psej={jps(1024,128)} pdej={jpd(1024,128)} delvtrand={mis*agauss(0,0.015,1)/sqrt(1024)}
Nout3 ibias3 pgate out3_src vdd pmos_rvt l=21e-9 nfin=1024 asej={jas(1024,128)} adej={jad(1024,128)} psej={jps(1024,128)} pdej={jpd(1024,128)} delvtrand={mis*agauss(0,0.015,1)/sqrt(1024)}
Rmaster vdd master_src {5k*rscale}
Rout0 vdd out0_src {5k*rscale}
Rout1 vdd out1_src {5k*rscale}
Rout2 vdd out2_src {5k*rscale}
Rout3 vdd out3_src {5k*rscale}

* comparator bias drop
* the comparator bias diodes sit about 0.1 V below the DAC ones, so these resistors
* bring the drains of out0 and out1 up to the master's.
Rdrop0 drop0 ibias0 {5k*rscale}
Rdrop1 drop1 ibias1 {5k*rscale}

* common mode
* the divider ratio is set above 0.65 because thdac_dn draws a constant 15 units from cm.
Rcm_top vdd cm {6.604k*rscale}
Rcm_bottom cm vss {20.59k*rscale}
Ccm cm vss {1p*cscale}

* wire loads
Cw_vref vref vss {cwire*cscale}
Cw_top top vss {cwire*cscale}
Cw_sense sense vss {cwire*cscale}
Cw_tail tail vss {cwire*cscale}
Cw_fold fold vss {cwire*cscale}
Cw_fold_src fold_src vss {cwire*cscale}
Cw_load_src load_src vss {cwire*cscale}
Cw_pgate pgate vss {cwire*cscale}
Cw_master_src master_src vss {cwire*cscale}
Cw_out0_src out0_src vss {cwire*cscale}
Cw_out1_src out1_src vss {cwire*cscale}
Cw_out2_src out2_src vss {cwire*cscale}
Cw_out3_src out3_src vss {cwire*cscale}
Cw_drop0 drop0 vss {cwire*cscale}
Cw_drop1 drop1 vss {cwire*cscale}
.ends rxbias
