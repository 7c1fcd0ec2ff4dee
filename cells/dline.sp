.subckt dline in out c0 c1 c2 c3 c4 c5 vdd vss mis=0
* control phases
Nmn_c0b c0b c0 vss vss nmos_lvt l=21e-9 nfin=1 asej={jas(1,1)} adej={jad(1,1)} psej={jps(1,1)} pdej={jpd(1,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(1)} $ static, drives pass gates only
Nmp_c0b c0b c0 vdd vdd pmos_lvt l=21e-9 nfin=1 asej={jas(1,1)} adej={jad(1,1)} psej={jps(1,1)} pdej={jpd(1,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(1)} $ static, drives pass gates only
Nmn_c1b c1b c1 vss vss nmos_lvt l=21e-9 nfin=1 asej={jas(1,1)} adej={jad(1,1)} psej={jps(1,1)} pdej={jpd(1,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(1)} $ static, drives pass gates only
Nmp_c1b c1b c1 vdd vdd pmos_lvt l=21e-9 nfin=1 asej={jas(1,1)} adej={jad(1,1)} psej={jps(1,1)} pdej={jpd(1,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(1)} $ static, drives pass gates only
Nmn_c2b c2b c2 vss vss nmos_lvt l=21e-9 nfin=1 asej={jas(1,1)} adej={jad(1,1)} psej={jps(1,1)} pdej={jpd(1,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(1)} $ static, drives pass gates only
Nmp_c2b c2b c2 vdd vdd pmos_lvt l=21e-9 nfin=1 asej={jas(1,1)} adej={jad(1,1)} psej={jps(1,1)} pdej={jpd(1,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(1)} $ static, drives pass gates only
Nmn_c3b c3b c3 vss vss nmos_lvt l=21e-9 nfin=1 asej={jas(1,1)} adej={jad(1,1)} psej={jps(1,1)} pdej={jpd(1,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(1)} $ static, drives pass gates only
Nmp_c3b c3b c3 vdd vdd pmos_lvt l=21e-9 nfin=1 asej={jas(1,1)} adej={jad(1,1)} psej={jps(1,1)} pdej={jpd(1,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(1)} $ static, drives pass gates only
Nmn_c4b c4b c4 vss vss nmos_lvt l=21e-9 nfin=1 asej={jas(1,1)} adej={jad(1,1)} psej={jps(1,1)} pdej={jpd(1,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(1)} $ static, drives pass gates only
Nmp_c4b c4b c4 vdd vdd pmos_lvt l=21e-9 nfin=1 asej={jas(1,1)} adej={jad(1,1)} psej={jps(1,1)} pdej={jpd(1,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(1)} $ static, drives pass gates only
Nmn_c5b c5b c5 vss vss nmos_lvt l=21e-9 nfin=1 asej={jas(1,1)} adej={jad(1,1)} psej={jps(1,1)} pdej={jpd(1,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(1)} $ static, drives pass gates only
Nmp_c5b c5b c5 vdd vdd pmos_lvt l=21e-9 nfin=1 asej={jas(1,1)} adej={jad(1,1)} psej={jps(1,1)} pdej={jpd(1,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(1)} $ static, drives pass gates only

* input stage
Nmn_in n0 in vss vss nmos_slvt l=21e-9 nfin=2 asej={jas(2,1)} adej={jad(2,1)} psej={jps(2,1)} pdej={jpd(2,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(2)} $ light load on the strobe buffer
Nmp_in n0 in vdd vdd pmos_slvt l=21e-9 nfin=2 asej={jas(2,1)} adej={jad(2,1)} psej={jps(2,1)} pdej={jpd(2,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(2)} $ light load on the strobe buffer

* spacer
Nmn_d1 n1 n0 vss vss nmos_slvt l=21e-9 nfin=2 asej={jas(2,1)} adej={jad(2,1)} psej={jps(2,1)} pdej={jpd(2,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(2)} $ same as loaded stages
Nmp_d1 n1 n0 vdd vdd pmos_slvt l=21e-9 nfin=3 asej={jas(3,1)} adej={jad(3,1)} psej={jps(3,1)} pdej={jpd(3,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(3)} $ same as loaded stages

* bit 1 and 0 stages
* Every loaded node has a pass gate to a pair of nmos and pmos gate capacitors, so rising and
* falling edges see nearly the same load. Gate capacitance doesn't follow cscale, which holds
* the ratio of the ss step to the ff range near 1.4. Each bit sits on pairs of nodes whose start
* alternates between odd and even, so the rise and fall residues of the pairs cancel.
Nmn_d2 n2 n1 vss vss nmos_slvt l=21e-9 nfin=2 asej={jas(2,1)} adej={jad(2,1)} psej={jps(2,1)} pdej={jpd(2,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(2)} $ 2:3 keeps a slow input edge from skewing duty
Nmp_d2 n2 n1 vdd vdd pmos_slvt l=21e-9 nfin=3 asej={jas(3,1)} adej={jad(3,1)} psej={jps(3,1)} pdej={jpd(3,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(3)} $ 2:3 keeps a slow input edge from skewing duty
Nmn_p2_b1 n2 c1 n2_b1 vss nmos_slvt l=21e-9 nfin=2 asej={jas(2,1)} adej={jad(2,1)} psej={jps(2,1)} pdej={jpd(2,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(2)} $ switch, sized with its load
Nmp_p2_b1 n2 c1b n2_b1 vdd pmos_slvt l=21e-9 nfin=2 asej={jas(2,1)} adej={jad(2,1)} psej={jps(2,1)} pdej={jpd(2,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(2)} $ switch, sized with its load
Nmn_k2_b1 vss n2_b1 vss vss nmos_lvt l=21e-9 nfin=6 asej={jas(6,1)} adej={jad(6,1)} psej={jps(6,1)} pdej={jpd(6,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(6)} $ load, weight trimmed on the tt table
Nmp_k2_b1 vdd n2_b1 vdd vdd pmos_lvt l=21e-9 nfin=6 asej={jas(6,1)} adej={jad(6,1)} psej={jps(6,1)} pdej={jpd(6,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(6)} $ load, weight trimmed on the tt table
Nmn_p2_b0 n2 c0 n2_b0 vss nmos_slvt l=21e-9 nfin=1 asej={jas(1,1)} adej={jad(1,1)} psej={jps(1,1)} pdej={jpd(1,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(1)} $ switch, sized with its load
Nmp_p2_b0 n2 c0b n2_b0 vdd pmos_slvt l=21e-9 nfin=1 asej={jas(1,1)} adej={jad(1,1)} psej={jps(1,1)} pdej={jpd(1,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(1)} $ switch, sized with its load
Nmn_k2_b0 vss n2_b0 vss vss nmos_lvt l=21e-9 nfin=2 asej={jas(2,1)} adej={jad(2,1)} psej={jps(2,1)} pdej={jpd(2,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(2)} $ load, weight trimmed on the tt table
Nmp_k2_b0 vdd n2_b0 vdd vdd pmos_lvt l=21e-9 nfin=2 asej={jas(2,1)} adej={jad(2,1)} psej={jps(2,1)} pdej={jpd(2,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(2)} $ load, weight trimmed on the tt table
Nmn_d3 n3 n2 vss vss nmos_slvt l=21e-9 nfin=2 asej={jas(2,1)} adej={jad(2,1)} psej={jps(2,1)} pdej={jpd(2,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(2)} $ 2:3 keeps a slow input edge from skewing duty
Nmp_d3 n3 n2 vdd vdd pmos_slvt l=21e-9 nfin=3 asej={jas(3,1)} adej={jad(3,1)} psej={jps(3,1)} pdej={jpd(3,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(3)} $ 2:3 keeps a slow input edge from skewing duty
Nmn_p3_b1 n3 c1 n3_b1 vss nmos_slvt l=21e-9 nfin=2 asej={jas(2,1)} adej={jad(2,1)} psej={jps(2,1)} pdej={jpd(2,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(2)} $ switch, sized with its load
Nmp_p3_b1 n3 c1b n3_b1 vdd pmos_slvt l=21e-9 nfin=2 asej={jas(2,1)} adej={jad(2,1)} psej={jps(2,1)} pdej={jpd(2,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(2)} $ switch, sized with its load
Nmn_k3_b1 vss n3_b1 vss vss nmos_lvt l=21e-9 nfin=6 asej={jas(6,1)} adej={jad(6,1)} psej={jps(6,1)} pdej={jpd(6,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(6)} $ load, weight trimmed on the tt table
Nmp_k3_b1 vdd n3_b1 vdd vdd pmos_lvt l=21e-9 nfin=6 asej={jas(6,1)} adej={jad(6,1)} psej={jps(6,1)} pdej={jpd(6,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(6)} $ load, weight trimmed on the tt table
Nmn_p3_b0 n3 c0 n3_b0 vss nmos_slvt l=21e-9 nfin=1 asej={jas(1,1)} adej={jad(1,1)} psej={jps(1,1)} pdej={jpd(1,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(1)} $ switch, sized with its load
Nmp_p3_b0 n3 c0b n3_b0 vdd pmos_slvt l=21e-9 nfin=1 asej={jas(1,1)} adej={jad(1,1)} psej={jps(1,1)} pdej={jpd(1,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(1)} $ switch, sized with its load
Nmn_k3_b0 vss n3_b0 vss vss nmos_lvt l=21e-9 nfin=2 asej={jas(2,1)} adej={jad(2,1)} psej={jps(2,1)} pdej={jpd(2,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(2)} $ load, weight trimmed on the tt table
Nmp_k3_b0 vdd n3_b0 vdd vdd pmos_lvt l=21e-9 nfin=2 asej={jas(2,1)} adej={jad(2,1)} psej={jps(2,1)} pdej={jpd(2,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(2)} $ load, weight trimmed on the tt table

* spacer
* An unloaded stage between pairs keeps the slow edge of one pair from adding delay to the
* next, so the bit weights add up whatever the code.
Nmn_d4 n4 n3 vss vss nmos_slvt l=21e-9 nfin=2 asej={jas(2,1)} adej={jad(2,1)} psej={jps(2,1)} pdej={jpd(2,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(2)} $ same as loaded stages
Nmp_d4 n4 n3 vdd vdd pmos_slvt l=21e-9 nfin=3 asej={jas(3,1)} adej={jad(3,1)} psej={jps(3,1)} pdej={jpd(3,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(3)} $ same as loaded stages

* bit 2 stages
Nmn_d5 n5 n4 vss vss nmos_slvt l=21e-9 nfin=2 asej={jas(2,1)} adej={jad(2,1)} psej={jps(2,1)} pdej={jpd(2,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(2)} $ 2:3 keeps a slow input edge from skewing duty
Nmp_d5 n5 n4 vdd vdd pmos_slvt l=21e-9 nfin=3 asej={jas(3,1)} adej={jad(3,1)} psej={jps(3,1)} pdej={jpd(3,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(3)} $ 2:3 keeps a slow input edge from skewing duty
Nmn_p5_b2 n5 c2 n5_b2 vss nmos_slvt l=21e-9 nfin=2 asej={jas(2,1)} adej={jad(2,1)} psej={jps(2,1)} pdej={jpd(2,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(2)} $ switch, sized with its load
Nmp_p5_b2 n5 c2b n5_b2 vdd pmos_slvt l=21e-9 nfin=2 asej={jas(2,1)} adej={jad(2,1)} psej={jps(2,1)} pdej={jpd(2,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(2)} $ switch, sized with its load
Nmn_k5_b2 vss n5_b2 vss vss nmos_lvt l=21e-9 nfin=21 asej={jas(21,3)} adej={jad(21,3)} psej={jps(21,3)} pdej={jpd(21,3)} delvtrand={mis*agauss(0,0.015,1)/sqrt(21)} $ load, weight trimmed on the tt table
Nmp_k5_b2 vdd n5_b2 vdd vdd pmos_lvt l=21e-9 nfin=21 asej={jas(21,3)} adej={jad(21,3)} psej={jps(21,3)} pdej={jpd(21,3)} delvtrand={mis*agauss(0,0.015,1)/sqrt(21)} $ load, weight trimmed on the tt table
Nmn_d6 n6 n5 vss vss nmos_slvt l=21e-9 nfin=2 asej={jas(2,1)} adej={jad(2,1)} psej={jps(2,1)} pdej={jpd(2,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(2)} $ 2:3 keeps a slow input edge from skewing duty
Nmp_d6 n6 n5 vdd vdd pmos_slvt l=21e-9 nfin=3 asej={jas(3,1)} adej={jad(3,1)} psej={jps(3,1)} pdej={jpd(3,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(3)} $ 2:3 keeps a slow input edge from skewing duty
Nmn_p6_b2 n6 c2 n6_b2 vss nmos_slvt l=21e-9 nfin=2 asej={jas(2,1)} adej={jad(2,1)} psej={jps(2,1)} pdej={jpd(2,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(2)} $ switch, sized with its load
Nmp_p6_b2 n6 c2b n6_b2 vdd pmos_slvt l=21e-9 nfin=2 asej={jas(2,1)} adej={jad(2,1)} psej={jps(2,1)} pdej={jpd(2,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(2)} $ switch, sized with its load
Nmn_k6_b2 vss n6_b2 vss vss nmos_lvt l=21e-9 nfin=21 asej={jas(21,3)} adej={jad(21,3)} psej={jps(21,3)} pdej={jpd(21,3)} delvtrand={mis*agauss(0,0.015,1)/sqrt(21)} $ load, weight trimmed on the tt table
Nmp_k6_b2 vdd n6_b2 vdd vdd pmos_lvt l=21e-9 nfin=21 asej={jas(21,3)} adej={jad(21,3)} psej={jps(21,3)} pdej={jpd(21,3)} delvtrand={mis*agauss(0,0.015,1)/sqrt(21)} $ load, weight trimmed on the tt table

* spacer
Nmn_d7 n7 n6 vss vss nmos_slvt l=21e-9 nfin=2 asej={jas(2,1)} adej={jad(2,1)} psej={jps(2,1)} pdej={jpd(2,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(2)} $ same as loaded stages
Nmp_d7 n7 n6 vdd vdd pmos_slvt l=21e-9 nfin=3 asej={jas(3,1)} adej={jad(3,1)} psej={jps(3,1)} pdej={jpd(3,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(3)} $ same as loaded stages

* bit 3 stages
Nmn_d8 n8 n7 vss vss nmos_slvt l=21e-9 nfin=2 asej={jas(2,1)} adej={jad(2,1)} psej={jps(2,1)} pdej={jpd(2,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(2)} $ 2:3 keeps a slow input edge from skewing duty
Nmp_d8 n8 n7 vdd vdd pmos_slvt l=21e-9 nfin=3 asej={jas(3,1)} adej={jad(3,1)} psej={jps(3,1)} pdej={jpd(3,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(3)} $ 2:3 keeps a slow input edge from skewing duty
Nmn_p8_b3 n8 c3 n8_b3 vss nmos_slvt l=21e-9 nfin=4 asej={jas(4,1)} adej={jad(4,1)} psej={jps(4,1)} pdej={jpd(4,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(4)} $ switch, sized with its load
Nmp_p8_b3 n8 c3b n8_b3 vdd pmos_slvt l=21e-9 nfin=4 asej={jas(4,1)} adej={jad(4,1)} psej={jps(4,1)} pdej={jpd(4,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(4)} $ switch, sized with its load
Nmn_k8_b3 vss n8_b3 vss vss nmos_lvt l=21e-9 nfin=34 asej={jas(34,17)} adej={jad(34,17)} psej={jps(34,17)} pdej={jpd(34,17)} delvtrand={mis*agauss(0,0.015,1)/sqrt(34)} $ load, weight trimmed on the tt table
Nmp_k8_b3 vdd n8_b3 vdd vdd pmos_lvt l=21e-9 nfin=34 asej={jas(34,17)} adej={jad(34,17)} psej={jps(34,17)} pdej={jpd(34,17)} delvtrand={mis*agauss(0,0.015,1)/sqrt(34)} $ load, weight trimmed on the tt table
Nmn_d9 n9 n8 vss vss nmos_slvt l=21e-9 nfin=2 asej={jas(2,1)} adej={jad(2,1)} psej={jps(2,1)} pdej={jpd(2,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(2)} $ 2:3 keeps a slow input edge from skewing duty
Nmp_d9 n9 n8 vdd vdd pmos_slvt l=21e-9 nfin=3 asej={jas(3,1)} adej={jad(3,1)} psej={jps(3,1)} pdej={jpd(3,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(3)} $ 2:3 keeps a slow input edge from skewing duty
Nmn_p9_b3 n9 c3 n9_b3 vss nmos_slvt l=21e-9 nfin=4 asej={jas(4,1)} adej={jad(4,1)} psej={jps(4,1)} pdej={jpd(4,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(4)} $ switch, sized with its load
Nmp_p9_b3 n9 c3b n9_b3 vdd pmos_slvt l=21e-9 nfin=4 asej={jas(4,1)} adej={jad(4,1)} psej={jps(4,1)} pdej={jpd(4,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(4)} $ switch, sized with its load
Nmn_k9_b3 vss n9_b3 vss vss nmos_lvt l=21e-9 nfin=34 asej={jas(34,17)} adej={jad(34,17)} psej={jps(34,17)} pdej={jpd(34,17)} delvtrand={mis*agauss(0,0.015,1)/sqrt(34)} $ load, weight trimmed on the tt table
Nmp_k9_b3 vdd n9_b3 vdd vdd pmos_lvt l=21e-9 nfin=34 asej={jas(34,17)} adej={jad(34,17)} psej={jps(34,17)} pdej={jpd(34,17)} delvtrand={mis*agauss(0,0.015,1)/sqrt(34)} $ load, weight trimmed on the tt table

* spacer
Nmn_d10 n10 n9 vss vss nmos_slvt l=21e-9 nfin=2 asej={jas(2,1)} adej={jad(2,1)} psej={jps(2,1)} pdej={jpd(2,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(2)} $ same as loaded stages
Nmp_d10 n10 n9 vdd vdd pmos_slvt l=21e-9 nfin=3 asej={jas(3,1)} adej={jad(3,1)} psej={jps(3,1)} pdej={jpd(3,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(3)} $ same as loaded stages

* bit 4 stages
Nmn_d11 n11 n10 vss vss nmos_slvt l=21e-9 nfin=2 asej={jas(2,1)} adej={jad(2,1)} psej={jps(2,1)} pdej={jpd(2,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(2)} $ 2:3 keeps a slow input edge from skewing duty
Nmp_d11 n11 n10 vdd vdd pmos_slvt l=21e-9 nfin=3 asej={jas(3,1)} adej={jad(3,1)} psej={jps(3,1)} pdej={jpd(3,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(3)} $ 2:3 keeps a slow input edge from skewing duty
Nmn_p11_b4 n11 c4 n11_b4 vss nmos_slvt l=21e-9 nfin=4 asej={jas(4,1)} adej={jad(4,1)} psej={jps(4,1)} pdej={jpd(4,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(4)} $ switch, sized with its load
Nmp_p11_b4 n11 c4b n11_b4 vdd pmos_slvt l=21e-9 nfin=4 asej={jas(4,1)} adej={jad(4,1)} psej={jps(4,1)} pdej={jpd(4,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(4)} $ switch, sized with its load
Nmn_k11_b4 vss n11_b4 vss vss nmos_lvt l=21e-9 nfin=33 asej={jas(33,11)} adej={jad(33,11)} psej={jps(33,11)} pdej={jpd(33,11)} delvtrand={mis*agauss(0,0.015,1)/sqrt(33)} $ load, weight trimmed on the tt table
Nmp_k11_b4 vdd n11_b4 vdd vdd pmos_lvt l=21e-9 nfin=33 asej={jas(33,11)} adej={jad(33,11)} psej={jps(33,11)} pdej={jpd(33,11)} delvtrand={mis*agauss(0,0.015,1)/sqrt(33)} $ load, weight trimmed on the tt table
Nmn_d12 n12 n11 vss vss nmos_slvt l=21e-9 nfin=2 asej={jas(2,1)} adej={jad(2,1)} psej={jps(2,1)} pdej={jpd(2,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(2)} $ 2:3 keeps a slow input edge from skewing duty
Nmp_d12 n12 n11 vdd vdd pmos_slvt l=21e-9 nfin=3 asej={jas(3,1)} adej={jad(3,1)} psej={jps(3,1)} pdej={jpd(3,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(3)} $ 2:3 keeps a slow input edge from skewing duty
Nmn_p12_b4 n12 c4 n12_b4 vss nmos_slvt l=21e-9 nfin=4 asej={jas(4,1)} adej={jad(4,1)} psej={jps(4,1)} pdej={jpd(4,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(4)} $ switch, sized with its load
Nmp_p12_b4 n12 c4b n12_b4 vdd pmos_slvt l=21e-9 nfin=4 asej={jas(4,1)} adej={jad(4,1)} psej={jps(4,1)} pdej={jpd(4,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(4)} $ switch, sized with its load
Nmn_k12_b4 vss n12_b4 vss vss nmos_lvt l=21e-9 nfin=33 asej={jas(33,11)} adej={jad(33,11)} psej={jps(33,11)} pdej={jpd(33,11)} delvtrand={mis*agauss(0,0.015,1)/sqrt(33)} $ load, weight trimmed on the tt table
Nmp_k12_b4 vdd n12_b4 vdd vdd pmos_lvt l=21e-9 nfin=33 asej={jas(33,11)} adej={jad(33,11)} psej={jps(33,11)} pdej={jpd(33,11)} delvtrand={mis*agauss(0,0.015,1)/sqrt(33)} $ load, weight trimmed on the tt table

* spacer
Nmn_d13 n13 n12 vss vss nmos_slvt l=21e-9 nfin=2 asej={jas(2,1)} adej={jad(2,1)} psej={jps(2,1)} pdej={jpd(2,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(2)} $ same as loaded stages
Nmp_d13 n13 n12 vdd vdd pmos_slvt l=21e-9 nfin=3 asej={jas(3,1)} adej={jad(3,1)} psej={jps(3,1)} pdej={jpd(3,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(3)} $ same as loaded stages

* bit 4 stages
Nmn_d14 n14 n13 vss vss nmos_slvt l=21e-9 nfin=2 asej={jas(2,1)} adej={jad(2,1)} psej={jps(2,1)} pdej={jpd(2,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(2)} $ 2:3 keeps a slow input edge from skewing duty
Nmp_d14 n14 n13 vdd vdd pmos_slvt l=21e-9 nfin=3 asej={jas(3,1)} adej={jad(3,1)} psej={jps(3,1)} pdej={jpd(3,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(3)} $ 2:3 keeps a slow input edge from skewing duty
Nmn_p14_b4 n14 c4 n14_b4 vss nmos_slvt l=21e-9 nfin=4 asej={jas(4,1)} adej={jad(4,1)} psej={jps(4,1)} pdej={jpd(4,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(4)} $ switch, sized with its load
Nmp_p14_b4 n14 c4b n14_b4 vdd pmos_slvt l=21e-9 nfin=4 asej={jas(4,1)} adej={jad(4,1)} psej={jps(4,1)} pdej={jpd(4,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(4)} $ switch, sized with its load
Nmn_k14_b4 vss n14_b4 vss vss nmos_lvt l=21e-9 nfin=33 asej={jas(33,11)} adej={jad(33,11)} psej={jps(33,11)} pdej={jpd(33,11)} delvtrand={mis*agauss(0,0.015,1)/sqrt(33)} $ load, weight trimmed on the tt table
Nmp_k14_b4 vdd n14_b4 vdd vdd pmos_lvt l=21e-9 nfin=33 asej={jas(33,11)} adej={jad(33,11)} psej={jps(33,11)} pdej={jpd(33,11)} delvtrand={mis*agauss(0,0.015,1)/sqrt(33)} $ load, weight trimmed on the tt table
Nmn_d15 n15 n14 vss vss nmos_slvt l=21e-9 nfin=2 asej={jas(2,1)} adej={jad(2,1)} psej={jps(2,1)} pdej={jpd(2,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(2)} $ 2:3 keeps a slow input edge from skewing duty
Nmp_d15 n15 n14 vdd vdd pmos_slvt l=21e-9 nfin=3 asej={jas(3,1)} adej={jad(3,1)} psej={jps(3,1)} pdej={jpd(3,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(3)} $ 2:3 keeps a slow input edge from skewing duty
Nmn_p15_b4 n15 c4 n15_b4 vss nmos_slvt l=21e-9 nfin=4 asej={jas(4,1)} adej={jad(4,1)} psej={jps(4,1)} pdej={jpd(4,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(4)} $ switch, sized with its load
Nmp_p15_b4 n15 c4b n15_b4 vdd pmos_slvt l=21e-9 nfin=4 asej={jas(4,1)} adej={jad(4,1)} psej={jps(4,1)} pdej={jpd(4,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(4)} $ switch, sized with its load
Nmn_k15_b4 vss n15_b4 vss vss nmos_lvt l=21e-9 nfin=33 asej={jas(33,11)} adej={jad(33,11)} psej={jps(33,11)} pdej={jpd(33,11)} delvtrand={mis*agauss(0,0.015,1)/sqrt(33)} $ load, weight trimmed on the tt table
Nmp_k15_b4 vdd n15_b4 vdd vdd pmos_lvt l=21e-9 nfin=33 asej={jas(33,11)} adej={jad(33,11)} psej={jps(33,11)} pdej={jpd(33,11)} delvtrand={mis*agauss(0,0.015,1)/sqrt(33)} $ load, weight trimmed on the tt table

* spacer
Nmn_d16 n16 n15 vss vss nmos_slvt l=21e-9 nfin=2 asej={jas(2,1)} adej={jad(2,1)} psej={jps(2,1)} pdej={jpd(2,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(2)} $ same as loaded stages
Nmp_d16 n16 n15 vdd vdd pmos_slvt l=21e-9 nfin=3 asej={jas(3,1)} adej={jad(3,1)} psej={jps(3,1)} pdej={jpd(3,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(3)} $ same as loaded stages

* bit 5 stages
Nmn_d17 n17 n16 vss vss nmos_slvt l=21e-9 nfin=2 asej={jas(2,1)} adej={jad(2,1)} psej={jps(2,1)} pdej={jpd(2,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(2)} $ 2:3 keeps a slow input edge from skewing duty
Nmp_d17 n17 n16 vdd vdd pmos_slvt l=21e-9 nfin=3 asej={jas(3,1)} adej={jad(3,1)} psej={jps(3,1)} pdej={jpd(3,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(3)} $ 2:3 keeps a slow input edge from skewing duty
Nmn_p17_b5 n17 c5 n17_b5 vss nmos_slvt l=21e-9 nfin=4 asej={jas(4,1)} adej={jad(4,1)} psej={jps(4,1)} pdej={jpd(4,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(4)} $ switch, sized with its load
Nmp_p17_b5 n17 c5b n17_b5 vdd pmos_slvt l=21e-9 nfin=4 asej={jas(4,1)} adej={jad(4,1)} psej={jps(4,1)} pdej={jpd(4,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(4)} $ switch, sized with its load
Nmn_k17_b5 vss n17_b5 vss vss nmos_lvt l=21e-9 nfin=33 asej={jas(33,11)} adej={jad(33,11)} psej={jps(33,11)} pdej={jpd(33,11)} delvtrand={mis*agauss(0,0.015,1)/sqrt(33)} $ load, weight trimmed on the tt table
Nmp_k17_b5 vdd n17_b5 vdd vdd pmos_lvt l=21e-9 nfin=33 asej={jas(33,11)} adej={jad(33,11)} psej={jps(33,11)} pdej={jpd(33,11)} delvtrand={mis*agauss(0,0.015,1)/sqrt(33)} $ load, weight trimmed on the tt table
Nmn_d18 n18 n17 vss vss nmos_slvt l=21e-9 nfin=2 asej={jas(2,1)} adej={jad(2,1)} psej={jps(2,1)} pdej={jpd(2,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(2)} $ 2:3 keeps a slow input edge from skewing duty
Nmp_d18 n18 n17 vdd vdd pmos_slvt l=21e-9 nfin=3 asej={jas(3,1)} adej={jad(3,1)} psej={jps(3,1)} pdej={jpd(3,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(3)} $ 2:3 keeps a slow input edge from skewing duty
Nmn_p18_b5 n18 c5 n18_b5 vss nmos_slvt l=21e-9 nfin=4 asej={jas(4,1)} adej={jad(4,1)} psej={jps(4,1)} pdej={jpd(4,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(4)} $ switch, sized with its load
Nmp_p18_b5 n18 c5b n18_b5 vdd pmos_slvt l=21e-9 nfin=4 asej={jas(4,1)} adej={jad(4,1)} psej={jps(4,1)} pdej={jpd(4,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(4)} $ switch, sized with its load
Nmn_k18_b5 vss n18_b5 vss vss nmos_lvt l=21e-9 nfin=33 asej={jas(33,11)} adej={jad(33,11)} psej={jps(33,11)} pdej={jpd(33,11)} delvtrand={mis*agauss(0,0.015,1)/sqrt(33)} $ load, weight trimmed on the tt table
Nmp_k18_b5 vdd n18_b5 vdd vdd pmos_lvt l=21e-9 nfin=33 asej={jas(33,11)} adej={jad(33,11)} psej={jps(33,11)} pdej={jpd(33,11)} delvtrand={mis*agauss(0,0.015,1)/sqrt(33)} $ load, weight trimmed on the tt table

* spacer
Nmn_d19 n19 n18 vss vss nmos_slvt l=21e-9 nfin=2 asej={jas(2,1)} adej={jad(2,1)} psej={jps(2,1)} pdej={jpd(2,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(2)} $ same as loaded stages
Nmp_d19 n19 n18 vdd vdd pmos_slvt l=21e-9 nfin=3 asej={jas(3,1)} adej={jad(3,1)} psej={jps(3,1)} pdej={jpd(3,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(3)} $ same as loaded stages

* bit 5 stages
Nmn_d20 n20 n19 vss vss nmos_slvt l=21e-9 nfin=2 asej={jas(2,1)} adej={jad(2,1)} psej={jps(2,1)} pdej={jpd(2,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(2)} $ 2:3 keeps a slow input edge from skewing duty
Nmp_d20 n20 n19 vdd vdd pmos_slvt l=21e-9 nfin=3 asej={jas(3,1)} adej={jad(3,1)} psej={jps(3,1)} pdej={jpd(3,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(3)} $ 2:3 keeps a slow input edge from skewing duty
Nmn_p20_b5 n20 c5 n20_b5 vss nmos_slvt l=21e-9 nfin=4 asej={jas(4,1)} adej={jad(4,1)} psej={jps(4,1)} pdej={jpd(4,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(4)} $ switch, sized with its load
Nmp_p20_b5 n20 c5b n20_b5 vdd pmos_slvt l=21e-9 nfin=4 asej={jas(4,1)} adej={jad(4,1)} psej={jps(4,1)} pdej={jpd(4,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(4)} $ switch, sized with its load
Nmn_k20_b5 vss n20_b5 vss vss nmos_lvt l=21e-9 nfin=33 asej={jas(33,11)} adej={jad(33,11)} psej={jps(33,11)} pdej={jpd(33,11)} delvtrand={mis*agauss(0,0.015,1)/sqrt(33)} $ load, weight trimmed on the tt table
Nmp_k20_b5 vdd n20_b5 vdd vdd pmos_lvt l=21e-9 nfin=33 asej={jas(33,11)} adej={jad(33,11)} psej={jps(33,11)} pdej={jpd(33,11)} delvtrand={mis*agauss(0,0.015,1)/sqrt(33)} $ load, weight trimmed on the tt table
Nmn_d21 n21 n20 vss vss nmos_slvt l=21e-9 nfin=2 asej={jas(2,1)} adej={jad(2,1)} psej={jps(2,1)} pdej={jpd(2,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(2)} $ 2:3 keeps a slow input edge from skewing duty
Nmp_d21 n21 n20 vdd vdd pmos_slvt l=21e-9 nfin=3 asej={jas(3,1)} adej={jad(3,1)} psej={jps(3,1)} pdej={jpd(3,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(3)} $ 2:3 keeps a slow input edge from skewing duty
Nmn_p21_b5 n21 c5 n21_b5 vss nmos_slvt l=21e-9 nfin=4 asej={jas(4,1)} adej={jad(4,1)} psej={jps(4,1)} pdej={jpd(4,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(4)} $ switch, sized with its load
Nmp_p21_b5 n21 c5b n21_b5 vdd pmos_slvt l=21e-9 nfin=4 asej={jas(4,1)} adej={jad(4,1)} psej={jps(4,1)} pdej={jpd(4,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(4)} $ switch, sized with its load
Nmn_k21_b5 vss n21_b5 vss vss nmos_lvt l=21e-9 nfin=33 asej={jas(33,11)} adej={jad(33,11)} psej={jps(33,11)} pdej={jpd(33,11)} delvtrand={mis*agauss(0,0.015,1)/sqrt(33)} $ load, weight trimmed on the tt table
Nmp_k21_b5 vdd n21_b5 vdd vdd pmos_lvt l=21e-9 nfin=33 asej={jas(33,11)} adej={jad(33,11)} psej={jps(33,11)} pdej={jpd(33,11)} delvtrand={mis*agauss(0,0.015,1)/sqrt(33)} $ load, weight trimmed on the tt table

* spacer
Nmn_d22 n22 n21 vss vss nmos_slvt l=21e-9 nfin=2 asej={jas(2,1)} adej={jad(2,1)} psej={jps(2,1)} pdej={jpd(2,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(2)} $ same as loaded stages
Nmp_d22 n22 n21 vdd vdd pmos_slvt l=21e-9 nfin=3 asej={jas(3,1)} adej={jad(3,1)} psej={jps(3,1)} pdej={jpd(3,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(3)} $ same as loaded stages

* bit 5 stages
Nmn_d23 n23 n22 vss vss nmos_slvt l=21e-9 nfin=2 asej={jas(2,1)} adej={jad(2,1)} psej={jps(2,1)} pdej={jpd(2,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(2)} $ 2:3 keeps a slow input edge from skewing duty
Nmp_d23 n23 n22 vdd vdd pmos_slvt l=21e-9 nfin=3 asej={jas(3,1)} adej={jad(3,1)} psej={jps(3,1)} pdej={jpd(3,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(3)} $ 2:3 keeps a slow input edge from skewing duty
Nmn_p23_b5 n23 c5 n23_b5 vss nmos_slvt l=21e-9 nfin=4 asej={jas(4,1)} adej={jad(4,1)} psej={jps(4,1)} pdej={jpd(4,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(4)} $ switch, sized with its load
Nmp_p23_b5 n23 c5b n23_b5 vdd pmos_slvt l=21e-9 nfin=4 asej={jas(4,1)} adej={jad(4,1)} psej={jps(4,1)} pdej={jpd(4,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(4)} $ switch, sized with its load
Nmn_k23_b5 vss n23_b5 vss vss nmos_lvt l=21e-9 nfin=33 asej={jas(33,11)} adej={jad(33,11)} psej={jps(33,11)} pdej={jpd(33,11)} delvtrand={mis*agauss(0,0.015,1)/sqrt(33)} $ load, weight trimmed on the tt table
Nmp_k23_b5 vdd n23_b5 vdd vdd pmos_lvt l=21e-9 nfin=33 asej={jas(33,11)} adej={jad(33,11)} psej={jps(33,11)} pdej={jpd(33,11)} delvtrand={mis*agauss(0,0.015,1)/sqrt(33)} $ load, weight trimmed on the tt table
Nmn_d24 n24 n23 vss vss nmos_slvt l=21e-9 nfin=2 asej={jas(2,1)} adej={jad(2,1)} psej={jps(2,1)} pdej={jpd(2,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(2)} $ 2:3 keeps a slow input edge from skewing duty
Nmp_d24 n24 n23 vdd vdd pmos_slvt l=21e-9 nfin=3 asej={jas(3,1)} adej={jad(3,1)} psej={jps(3,1)} pdej={jpd(3,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(3)} $ 2:3 keeps a slow input edge from skewing duty
Nmn_p24_b5 n24 c5 n24_b5 vss nmos_slvt l=21e-9 nfin=4 asej={jas(4,1)} adej={jad(4,1)} psej={jps(4,1)} pdej={jpd(4,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(4)} $ switch, sized with its load
Nmp_p24_b5 n24 c5b n24_b5 vdd pmos_slvt l=21e-9 nfin=4 asej={jas(4,1)} adej={jad(4,1)} psej={jps(4,1)} pdej={jpd(4,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(4)} $ switch, sized with its load
Nmn_k24_b5 vss n24_b5 vss vss nmos_lvt l=21e-9 nfin=33 asej={jas(33,11)} adej={jad(33,11)} psej={jps(33,11)} pdej={jpd(33,11)} delvtrand={mis*agauss(0,0.015,1)/sqrt(33)} $ load, weight trimmed on the tt table
Nmp_k24_b5 vdd n24_b5 vdd vdd pmos_lvt l=21e-9 nfin=33 asej={jas(33,11)} adej={jad(33,11)} psej={jps(33,11)} pdej={jpd(33,11)} delvtrand={mis*agauss(0,0.015,1)/sqrt(33)} $ load, weight trimmed on the tt table

* spacer
Nmn_d25 n25 n24 vss vss nmos_slvt l=21e-9 nfin=2 asej={jas(2,1)} adej={jad(2,1)} psej={jps(2,1)} pdej={jpd(2,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(2)} $ same as loaded stages
Nmp_d25 n25 n24 vdd vdd pmos_slvt l=21e-9 nfin=3 asej={jas(3,1)} adej={jad(3,1)} psej={jps(3,1)} pdej={jpd(3,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(3)} $ same as loaded stages

* bit 5 stages
Nmn_d26 n26 n25 vss vss nmos_slvt l=21e-9 nfin=2 asej={jas(2,1)} adej={jad(2,1)} psej={jps(2,1)} pdej={jpd(2,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(2)} $ 2:3 keeps a slow input edge from skewing duty
Nmp_d26 n26 n25 vdd vdd pmos_slvt l=21e-9 nfin=3 asej={jas(3,1)} adej={jad(3,1)} psej={jps(3,1)} pdej={jpd(3,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(3)} $ 2:3 keeps a slow input edge from skewing duty
Nmn_p26_b5 n26 c5 n26_b5 vss nmos_slvt l=21e-9 nfin=4 asej={jas(4,1)} adej={jad(4,1)} psej={jps(4,1)} pdej={jpd(4,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(4)} $ switch, sized with its load
Nmp_p26_b5 n26 c5b n26_b5 vdd pmos_slvt l=21e-9 nfin=4 asej={jas(4,1)} adej={jad(4,1)} psej={jps(4,1)} pdej={jpd(4,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(4)} $ switch, sized with its load
Nmn_k26_b5 vss n26_b5 vss vss nmos_lvt l=21e-9 nfin=33 asej={jas(33,11)} adej={jad(33,11)} psej={jps(33,11)} pdej={jpd(33,11)} delvtrand={mis*agauss(0,0.015,1)/sqrt(33)} $ load, weight trimmed on the tt table
Nmp_k26_b5 vdd n26_b5 vdd vdd pmos_lvt l=21e-9 nfin=33 asej={jas(33,11)} adej={jad(33,11)} psej={jps(33,11)} pdej={jpd(33,11)} delvtrand={mis*agauss(0,0.015,1)/sqrt(33)} $ load, weight trimmed on the tt table
Nmn_d27 n27 n26 vss vss nmos_slvt l=21e-9 nfin=2 asej={jas(2,1)} adej={jad(2,1)} psej={jps(2,1)} pdej={jpd(2,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(2)} $ 2:3 keeps a slow input edge from skewing duty
Nmp_d27 n27 n26 vdd vdd pmos_slvt l=21e-9 nfin=3 asej={jas(3,1)} adej={jad(3,1)} psej={jps(3,1)} pdej={jpd(3,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(3)} $ 2:3 keeps a slow input edge from skewing duty
Nmn_p27_b5 n27 c5 n27_b5 vss nmos_slvt l=21e-9 nfin=4 asej={jas(4,1)} adej={jad(4,1)} psej={jps(4,1)} pdej={jpd(4,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(4)} $ switch, sized with its load
Nmp_p27_b5 n27 c5b n27_b5 vdd pmos_slvt l=21e-9 nfin=4 asej={jas(4,1)} adej={jad(4,1)} psej={jps(4,1)} pdej={jpd(4,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(4)} $ switch, sized with its load
Nmn_k27_b5 vss n27_b5 vss vss nmos_lvt l=21e-9 nfin=33 asej={jas(33,11)} adej={jad(33,11)} psej={jps(33,11)} pdej={jpd(33,11)} delvtrand={mis*agauss(0,0.015,1)/sqrt(33)} $ load, weight trimmed on the tt table
Nmp_k27_b5 vdd n27_b5 vdd vdd pmos_lvt l=21e-9 nfin=33 asej={jas(33,11)} adej={jad(33,11)} psej={jps(33,11)} pdej={jpd(33,11)} delvtrand={mis*agauss(0,0.015,1)/sqrt(33)} $ load, weight trimmed on the tt table

* spacer
Nmn_d28 n28 n27 vss vss nmos_slvt l=21e-9 nfin=2 asej={jas(2,1)} adej={jad(2,1)} psej={jps(2,1)} pdej={jpd(2,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(2)} $ same as loaded stages
Nmp_d28 n28 n27 vdd vdd pmos_slvt l=21e-9 nfin=3 asej={jas(3,1)} adej={jad(3,1)} psej={jps(3,1)} pdej={jpd(3,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(3)} $ same as loaded stages

* output stage
Nmn_out out n28 vss vss nmos_slvt l=21e-9 nfin=4 asej={jas(4,1)} adej={jad(4,1)} psej={jps(4,1)} pdej={jpd(4,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(4)} $ drives a clkbuf, ratio centres the duty error
Nmp_out out n28 vdd vdd pmos_slvt l=21e-9 nfin=5 asej={jas(5,1)} adej={jad(5,1)} psej={jps(5,1)} pdej={jpd(5,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(5)} $ drives a clkbuf, ratio centres the duty error

Cw_c0b c0b vss {cwire*cscale}
Cw_c1b c1b vss {cwire*cscale}
Cw_c2b c2b vss {cwire*cscale}
Cw_c3b c3b vss {cwire*cscale}
Cw_c4b c4b vss {cwire*cscale}
Cw_c5b c5b vss {cwire*cscale}
Cw_n0 n0 vss {cwire*cscale}
Cw_n1 n1 vss {cwire*cscale}
Cw_n2_b1 n2_b1 vss {cwire*cscale}
Cw_n2_b0 n2_b0 vss {cwire*cscale}
Cw_n2 n2 vss {cwire*cscale}
Cw_n3_b1 n3_b1 vss {cwire*cscale}
Cw_n3_b0 n3_b0 vss {cwire*cscale}
Cw_n3 n3 vss {cwire*cscale}
Cw_n4 n4 vss {cwire*cscale}
Cw_n5_b2 n5_b2 vss {cwire*cscale}
Cw_n5 n5 vss {cwire*cscale}
Cw_n6_b2 n6_b2 vss {cwire*cscale}
Cw_n6 n6 vss {cwire*cscale}
Cw_n7 n7 vss {cwire*cscale}
Cw_n8_b3 n8_b3 vss {cwire*cscale}
Cw_n8 n8 vss {cwire*cscale}
Cw_n9_b3 n9_b3 vss {cwire*cscale}
Cw_n9 n9 vss {cwire*cscale}
Cw_n10 n10 vss {cwire*cscale}
Cw_n11_b4 n11_b4 vss {cwire*cscale}
Cw_n11 n11 vss {cwire*cscale}
Cw_n12_b4 n12_b4 vss {cwire*cscale}
Cw_n12 n12 vss {cwire*cscale}
Cw_n13 n13 vss {cwire*cscale}
Cw_n14_b4 n14_b4 vss {cwire*cscale}
Cw_n14 n14 vss {cwire*cscale}
Cw_n15_b4 n15_b4 vss {cwire*cscale}
Cw_n15 n15 vss {cwire*cscale}
Cw_n16 n16 vss {cwire*cscale}
Cw_n17_b5 n17_b5 vss {cwire*cscale}
Cw_n17 n17 vss {cwire*cscale}
Cw_n18_b5 n18_b5 vss {cwire*cscale}
Cw_n18 n18 vss {cwire*cscale}
Cw_n19 n19 vss {cwire*cscale}
Cw_n20_b5 n20_b5 vss {cwire*cscale}
Cw_n20 n20 vss {cwire*cscale}
Cw_n21_b5 n21_b5 vss {cwire*cscale}
Cw_n21 n21 vss {cwire*cscale}
Cw_n22 n22 vss {cwire*cscale}
Cw_n23_b5 n23_b5 vss {cwire*cscale}
Cw_n23 n23 vss {cwire*cscale}
Cw_n24_b5 n24_b5 vss {cwire*cscale}
Cw_n24 n24 vss {cwire*cscale}
Cw_n25 n25 vss {cwire*cscale}
Cw_n26_b5 n26_b5 vss {cwire*cscale}
Cw_n26 n26 vss {cwire*cscale}
Cw_n27_b5 n27_b5 vss {cwire*cscale}
Cw_n27 n27 vss {cwire*cscale}
Cw_n28 n28 vss {cwire*cscale}
.ends dline
