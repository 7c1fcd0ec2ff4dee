.subckt heath_strobe latch strobe strobe_b vdd vss mis=0
* strobe buffer
xbuffer latch strobe strobe_b vdd vss clkbuf mis={mis}

* the seven other bits' delay lines
* Each is its own input inverter and the spacer behind it, so the buffer sees their gate
* and Miller charge at every corner. Their later stages are left out.
Nmn_in1 n0_1 strobe vss vss nmos_slvt l=21e-9 nfin=2 delvtrand={mis*agauss(0,0.015,1)/sqrt(2)} $ as dline input
Nmp_in1 n0_1 strobe vdd vdd pmos_slvt l=21e-9 nfin=2 delvtrand={mis*agauss(0,0.015,1)/sqrt(2)} $ as dline input
Nmn_sp1 n1_1 n0_1 vss vss nmos_slvt l=21e-9 nfin=2 delvtrand={mis*agauss(0,0.015,1)/sqrt(2)} $ as dline spacer
Nmp_sp1 n1_1 n0_1 vdd vdd pmos_slvt l=21e-9 nfin=3 delvtrand={mis*agauss(0,0.015,1)/sqrt(3)} $ as dline spacer
Nmn_in2 n0_2 strobe vss vss nmos_slvt l=21e-9 nfin=2 delvtrand={mis*agauss(0,0.015,1)/sqrt(2)} $ as dline input
Nmp_in2 n0_2 strobe vdd vdd pmos_slvt l=21e-9 nfin=2 delvtrand={mis*agauss(0,0.015,1)/sqrt(2)} $ as dline input
Nmn_sp2 n1_2 n0_2 vss vss nmos_slvt l=21e-9 nfin=2 delvtrand={mis*agauss(0,0.015,1)/sqrt(2)} $ as dline spacer
Nmp_sp2 n1_2 n0_2 vdd vdd pmos_slvt l=21e-9 nfin=3 delvtrand={mis*agauss(0,0.015,1)/sqrt(3)} $ as dline spacer
Nmn_in3 n0_3 strobe vss vss nmos_slvt l=21e-9 nfin=2 delvtrand={mis*agauss(0,0.015,1)/sqrt(2)} $ as dline input
Nmp_in3 n0_3 strobe vdd vdd pmos_slvt l=21e-9 nfin=2 delvtrand={mis*agauss(0,0.015,1)/sqrt(2)} $ as dline input
Nmn_sp3 n1_3 n0_3 vss vss nmos_slvt l=21e-9 nfin=2 delvtrand={mis*agauss(0,0.015,1)/sqrt(2)} $ as dline spacer
Nmp_sp3 n1_3 n0_3 vdd vdd pmos_slvt l=21e-9 nfin=3 delvtrand={mis*agauss(0,0.015,1)/sqrt(3)} $ as dline spacer
Nmn_in4 n0_4 strobe vss vss nmos_slvt l=21e-9 nfin=2 delvtrand={mis*agauss(0,0.015,1)/sqrt(2)} $ as dline input
Nmp_in4 n0_4 strobe vdd vdd pmos_slvt l=21e-9 nfin=2 delvtrand={mis*agauss(0,0.015,1)/sqrt(2)} $ as dline input
Nmn_sp4 n1_4 n0_4 vss vss nmos_slvt l=21e-9 nfin=2 delvtrand={mis*agauss(0,0.015,1)/sqrt(2)} $ as dline spacer
Nmp_sp4 n1_4 n0_4 vdd vdd pmos_slvt l=21e-9 nfin=3 delvtrand={mis*agauss(0,0.015,1)/sqrt(3)} $ as dline spacer
Nmn_in5 n0_5 strobe vss vss nmos_slvt l=21e-9 nfin=2 delvtrand={mis*agauss(0,0.015,1)/sqrt(2)} $ as dline input
Nmp_in5 n0_5 strobe vdd vdd pmos_slvt l=21e-9 nfin=2 delvtrand={mis*agauss(0,0.015,1)/sqrt(2)} $ as dline input
Nmn_sp5 n1_5 n0_5 vss vss nmos_slvt l=21e-9 nfin=2 delvtrand={mis*agauss(0,0.015,1)/sqrt(2)} $ as dline spacer
Nmp_sp5 n1_5 n0_5 vdd vdd pmos_slvt l=21e-9 nfin=3 delvtrand={mis*agauss(0,0.015,1)/sqrt(3)} $ as dline spacer
Nmn_in6 n0_6 strobe vss vss nmos_slvt l=21e-9 nfin=2 delvtrand={mis*agauss(0,0.015,1)/sqrt(2)} $ as dline input
Nmp_in6 n0_6 strobe vdd vdd pmos_slvt l=21e-9 nfin=2 delvtrand={mis*agauss(0,0.015,1)/sqrt(2)} $ as dline input
Nmn_sp6 n1_6 n0_6 vss vss nmos_slvt l=21e-9 nfin=2 delvtrand={mis*agauss(0,0.015,1)/sqrt(2)} $ as dline spacer
Nmp_sp6 n1_6 n0_6 vdd vdd pmos_slvt l=21e-9 nfin=3 delvtrand={mis*agauss(0,0.015,1)/sqrt(3)} $ as dline spacer
Nmn_in7 n0_7 strobe vss vss nmos_slvt l=21e-9 nfin=2 delvtrand={mis*agauss(0,0.015,1)/sqrt(2)} $ as dline input
Nmp_in7 n0_7 strobe vdd vdd pmos_slvt l=21e-9 nfin=2 delvtrand={mis*agauss(0,0.015,1)/sqrt(2)} $ as dline input
Nmn_sp7 n1_7 n0_7 vss vss nmos_slvt l=21e-9 nfin=2 delvtrand={mis*agauss(0,0.015,1)/sqrt(2)} $ as dline spacer
Nmp_sp7 n1_7 n0_7 vdd vdd pmos_slvt l=21e-9 nfin=3 delvtrand={mis*agauss(0,0.015,1)/sqrt(3)} $ as dline spacer

Cw_strobe_b strobe_b vss {cwire*cscale}
Cw_strobe1 strobe vss {cwire*cscale}
Cw_strobe2 strobe vss {cwire*cscale}
Cw_strobe3 strobe vss {cwire*cscale}
Cw_strobe4 strobe vss {cwire*cscale}
Cw_strobe5 strobe vss {cwire*cscale}
Cw_strobe6 strobe vss {cwire*cscale}
Cw_strobe7 strobe vss {cwire*cscale}
Cw_n0_1 n0_1 vss {cwire*cscale}
Cw_n1_1 n1_1 vss {cwire*cscale}
Cw_n0_2 n0_2 vss {cwire*cscale}
Cw_n1_2 n1_2 vss {cwire*cscale}
Cw_n0_3 n0_3 vss {cwire*cscale}
Cw_n1_3 n1_3 vss {cwire*cscale}
Cw_n0_4 n0_4 vss {cwire*cscale}
Cw_n1_4 n1_4 vss {cwire*cscale}
Cw_n0_5 n0_5 vss {cwire*cscale}
Cw_n1_5 n1_5 vss {cwire*cscale}
Cw_n0_6 n0_6 vss {cwire*cscale}
Cw_n1_6 n1_6 vss {cwire*cscale}
Cw_n0_7 n0_7 vss {cwire*cscale}
Cw_n1_7 n1_7 vss {cwire*cscale}
.ends heath_strobe
