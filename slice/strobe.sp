.subckt heath_strobe latch strobe vdd vss mis=0
* The strobe slice sits in the middle of the byte, between DQ3 and DQ4. The lane's bit is DQ3,
* whose delay line takes the strobe from the nearest tap on the DQ0 side.
xspine latch dq0 dq1 dq2 strobe dq4 dq5 dq6 dq7 vdd vss heath_spine mis={mis}

* the seven other bits' delay lines
xinput0 dq0 vdd vss heath_dline_input mis={mis}
xinput1 dq1 vdd vss heath_dline_input mis={mis}
xinput2 dq2 vdd vss heath_dline_input mis={mis}
xinput4 dq4 vdd vss heath_dline_input mis={mis}
xinput5 dq5 vdd vss heath_dline_input mis={mis}
xinput6 dq6 vdd vss heath_dline_input mis={mis}
xinput7 dq7 vdd vss heath_dline_input mis={mis}
.ends heath_strobe

.subckt heath_spine latch dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 vdd vss mis=0
* spine buffers
* Each half of the spine has its own buffer at the middle of the byte. One buffer at the DQ0
* end of the whole spine gave edges of over 80 ps at ss (Design notes, Receive clock path).
xbuffer_low latch low vdd vss spinebuf mis={mis}
xbuffer_high latch high vdd vss spinebuf mis={mis}

* DQ3 to DQ0
xwire3 low dq3 vss heath_spine_segment
xwire2 dq3 dq2 vss heath_spine_segment
xwire1 dq2 dq1 vss heath_spine_segment
xwire0 dq1 dq0 vss heath_spine_segment

* DQ4 to DQ7
xwire4 high dq4 vss heath_spine_segment
xwire5 dq4 dq5 vss heath_spine_segment
xwire6 dq5 dq6 vss heath_spine_segment
xwire7 dq6 dq7 vss heath_spine_segment

* each tap's stub to its delay line
Cw_dq0 dq0 vss {cwire*cscale}
Cw_dq1 dq1 vss {cwire*cscale}
Cw_dq2 dq2 vss {cwire*cscale}
Cw_dq3 dq3 vss {cwire*cscale}
Cw_dq4 dq4 vss {cwire*cscale}
Cw_dq5 dq5 vss {cwire*cscale}
Cw_dq6 dq6 vss {cwire*cscale}
Cw_dq7 dq7 vss {cwire*cscale}
.ends heath_spine

.subckt heath_spine_segment a b vss
* One slice pitch (20 um) of minimum-width M6 (32 nm) as two pi sections, at the kit's routing
* figures of 11.8619 ohm/um and 0.176146 fF/um ($FLOW_HOME/platforms/asap7/setRC.tcl).
R1 a mid {118.619*rscale}
R2 mid b {118.619*rscale}
C1 a vss {0.88073e-15*cscale}
C2 mid vss {1.76146e-15*cscale}
C3 b vss {0.88073e-15*cscale}
.ends heath_spine_segment

.subckt heath_dline_input in vdd vss mis=0
* A delay line's input inverter and the spacer behind it, so that the spine sees its gate and
* Miller charge at every corner. The later stages are left out.
Nmn_in n0 in vss vss nmos_slvt l=21e-9 nfin=2 asej={jas(2,1)} adej={jad(2,1)} psej={jps(2,1)} pdej={jpd(2,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(2)} $ as dline input
Nmp_in n0 in vdd vdd pmos_slvt l=21e-9 nfin=2 asej={jas(2,1)} adej={jad(2,1)} psej={jps(2,1)} pdej={jpd(2,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(2)} $ as dline input
Nmn_sp n1 n0 vss vss nmos_slvt l=21e-9 nfin=2 asej={jas(2,1)} adej={jad(2,1)} psej={jps(2,1)} pdej={jpd(2,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(2)} $ as dline spacer
Nmp_sp n1 n0 vdd vdd pmos_slvt l=21e-9 nfin=3 asej={jas(3,1)} adej={jad(3,1)} psej={jps(3,1)} pdej={jpd(3,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(3)} $ as dline spacer

Cw_n0 n0 vss {cwire*cscale}
Cw_n1 n1 vss {cwire*cscale}
.ends heath_dline_input
