.subckt heath_tx d0 d1 d2 d3 d4 d5 d6 d7 ck1 ck1b ck2 ck2b ck4 ck4b oe pu0 pu1 pu2 pu3 pu4 pd0 pd1 pd2 pd3 pd4 sl0 sl1 sl2 pad vdd vss mis=0
* 1 GHz stage
* Every mux2 sends d0 while its clock is high and then d1, latched at the falling edge,
* while it is low, so its inputs may change only while its clock is low. d0 to d7 therefore
* change once a ck1 period, after ck1 falls and at least 40 ps before it rises (nominally
* 250 ps before). The serial order is d0 first and d7 last.
Xs1a d0 d4 ck1 ck1b s1a vdd vss mux2 mis={mis}
Xs1b d2 d6 ck1 ck1b s1b vdd vss mux2 mis={mis}
Xs1c d1 d5 ck1 ck1b s1c vdd vss mux2 mis={mis}
Xs1d d3 d7 ck1 ck1b s1d vdd vss mux2 mis={mis}

* 2 GHz stage
* ck2 rises 140 ps after every ck1 edge, so the stage 1 outputs change in the middle of ck2 low.
Xs2a s1a s1b ck2 ck2b s2a vdd vss mux2 mis={mis}
Xs2b s1c s1d ck2 ck2b s2b vdd vss mux2 mis={mis}

* 4 GHz stage and driver
* ck4 rises 80 ps after every ck2 edge. In a bench that starts at t = 0 with ck1 rising at
* 0.5 ns + k ns, ck2 rises at 0.64 ns + k * 0.5 ns and ck4 at 0.72 ns + k * 0.25 ns. The word
* held at the ck1 rise at 0.5 ns + k ns is sent from ck4's rise at 0.72 ns + k ns onwards.
Xs4 s2a s2b ck4 ck4b ser vdd vss mux2 mis={mis}
Xdrv ser oe pu0 pu1 pu2 pu3 pu4 pd0 pd1 pd2 pd3 pd4 sl0 sl1 sl2 pad vdd vss driver mis={mis}
Xpad pad vss pad

Cw_s1a s1a vss {cwire*cscale}
Cw_s1b s1b vss {cwire*cscale}
Cw_s1c s1c vss {cwire*cscale}
Cw_s1d s1d vss {cwire*cscale}
Cw_s2a s2a vss {cwire*cscale}
Cw_s2b s2b vss {cwire*cscale}
Cw_ser ser vss {cwire*cscale}
.ends heath_tx
