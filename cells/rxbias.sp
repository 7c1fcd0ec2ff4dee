.subckt rxbias cm ibias0 ibias1 ibias2 ibias3 vdd vss mis=0

* reference divider
Rvref_top vdd vref {84k*rscale}
Rvref_bottom vref vss {56k*rscale}

* reference resistor
* the loop holds top at 0.6 vdd, which makes every output current follow vdd over the resistor.
Rtop top sense {7k*rscale}
Rsense sense vss {14k*rscale}

* error amplifier
Nsense_1 fold sense sense_1 vss nmos_lvt l=21e-9 nfin=512 delvtrand={mis*agauss(0,0.015,1)/sqrt(512)} $ weak inversion, 0.3 mV offset sigma
Nsense_2 sense_1 sense sense_2 vss nmos_lvt l=21e-9 nfin=512 delvtrand={mis*agauss(0,0.015,1)/sqrt(512)}
Nsense_3 sense_2 sense sense_3 vss nmos_lvt l=21e-9 nfin=512 delvtrand={mis*agauss(0,0.015,1)/sqrt(512)}
Nsense_4 sense_3 sense sense_4 vss nmos_lvt l=21e-9 nfin=512 delvtrand={mis*agauss(0,0.015,1)/sqrt(512)}
Nsense_5 sense_4 sense sense_5 vss nmos_lvt l=21e-9 nfin=512 delvtrand={mis*agauss(0,0.015,1)/sqrt(512)}
Nsense_6 sense_5 sense sense_6 vss nmos_lvt l=21e-9 nfin=512 delvtrand={mis*agauss(0,0.015,1)/sqrt(512)}
Nsense_7 sense_6 sense sense_7 vss nmos_lvt l=21e-9 nfin=512 delvtrand={mis*agauss(0,0.015,1)/sqrt(512)}
Nsense_8 sense_7 sense nsrc vss nmos_lvt l=21e-9 nfin=512 delvtrand={mis*agauss(0,0.015,1)/sqrt(512)}
Nvref_1 pgate vref vref_1 vss nmos_lvt l=21e-9 nfin=512 delvtrand={mis*agauss(0,0.015,1)/sqrt(512)} $ as sense
Nvref_2 vref_1 vref vref_2 vss nmos_lvt l=21e-9 nfin=512 delvtrand={mis*agauss(0,0.015,1)/sqrt(512)}
Nvref_3 vref_2 vref vref_3 vss nmos_lvt l=21e-9 nfin=512 delvtrand={mis*agauss(0,0.015,1)/sqrt(512)}
Nvref_4 vref_3 vref vref_4 vss nmos_lvt l=21e-9 nfin=512 delvtrand={mis*agauss(0,0.015,1)/sqrt(512)}
Nvref_5 vref_4 vref vref_5 vss nmos_lvt l=21e-9 nfin=512 delvtrand={mis*agauss(0,0.015,1)/sqrt(512)}
Nvref_6 vref_5 vref vref_6 vss nmos_lvt l=21e-9 nfin=512 delvtrand={mis*agauss(0,0.015,1)/sqrt(512)}
Nvref_7 vref_6 vref vref_7 vss nmos_lvt l=21e-9 nfin=512 delvtrand={mis*agauss(0,0.015,1)/sqrt(512)}
Nvref_8 vref_7 vref nsrc vss nmos_lvt l=21e-9 nfin=512 delvtrand={mis*agauss(0,0.015,1)/sqrt(512)}
Rfold vdd fold_src {150k*rscale}
Nfold_1 fold fold fold_1 vdd pmos_lvt l=21e-9 nfin=16 delvtrand={mis*agauss(0,0.015,1)/sqrt(16)} $ fold sits near pgate at every corner
Nfold_2 fold_1 fold fold_2 vdd pmos_lvt l=21e-9 nfin=16 delvtrand={mis*agauss(0,0.015,1)/sqrt(16)}
Nfold_3 fold_2 fold fold_3 vdd pmos_lvt l=21e-9 nfin=16 delvtrand={mis*agauss(0,0.015,1)/sqrt(16)}
Nfold_4 fold_3 fold fold_4 vdd pmos_lvt l=21e-9 nfin=16 delvtrand={mis*agauss(0,0.015,1)/sqrt(16)}
Nfold_5 fold_4 fold fold_5 vdd pmos_lvt l=21e-9 nfin=16 delvtrand={mis*agauss(0,0.015,1)/sqrt(16)}
Nfold_6 fold_5 fold fold_6 vdd pmos_lvt l=21e-9 nfin=16 delvtrand={mis*agauss(0,0.015,1)/sqrt(16)}
Nfold_7 fold_6 fold fold_7 vdd pmos_lvt l=21e-9 nfin=16 delvtrand={mis*agauss(0,0.015,1)/sqrt(16)}
Nfold_8 fold_7 fold fold_src vdd pmos_lvt l=21e-9 nfin=16 delvtrand={mis*agauss(0,0.015,1)/sqrt(16)}
Rload vdd load_src {150k*rscale}
Nload_1 pgate fold load_1 vdd pmos_lvt l=21e-9 nfin=16 delvtrand={mis*agauss(0,0.015,1)/sqrt(16)} $ as fold
Nload_2 load_1 fold load_2 vdd pmos_lvt l=21e-9 nfin=16 delvtrand={mis*agauss(0,0.015,1)/sqrt(16)}
Nload_3 load_2 fold load_3 vdd pmos_lvt l=21e-9 nfin=16 delvtrand={mis*agauss(0,0.015,1)/sqrt(16)}
Nload_4 load_3 fold load_4 vdd pmos_lvt l=21e-9 nfin=16 delvtrand={mis*agauss(0,0.015,1)/sqrt(16)}
Nload_5 load_4 fold load_5 vdd pmos_lvt l=21e-9 nfin=16 delvtrand={mis*agauss(0,0.015,1)/sqrt(16)}
Nload_6 load_5 fold load_6 vdd pmos_lvt l=21e-9 nfin=16 delvtrand={mis*agauss(0,0.015,1)/sqrt(16)}
Nload_7 load_6 fold load_7 vdd pmos_lvt l=21e-9 nfin=16 delvtrand={mis*agauss(0,0.015,1)/sqrt(16)}
Nload_8 load_7 fold load_src vdd pmos_lvt l=21e-9 nfin=16 delvtrand={mis*agauss(0,0.015,1)/sqrt(16)}
Ntail_1 nsrc nbias tail_1 vss nmos_lvt l=21e-9 nfin=16 delvtrand={mis*agauss(0,0.015,1)/sqrt(16)} $ tail current sets the systematic offset
Ntail_2 tail_1 nbias tail_2 vss nmos_lvt l=21e-9 nfin=16 delvtrand={mis*agauss(0,0.015,1)/sqrt(16)}
Ntail_3 tail_2 nbias tail_3 vss nmos_lvt l=21e-9 nfin=16 delvtrand={mis*agauss(0,0.015,1)/sqrt(16)}
Ntail_4 tail_3 nbias vss vss nmos_lvt l=21e-9 nfin=16 delvtrand={mis*agauss(0,0.015,1)/sqrt(16)}

* amplifier bias
* the tail runs from a resistor and needs no start-up circuit, because the loop then has no
* zero-current state.
Rbias vdd nbias {200k*rscale}
Nbias_1 nbias nbias bias_1 vss nmos_lvt l=21e-9 nfin=16 delvtrand={mis*agauss(0,0.015,1)/sqrt(16)} $ as tail
Nbias_2 bias_1 nbias bias_2 vss nmos_lvt l=21e-9 nfin=16 delvtrand={mis*agauss(0,0.015,1)/sqrt(16)}
Nbias_3 bias_2 nbias bias_3 vss nmos_lvt l=21e-9 nfin=16 delvtrand={mis*agauss(0,0.015,1)/sqrt(16)}
Nbias_4 bias_3 nbias vss vss nmos_lvt l=21e-9 nfin=16 delvtrand={mis*agauss(0,0.015,1)/sqrt(16)}

* output mirror
Cgate vdd pgate {1p*cscale}
Rmaster vdd master_src {7.5k*rscale}
Nmaster_1 top pgate master_1 vdd pmos_lvt l=21e-9 nfin=256 delvtrand={mis*agauss(0,0.015,1)/sqrt(256)} $ 0.15 V degeneration, 0.15% sigma
Nmaster_2 master_1 pgate master_2 vdd pmos_lvt l=21e-9 nfin=256 delvtrand={mis*agauss(0,0.015,1)/sqrt(256)}
Nmaster_3 master_2 pgate master_3 vdd pmos_lvt l=21e-9 nfin=256 delvtrand={mis*agauss(0,0.015,1)/sqrt(256)}
Nmaster_4 master_3 pgate master_4 vdd pmos_lvt l=21e-9 nfin=256 delvtrand={mis*agauss(0,0.015,1)/sqrt(256)}
Nmaster_5 master_4 pgate master_5 vdd pmos_lvt l=21e-9 nfin=256 delvtrand={mis*agauss(0,0.015,1)/sqrt(256)}
Nmaster_6 master_5 pgate master_6 vdd pmos_lvt l=21e-9 nfin=256 delvtrand={mis*agauss(0,0.015,1)/sqrt(256)}
Nmaster_7 master_6 pgate master_7 vdd pmos_lvt l=21e-9 nfin=256 delvtrand={mis*agauss(0,0.015,1)/sqrt(256)}
Nmaster_8 master_7 pgate master_src vdd pmos_lvt l=21e-9 nfin=256 delvtrand={mis*agauss(0,0.015,1)/sqrt(256)}
Rout0 vdd out0_src {7.5k*rscale}
Nout0_1 ibias0 pgate out0_1 vdd pmos_lvt l=21e-9 nfin=256 delvtrand={mis*agauss(0,0.015,1)/sqrt(256)} $ as master
Nout0_2 out0_1 pgate out0_2 vdd pmos_lvt l=21e-9 nfin=256 delvtrand={mis*agauss(0,0.015,1)/sqrt(256)}
Nout0_3 out0_2 pgate out0_3 vdd pmos_lvt l=21e-9 nfin=256 delvtrand={mis*agauss(0,0.015,1)/sqrt(256)}
Nout0_4 out0_3 pgate out0_4 vdd pmos_lvt l=21e-9 nfin=256 delvtrand={mis*agauss(0,0.015,1)/sqrt(256)}
Nout0_5 out0_4 pgate out0_5 vdd pmos_lvt l=21e-9 nfin=256 delvtrand={mis*agauss(0,0.015,1)/sqrt(256)}
Nout0_6 out0_5 pgate out0_6 vdd pmos_lvt l=21e-9 nfin=256 delvtrand={mis*agauss(0,0.015,1)/sqrt(256)}
Nout0_7 out0_6 pgate out0_7 vdd pmos_lvt l=21e-9 nfin=256 delvtrand={mis*agauss(0,0.015,1)/sqrt(256)}
Nout0_8 out0_7 pgate out0_src vdd pmos_lvt l=21e-9 nfin=256 delvtrand={mis*agauss(0,0.015,1)/sqrt(256)}
Rout1 vdd out1_src {7.5k*rscale}
Nout1_1 ibias1 pgate out1_1 vdd pmos_lvt l=21e-9 nfin=256 delvtrand={mis*agauss(0,0.015,1)/sqrt(256)} $ as master
Nout1_2 out1_1 pgate out1_2 vdd pmos_lvt l=21e-9 nfin=256 delvtrand={mis*agauss(0,0.015,1)/sqrt(256)}
Nout1_3 out1_2 pgate out1_3 vdd pmos_lvt l=21e-9 nfin=256 delvtrand={mis*agauss(0,0.015,1)/sqrt(256)}
Nout1_4 out1_3 pgate out1_4 vdd pmos_lvt l=21e-9 nfin=256 delvtrand={mis*agauss(0,0.015,1)/sqrt(256)}
Nout1_5 out1_4 pgate out1_5 vdd pmos_lvt l=21e-9 nfin=256 delvtrand={mis*agauss(0,0.015,1)/sqrt(256)}
Nout1_6 out1_5 pgate out1_6 vdd pmos_lvt l=21e-9 nfin=256 delvtrand={mis*agauss(0,0.015,1)/sqrt(256)}
Nout1_7 out1_6 pgate out1_7 vdd pmos_lvt l=21e-9 nfin=256 delvtrand={mis*agauss(0,0.015,1)/sqrt(256)}
Nout1_8 out1_7 pgate out1_src vdd pmos_lvt l=21e-9 nfin=256 delvtrand={mis*agauss(0,0.015,1)/sqrt(256)}
Rout2 vdd out2_src {7.5k*rscale}
Nout2_1 ibias2 pgate out2_1 vdd pmos_lvt l=21e-9 nfin=256 delvtrand={mis*agauss(0,0.015,1)/sqrt(256)} $ as master
Nout2_2 out2_1 pgate out2_2 vdd pmos_lvt l=21e-9 nfin=256 delvtrand={mis*agauss(0,0.015,1)/sqrt(256)}
Nout2_3 out2_2 pgate out2_3 vdd pmos_lvt l=21e-9 nfin=256 delvtrand={mis*agauss(0,0.015,1)/sqrt(256)}
Nout2_4 out2_3 pgate out2_4 vdd pmos_lvt l=21e-9 nfin=256 delvtrand={mis*agauss(0,0.015,1)/sqrt(256)}
Nout2_5 out2_4 pgate out2_5 vdd pmos_lvt l=21e-9 nfin=256 delvtrand={mis*agauss(0,0.015,1)/sqrt(256)}
Nout2_6 out2_5 pgate out2_6 vdd pmos_lvt l=21e-9 nfin=256 delvtrand={mis*agauss(0,0.015,1)/sqrt(256)}
Nout2_7 out2_6 pgate out2_7 vdd pmos_lvt l=21e-9 nfin=256 delvtrand={mis*agauss(0,0.015,1)/sqrt(256)}
Nout2_8 out2_7 pgate out2_src vdd pmos_lvt l=21e-9 nfin=256 delvtrand={mis*agauss(0,0.015,1)/sqrt(256)}
Rout3 vdd out3_src {7.5k*rscale}
Nout3_1 ibias3 pgate out3_1 vdd pmos_lvt l=21e-9 nfin=256 delvtrand={mis*agauss(0,0.015,1)/sqrt(256)} $ as master
Nout3_2 out3_1 pgate out3_2 vdd pmos_lvt l=21e-9 nfin=256 delvtrand={mis*agauss(0,0.015,1)/sqrt(256)}
Nout3_3 out3_2 pgate out3_3 vdd pmos_lvt l=21e-9 nfin=256 delvtrand={mis*agauss(0,0.015,1)/sqrt(256)}
Nout3_4 out3_3 pgate out3_4 vdd pmos_lvt l=21e-9 nfin=256 delvtrand={mis*agauss(0,0.015,1)/sqrt(256)}
Nout3_5 out3_4 pgate out3_5 vdd pmos_lvt l=21e-9 nfin=256 delvtrand={mis*agauss(0,0.015,1)/sqrt(256)}
Nout3_6 out3_5 pgate out3_6 vdd pmos_lvt l=21e-9 nfin=256 delvtrand={mis*agauss(0,0.015,1)/sqrt(256)}
Nout3_7 out3_6 pgate out3_7 vdd pmos_lvt l=21e-9 nfin=256 delvtrand={mis*agauss(0,0.015,1)/sqrt(256)}
Nout3_8 out3_7 pgate out3_src vdd pmos_lvt l=21e-9 nfin=256 delvtrand={mis*agauss(0,0.015,1)/sqrt(256)}

* common mode
* the divider ratio is set above 0.65 because thdac_dn draws a constant 15 units from cm.
Rcm_top vdd cm {6.604k*rscale}
Rcm_bottom cm vss {20.59k*rscale}
Ccm cm vss {1p*cscale}

* wire loads
Cw_vref vref vss {cwire*cscale}
Cw_top top vss {cwire*cscale}
Cw_sense sense vss {cwire*cscale}
Cw_fold fold vss {cwire*cscale}
Cw_sense_1 sense_1 vss {cwire*cscale}
Cw_sense_2 sense_2 vss {cwire*cscale}
Cw_sense_3 sense_3 vss {cwire*cscale}
Cw_sense_4 sense_4 vss {cwire*cscale}
Cw_sense_5 sense_5 vss {cwire*cscale}
Cw_sense_6 sense_6 vss {cwire*cscale}
Cw_sense_7 sense_7 vss {cwire*cscale}
Cw_nsrc nsrc vss {cwire*cscale}
Cw_pgate pgate vss {cwire*cscale}
Cw_vref_1 vref_1 vss {cwire*cscale}
Cw_vref_2 vref_2 vss {cwire*cscale}
Cw_vref_3 vref_3 vss {cwire*cscale}
Cw_vref_4 vref_4 vss {cwire*cscale}
Cw_vref_5 vref_5 vss {cwire*cscale}
Cw_vref_6 vref_6 vss {cwire*cscale}
Cw_vref_7 vref_7 vss {cwire*cscale}
Cw_fold_src fold_src vss {cwire*cscale}
Cw_fold_1 fold_1 vss {cwire*cscale}
Cw_fold_2 fold_2 vss {cwire*cscale}
Cw_fold_3 fold_3 vss {cwire*cscale}
Cw_fold_4 fold_4 vss {cwire*cscale}
Cw_fold_5 fold_5 vss {cwire*cscale}
Cw_fold_6 fold_6 vss {cwire*cscale}
Cw_fold_7 fold_7 vss {cwire*cscale}
Cw_load_src load_src vss {cwire*cscale}
Cw_load_1 load_1 vss {cwire*cscale}
Cw_load_2 load_2 vss {cwire*cscale}
Cw_load_3 load_3 vss {cwire*cscale}
Cw_load_4 load_4 vss {cwire*cscale}
Cw_load_5 load_5 vss {cwire*cscale}
Cw_load_6 load_6 vss {cwire*cscale}
Cw_load_7 load_7 vss {cwire*cscale}
Cw_nbias nbias vss {cwire*cscale}
Cw_tail_1 tail_1 vss {cwire*cscale}
Cw_tail_2 tail_2 vss {cwire*cscale}
Cw_tail_3 tail_3 vss {cwire*cscale}
Cw_bias_1 bias_1 vss {cwire*cscale}
Cw_bias_2 bias_2 vss {cwire*cscale}
Cw_bias_3 bias_3 vss {cwire*cscale}
Cw_master_src master_src vss {cwire*cscale}
Cw_master_1 master_1 vss {cwire*cscale}
Cw_master_2 master_2 vss {cwire*cscale}
Cw_master_3 master_3 vss {cwire*cscale}
Cw_master_4 master_4 vss {cwire*cscale}
Cw_master_5 master_5 vss {cwire*cscale}
Cw_master_6 master_6 vss {cwire*cscale}
Cw_master_7 master_7 vss {cwire*cscale}
Cw_out0_src out0_src vss {cwire*cscale}
Cw_out0_1 out0_1 vss {cwire*cscale}
Cw_out0_2 out0_2 vss {cwire*cscale}
Cw_out0_3 out0_3 vss {cwire*cscale}
Cw_out0_4 out0_4 vss {cwire*cscale}
Cw_out0_5 out0_5 vss {cwire*cscale}
Cw_out0_6 out0_6 vss {cwire*cscale}
Cw_out0_7 out0_7 vss {cwire*cscale}
Cw_out1_src out1_src vss {cwire*cscale}
Cw_out1_1 out1_1 vss {cwire*cscale}
Cw_out1_2 out1_2 vss {cwire*cscale}
Cw_out1_3 out1_3 vss {cwire*cscale}
Cw_out1_4 out1_4 vss {cwire*cscale}
Cw_out1_5 out1_5 vss {cwire*cscale}
Cw_out1_6 out1_6 vss {cwire*cscale}
Cw_out1_7 out1_7 vss {cwire*cscale}
Cw_out2_src out2_src vss {cwire*cscale}
Cw_out2_1 out2_1 vss {cwire*cscale}
Cw_out2_2 out2_2 vss {cwire*cscale}
Cw_out2_3 out2_3 vss {cwire*cscale}
Cw_out2_4 out2_4 vss {cwire*cscale}
Cw_out2_5 out2_5 vss {cwire*cscale}
Cw_out2_6 out2_6 vss {cwire*cscale}
Cw_out2_7 out2_7 vss {cwire*cscale}
Cw_out3_src out3_src vss {cwire*cscale}
Cw_out3_1 out3_1 vss {cwire*cscale}
Cw_out3_2 out3_2 vss {cwire*cscale}
Cw_out3_3 out3_3 vss {cwire*cscale}
Cw_out3_4 out3_4 vss {cwire*cscale}
Cw_out3_5 out3_5 vss {cwire*cscale}
Cw_out3_6 out3_6 vss {cwire*cscale}
Cw_out3_7 out3_7 vss {cwire*cscale}
.ends rxbias
