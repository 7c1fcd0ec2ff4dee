.subckt comparator inp inn t0 t1 t2 t3 t4 ibias out vdd vss mis=0

* bias mirror
Nbias ibias ibias vss vss nmos_lvt l=21e-9 nfin=4 asej={jas(4,1)} adej={jad(4,1)} psej={jps(4,1)} pdej={jpd(4,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(4)} $ 5 uA a fin at tt
Ntail1 tail1 ibias vss vss nmos_lvt l=21e-9 nfin=128 asej={jas(128,16)} adej={jad(128,16)} psej={jps(128,16)} pdej={jpd(128,16)} delvtrand={mis*agauss(0,0.015,1)/sqrt(128)} $ 32x, o1 pole and trim step
Ntail2 tail2 ibias vss vss nmos_lvt l=21e-9 nfin=60 asej={jas(60,10)} adej={jad(60,10)} psej={jps(60,10)} pdej={jpd(60,10)} delvtrand={mis*agauss(0,0.015,1)/sqrt(60)} $ 15x
Ntail3 tail3 ibias vss vss nmos_lvt l=21e-9 nfin=32 asej={jas(32,4)} adej={jad(32,4)} psej={jps(32,4)} pdej={jpd(32,4)} delvtrand={mis*agauss(0,0.015,1)/sqrt(32)} $ 8x

* input stage
Nin1p o1m inp tail1 vss nmos_slvt l=21e-9 nfin=96 asej={jas(96,12)} adej={jad(96,12)} psej={jps(96,12)} pdej={jpd(96,12)} delvtrand={mis*agauss(0,0.015,1)/sqrt(96)} $ 3.3 uA a fin at tt, offset and noise
Nin1n o1p inn tail1 vss nmos_slvt l=21e-9 nfin=96 asej={jas(96,12)} adej={jad(96,12)} psej={jps(96,12)} pdej={jpd(96,12)} delvtrand={mis*agauss(0,0.015,1)/sqrt(96)} $ 3.3 uA a fin at tt, offset and noise
R1p vdd o1p {820*rscale} $ 0.26 V drop, gain 4
R1m vdd o1m {820*rscale} $ 0.26 V drop, gain 4

* second stage
Nin2p o2m o1p tail2 vss nmos_slvt l=21e-9 nfin=48 asej={jas(48,6)} adej={jad(48,6)} psej={jps(48,6)} pdej={jpd(48,6)} delvtrand={mis*agauss(0,0.015,1)/sqrt(48)} $ offset over first gain
Nin2n o2p o1m tail2 vss nmos_slvt l=21e-9 nfin=48 asej={jas(48,6)} adej={jad(48,6)} psej={jps(48,6)} pdej={jpd(48,6)} delvtrand={mis*agauss(0,0.015,1)/sqrt(48)} $ offset over first gain
R2p vdd o2p {1760*rscale} $ 0.26 V drop, gain 4
R2m vdd o2m {1760*rscale} $ 0.26 V drop, gain 4

* third stage
* stage three and the buffer are split into more fingers than their fins need, so that each
* drain on o3, mirror, o4 and out lies mostly between two gates and carries less junction.
Nin3p mirror o2p tail3 vss nmos_slvt l=21e-9 nfin=16 asej={jas(16,2)} adej={jad(16,2)} psej={jps(16,2)} pdej={jpd(16,2)} delvtrand={mis*agauss(0,0.015,1)/sqrt(16)} $ 5 uA a fin at tt, light gate load on o2
Nin3n o3 o2m tail3 vss nmos_slvt l=21e-9 nfin=16 asej={jas(16,2)} adej={jad(16,2)} psej={jps(16,2)} pdej={jpd(16,2)} delvtrand={mis*agauss(0,0.015,1)/sqrt(16)} $ 5 uA a fin at tt, light gate load on o2
Nload3d mirror mirror vdd vdd pmos_slvt l=21e-9 nfin=8 asej={jas(8,2)} adej={jad(8,2)} psej={jps(8,2)} pdej={jpd(8,2)} delvtrand={mis*agauss(0,0.015,1)/sqrt(8)} $ o3 rests near vdd/2
Nload3o o3 mirror vdd vdd pmos_slvt l=21e-9 nfin=8 asej={jas(8,2)} adej={jad(8,2)} psej={jps(8,2)} pdej={jpd(8,2)} delvtrand={mis*agauss(0,0.015,1)/sqrt(8)} $ o3 rests near vdd/2

* output buffer
Nbuf1n o4 o3 vss vss nmos_lvt l=21e-9 nfin=2 asej={jas(2,2)} adej={jad(2,2)} psej={jps(2,2)} pdej={jpd(2,2)} delvtrand={mis*agauss(0,0.015,1)/sqrt(2)} $ light load on o3
Nbuf1p o4 o3 vdd vdd pmos_lvt l=21e-9 nfin=3 asej={jas(3,3)} adej={jad(3,3)} psej={jps(3,3)} pdej={jpd(3,3)} delvtrand={mis*agauss(0,0.015,1)/sqrt(3)} $ light load on o3
Nbuf2n out o4 vss vss nmos_lvt l=21e-9 nfin=4 asej={jas(4,2)} adej={jad(4,2)} psej={jps(4,2)} pdej={jpd(4,2)} delvtrand={mis*agauss(0,0.015,1)/sqrt(4)} $ latch and synchroniser
Nbuf2p out o4 vdd vdd pmos_lvt l=21e-9 nfin=6 asej={jas(6,2)} adej={jad(6,2)} psej={jps(6,2)} pdej={jpd(6,2)} delvtrand={mis*agauss(0,0.015,1)/sqrt(6)} $ latch and synchroniser

* offset trim
* t0..t3 sink 1, 2, 4 and 8 lsb from o1p while t4 is low, which raises the trip point,
* and from o1m while t4 is high, which lowers it.
Nsign4n t4b t4 vss vss nmos_lvt l=21e-9 nfin=1 asej={jas(1,1)} adej={jad(1,1)} psej={jps(1,1)} pdej={jpd(1,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(1)} $ static, inverts t4
Nsign4p t4b t4 vdd vdd pmos_lvt l=21e-9 nfin=1 asej={jas(1,1)} adej={jad(1,1)} psej={jps(1,1)} pdej={jpd(1,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(1)} $ static, inverts t4
Ntrim0 trim ibias src0 vss nmos_lvt l=21e-9 nfin=2 asej={jas(2,1)} adej={jad(2,1)} psej={jps(2,1)} pdej={jpd(2,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(2)} $ lsb, 10 uA at tt
Ntrim1 trim ibias src1 vss nmos_lvt l=21e-9 nfin=4 asej={jas(4,1)} adej={jad(4,1)} psej={jps(4,1)} pdej={jpd(4,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(4)} $ 2 lsb
Ntrim2 trim ibias src2 vss nmos_lvt l=21e-9 nfin=8 asej={jas(8,1)} adej={jad(8,1)} psej={jps(8,1)} pdej={jpd(8,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(8)} $ 4 lsb
Ntrim3 trim ibias src3 vss nmos_lvt l=21e-9 nfin=16 asej={jas(16,2)} adej={jad(16,2)} psej={jps(16,2)} pdej={jpd(16,2)} delvtrand={mis*agauss(0,0.015,1)/sqrt(16)} $ 8 lsb
Nsw0 src0 t0 vss vss nmos_lvt l=21e-9 nfin=2 asej={jas(2,1)} adej={jad(2,1)} psej={jps(2,1)} pdej={jpd(2,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(2)} $ source switch, deep triode
Nsw1 src1 t1 vss vss nmos_lvt l=21e-9 nfin=4 asej={jas(4,1)} adej={jad(4,1)} psej={jps(4,1)} pdej={jpd(4,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(4)} $ source switch, deep triode
Nsw2 src2 t2 vss vss nmos_lvt l=21e-9 nfin=8 asej={jas(8,1)} adej={jad(8,1)} psej={jps(8,1)} pdej={jpd(8,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(8)} $ source switch, deep triode
Nsw3 src3 t3 vss vss nmos_lvt l=21e-9 nfin=16 asej={jas(16,2)} adej={jad(16,2)} psej={jps(16,2)} pdej={jpd(16,2)} delvtrand={mis*agauss(0,0.015,1)/sqrt(16)} $ source switch, deep triode
Nsteerp o1p t4 trim vdd pmos_slvt l=21e-9 nfin=16 asej={jas(16,2)} adej={jad(16,2)} psej={jps(16,2)} pdej={jpd(16,2)} delvtrand={mis*agauss(0,0.015,1)/sqrt(16)} $ 150 uA at full code with little drop
Nsteerm o1m t4b trim vdd pmos_slvt l=21e-9 nfin=16 asej={jas(16,2)} adej={jad(16,2)} psej={jps(16,2)} pdej={jpd(16,2)} delvtrand={mis*agauss(0,0.015,1)/sqrt(16)} $ 150 uA at full code with little drop

* wire loads
Cw_tail1 tail1 vss {cwire*cscale}
Cw_tail2 tail2 vss {cwire*cscale}
Cw_tail3 tail3 vss {cwire*cscale}
Cw_o1p o1p vss {cwire*cscale}
Cw_o1m o1m vss {cwire*cscale}
Cw_o2p o2p vss {cwire*cscale}
Cw_o2m o2m vss {cwire*cscale}
Cw_mirror mirror vss {cwire*cscale}
Cw_o3 o3 vss {cwire*cscale}
Cw_o4 o4 vss {cwire*cscale}
Cw_t4b t4b vss {cwire*cscale}
Cw_trim trim vss {cwire*cscale}
Cw_src0 src0 vss {cwire*cscale}
Cw_src1 src1 vss {cwire*cscale}
Cw_src2 src2 vss {cwire*cscale}
Cw_src3 src3 vss {cwire*cscale}
.ends comparator
