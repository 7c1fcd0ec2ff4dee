.subckt heath_rx pad clr clamp sck sckb tp0 tp1 tp2 tp3 tp4 tn0 tn1 tn2 tn3 tn4 up0 up1 up2 up3 dn0 dn1 dn2 dn3 outp outn q qb syncp syncn vdd vss mis=0 pads=1

* pad and coupling
Xpad pad vss pad mis={mis} share={pads}
Cac pad tap_ac {200f*cscale}
Rac tap_ac cm {40k*rscale}

* input clamp
* clamp holds tap_ac at cm while the pin's own driver is enabled and for a hold time after it
* lets go. The switch is a PMOS alone because cm sits only about 0.25 V under vdd, where an NMOS
* barely conducts. The dummy turns on as the switch turns off and takes back the charge that
* the switch's channel and gate overlap leave on tap_ac.
Nclamp_inv_p clampb clamp vdd vdd pmos_lvt l=21e-9 nfin=2 asej={jas(2,1)} adej={jad(2,1)} psej={jps(2,1)} pdej={jpd(2,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(2)} $ switch gate edge in about 20 ps
Nclamp_inv_n clampb clamp vss vss nmos_lvt l=21e-9 nfin=2 asej={jas(2,1)} adej={jad(2,1)} psej={jps(2,1)} pdej={jpd(2,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(2)} $ switch gate edge in about 20 ps
Nclamp_late_p clamp_late clampb vdd vdd pmos_lvt l=21e-9 nfin=2 asej={jas(2,1)} adej={jad(2,1)} psej={jps(2,1)} pdej={jpd(2,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(2)} $ dummy gate falls once the switch is off
Nclamp_late_n clamp_late clampb vss vss nmos_lvt l=21e-9 nfin=2 asej={jas(2,1)} adej={jad(2,1)} psej={jps(2,1)} pdej={jpd(2,1)} delvtrand={mis*agauss(0,0.015,1)/sqrt(2)} $ dummy gate falls once the switch is off
Nclamp_p tap_ac clampb cm vdd pmos_lvt l=21e-9 nfin=48 asej={jas(48,8)} adej={jad(48,8)} psej={jps(48,8)} pdej={jpd(48,8)} delvtrand={mis*agauss(0,0.015,1)/sqrt(48)} $ Cac settles to 0.1 mV in 0.85 ns at ss, even fingers for a shared drain
Nclamp_dummy tap_ac clamp_late tap_ac vdd pmos_lvt l=21e-9 nfin=22 asej={jas(22,2)} adej={jad(22,2)} psej={jps(22,2)} pdej={jpd(22,2)} delvtrand={mis*agauss(0,0.015,1)/sqrt(22)} $ a little under half the switch, injection within 0.1 mV at every corner

* clamp charge store
* A pad step moves Cac's charge into cm through the clamp, and rxbias restores cm in about 5 ns
* against its own 1 pF. tap_ac would lag cm by millivolts after the release, so cm is held here
* by ten times that capacitance.
Ccm_hold cm vss {9p*cscale} $ cm kick of 3 mV for a VDD/4 step, 0.1 mV of drift in 1 ns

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
Cw_clampb clampb vss {cwire*cscale}
Cw_clamp_late clamp_late vss {cwire*cscale}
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
