Design notes
============

Each note gives a design failure met while building the slice, its cause and its fix, grouped by block. Figures name the run that made them.

Channel
-------

Coupler impedances
   The plan gave Z0e = 130 ohm and Z0o = 43.3 ohm for Kb = 0.25. That pair has k = 0.5 and Kb = k/2 only in the weak-coupling limit. The exact backward step on 75 ohm lines is (Z0e - 75)/(Z0e + 75), which is 0.268 for 130 ohm, and a lossless single coupler built that way gave 0.269 in ngspice. The couplers are now 125 ohm and 45 ohm (sqrt(Z0e Z0o) = 75 ohm), which gives 0.251 in the same run (tests/test_channel.py, Kb case).

Ladder run time
   The first ladder had 2.5 ps cells and a loss section every 10 ps, about 6,200 equations, and took 211 CPU seconds for 25 ns. Neighbouring cells now share a small mutual inductance, so 5 ps cells hold the phase to about 18 GHz, and the loss is lumped in symmetric sections every 100 ps. Both subcircuits take 40.5 CPU seconds for 25 ns at a 1 ps step.

Loss-section reflections
   Evenly spaced loss sections reflected in step and added up to 2 dB of error near 20 GHz. Each section's loss is now split evenly between its series and shunt branches, and the sections are symmetric.

Far-end crosstalk of the couplers
   The first inductance and capacitance matrices of the coupler sections did not give every mode the same velocity, and far-end crosstalk was 0.0146 of the aggressor step. The uniform-medium form brought it to about 0.010 lossless. What remains comes from the junctions between coupler and plain line, and in the lossy channel it is 0.6% of the step (2 mV at tap 4).

Receiver load on the taps
   Every tap carried 5 fF for its receiver. An .ac of heath_rx at its pad, less a bare pad (python3 -m heath.rxload CORNER), gives at 4 GHz a series 9.22 fF and 605 ohm at tt, 8.02 fF and 698 ohm at ss and 10.10 fF and 574 ohm at ff. That is less than the 10 to 13 fF estimated for ss before the run. The equivalent capacitance moves by under 2% from 3 to 8 GHz (8.07 to 7.91 fF at ss), and a series RC keeps the tap free of DC like the real coupling capacitor. The pulse bench now places heath_rx at tap4, with zero trims and both thresholds at code 8, and every other tap carries the series RC that the including deck sets from the same .ac at its corner (rx_tap_f and rx_tap_ohm). The generator calibrates the loss with the tt equivalent on couplers 1 to 3, which moved the ladder's values by under 0.1%. With this load and the slew-coded driver the smallest pulses at ss are 55.2 and 56.8 mV, against 56.3 and 57.8 mV before (pulse bench).

Sizing tables
-------------

Numeric transconductance in weak inversion
   A one-sided derivative of the drain current was noisy below about 1 nA a fin, where ngspice's 1 pA current tolerance dominates. The tables now hold the model's own gm, and the numeric derivative is kept as a check above 0.1% of full current.

Transmitter
-----------

Clocked-inverter select in mux2
   Charge sharing in the stacked clocked-inverter select gave 5.3 ps of data-dependent jitter at tt. The select is now a transmission gate fed by equal inverters on both inputs, and the final stage shows 0.86 ps at tt and 0.48 ps at ss (144-bit PRBS7 into a 75 ohm line).

Fully retimed mux2
   Three latches in every mux2 cost 115 CPU seconds for 19 ns of the transmitter. One latch on d1 with a keeper is enough because each stage's inputs only change while its clock is low, and the cell has 14 devices.

Predriver edge rate
   A three-stage predriver gave 11 ps pad edges, under the 15 ps limit, and one slew-limited stage gave 23 to 24 ps at tt but spread 2.2 times from ss to ff. A boost branch switched by impedance code bit 4 then tracked the code and not the edge. A typical die at 105 C and 0.665 V calibrates to 14 and 13, got no boost and gave 28 ps, code 16 jumped to 12 ps, and codes 15 and 16 together gave 17 ps rising against 27 ps falling. The predriver now has a 2-bit slew code of its own (sl0, sl1), and no impedance bit reaches it. Calibration runs a short pattern through the last mux2 and the driver into the 75 ohm reference at every slew code from 0 upwards, and keeps the code whose farthest edge lies closest to 20 ps (heath/zq.py). Into the reference the chosen code gives 18.1 to 21.5 ps at tt, ss and ff (driver bench).

Slew code steps
   Binary branches on sl0 and sl1 of 5 and 10 fins beside a 6-fin code 0 branch raised the predriver's strength by 1.5, 1.3 and 1.2 times from code to code. ff at 105 C and 0.665 V then fell between codes, at 21.5 to 24.9 ps on code 0 and 16.2 to 18.0 ps on code 1 (python3 benches/tx_dev.py slew). Branches of 4 and 9 fins, with the pull-down side's code 0 branch one fin weaker, put every corner and crossing within 2 ps of 20 ps at its chosen code. A third branch that only code 3 turned on was tried for ss and then dropped, because it left ss with rscale and cscale 0.8 between 16.9 to 17.5 ps on code 3 and 21.1 to 22.7 ps on code 2, and the channel's reflections carried code 2 there to 26.7 ps at the pad (tx bench, --at rscale=0.8 --at cscale=0.8).

Pad edges and jitter in the channel
   Into the channel the pad's mid-level crossings spread by 3.7 to 5.9 ps at tt, ss and ff (tx bench), against 0.98 ps at tt into a 75 ohm resistor (python3 benches/tx_dev.py load tt --load resistor). Each high-impedance tap reflects its coupled pulse, which couples back onto the mainline and reaches the driver pad 950 to 1550 ps after every edge as a bump of about 10 mV. The lossy line adds a creep of 7 mV after a long run (a 0.35 V step from an ideal 75 ohm source into heath_channel). These waves add to the pad voltage whatever the driver does, and at tt they widen the pad edges from 19.9 to 21.4 ps into the reference to 18.0 to 23.8 ps. While the driver switches, its impedance is far from 75 ohm, so it also reflects part of them into the launched wave. The tx bench therefore also prints the launched wave, (v + 75 i)/2 at the line's input, and the last mux2's own jitter (0.3 to 1.1 ps over the corners and crossings). The last mux2 meets its 3 ps, but the jitter row on the pad is not met and stays in signoff/pending.

tx bench run time
   The first tx bench took 285 CPU seconds at tt, most of it in heath_rx at tap4, and Sparse's pivoting tripled the factor time at ff. tap4 now carries a pad and the receiver's series RC, which moved no figure by more than 0.12 ps at tt against heath_rx there (python3 benches/tx_dev.py load tt --load receiver, whose transient alone took 183 CPU seconds). The maximum step is 2 ps, which moved no figure by more than 0.06 ps against 1 ps (python3 benches/tx_dev.py load tt --step-ps 1), and the deck uses KLU, which gave the same figures at ff. The bench takes 68 to 87 CPU seconds at tt, ss and ff.

Driver code range
   A base of 26 unit legs gave a 4.02% step and put the ff calibration at code 1. A base of 27 legs, a larger resistor share and a slightly weaker unit leg give steps of at most 3.87% and codes from 2 (ff) to 23 (ss).

Lossless line in the mux bench
   A lossless T line load stopped ngspice with "timestep too small". The line now carries rel=10.

Receiver
--------

Trim compression
   With 4-fin PMOS steering switches the full trim code gave 11 mV, not 27, because the switches starved the trim current at a source-gate voltage of about 0.35 V. The switches are now 16 fins, and each binary leg is switched at its source.

Trim step at ss
   The first trim step was 1.4 mV at ss, because the first stage's transconductance was higher than the hand estimate. A 4-fin bias diode (least significant leg at half the reference) and a 108-fin first-stage tail give 1.78 mV at ss.

Reference kick-back
   The input pair's gate charge moved the threshold reference by about 5 mV during a pulse. A 100 fF capacitor on each reference in slice/rx.sp holds it to 1.7 mV with the real 2.9 kohm DAC output.

Bias and DAC run time
   The first unary DAC with 32-high stacks had about 1,650 devices in its bench and took 14 s an operating point. The DACs became degenerated 4-stacks in a 2+2 segmented arrangement, with 70 (up) and 58 (dn) devices and 80 in rxbias. A lane still spends a third of its time in these static cells, because every BSIM-CMG instance costs about 31 microseconds a time point whatever it does.

DC code sweeps
   A DC sweep across codes failed to converge whenever a logic level flipped. The dac bench runs one operating point per code and starts each seed from the nominal solution of the same code.

Error amplifier at ss
   A PMOS-input error amplifier in rxbias drove a deep weak-inversion mirror into its own source node at ss and left the sense node 40 mV off. It is now an NMOS-input amplifier, with the mirror sized so its gate sits near 0.3 V. Unequal load drain voltages gave a systematic offset of 2 to 4 mV, which degenerated loads brought under 0.2 mV.

Up-DAC step
   The up step was 1% low because of the output conductance of the fixed top source. The up reference resistor is 1% larger than the down one.

Bias start-up ringing
   The bias rang with a 20% overshoot at start-up at ff. A 1 pF capacitor from vdd to the mirror gate removes it.

Mismatch seeds under sign-off
   Every seed of the first dac bench drew the same mismatch under signoff, because the sign-off header carries `.option seed=1` and ngspice keeps the first seed option it reads. The bench drops that line before adding its own.

Lane
----

Simulation cost
   The plan budgeted about one CPU second a bit for the lane. Every BSIM-CMG instance costs about 31 microseconds a time point in ngspice whatever it does (a chain of 100 FinFETs took 6.6 CPU seconds for 2 ns at a 1 ps step, and tolerances and solver options moved that by under 15%). The lane holds about 1,200 FinFETs and runs about 25,000 time points, so the lane at tt took 1,810 CPU seconds for its transient in the signoff run of .ci/run. The burst was cut to one idle word and the run stops 0.4 ns after the last strobe pulse reaches the receiver. The largest remaining share is the static bias of the two receivers (416 devices), which is the next place to cut.

Strobe delay across a period
   The first deskew search paired each strobe edge with the next sampler clock edge, which at code 63 (350 ps at tt, more than a 250 ps strobe period) belonged to the previous strobe edge, so the delay line looked non-monotonic. The search now pairs the n-th rising edges of the strobe and the sampler clock, counted from a strobe that starts at rest.

Test run time
   pytest took over ten minutes while lanes ran beside it, because numpy's linear algebra started a thread for every core in the channel model's tests. The Makefile sets one thread a process, and the tests take about 11 seconds.
