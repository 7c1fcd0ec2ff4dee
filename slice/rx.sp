.subckt heath_rx pad clr sck sckb tp0 tp1 tp2 tp3 tp4 tn0 tn1 tn2 tn3 tn4 up0 up1 up2 up3 dn0 dn1 dn2 dn3 outp outn q qb syncp syncn vdd vss mis=0

* pad and coupling
Xpad pad vss pad mis={mis}
Cac pad tap_ac {200f*cscale}
Rac tap_ac cm {40k*rscale}

* bias and thresholds
Xbias cm ibias0 ibias1 ibias2 ibias3 vdd vss rxbias mis={mis}
Xdac_up cm ref_up up0 up1 up2 up3 ibias2 vdd vss thdac_up mis={mis}
Xdac_dn cm ref_dn dn0 dn1 dn2 dn3 ibias3 vdd vss thdac_dn mis={mis}

* reference decoupling
* The input pair's gate charge kicks a reference by several millivolts during a pulse,
* so each one is held by its own capacitor.
Cref_up ref_up vss {100f*cscale}
Cref_dn ref_dn vss {100f*cscale}

* comparators and latch
Xcomp_p tap_ac ref_up tp0 tp1 tp2 tp3 tp4 ibias0 outp vdd vss comparator mis={mis}
Xcomp_n ref_dn tap_ac tn0 tn1 tn2 tn3 tn4 ibias1 outn vdd vss comparator mis={mis}
Xlatch outp outn clr q qb vdd vss rslatch mis={mis}

* trim synchronisers
* The first flop of each synchroniser that the trim loop reads, clocked by the 500 MHz core
* clock. The sampler serves as that flop, as on the comparator bench, so each comparator
* drives the same load here. Its falling-edge half is unused.
Xsync_p outp sck sckb syncp syncp_fall vdd vss sampler mis={mis}
Xsync_n outn sck sckb syncn syncn_fall vdd vss sampler mis={mis}

* wire loads
Cw_tap_ac tap_ac vss {cwire*cscale}
Cw_cm cm vss {cwire*cscale}
Cw_ref_up ref_up vss {cwire*cscale}
Cw_ref_dn ref_dn vss {cwire*cscale}
Cw_ibias0 ibias0 vss {cwire*cscale}
Cw_ibias1 ibias1 vss {cwire*cscale}
Cw_ibias2 ibias2 vss {cwire*cscale}
Cw_ibias3 ibias3 vss {cwire*cscale}
Cw_outp outp vss {cwire*cscale}
Cw_outn outn vss {cwire*cscale}
Cw_q q vss {cwire*cscale}
Cw_qb qb vss {cwire*cscale}
Cw_syncp syncp vss {cwire*cscale}
Cw_syncn syncn vss {cwire*cscale}
Cw_syncp_fall syncp_fall vss {cwire*cscale}
Cw_syncn_fall syncn_fall vss {cwire*cscale}
.ends heath_rx
