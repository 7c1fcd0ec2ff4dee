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
   A three-stage predriver gave 11 ps pad edges, under the 15 ps limit. One slew-limited stage gives 23 to 24 ps at tt, but the spread from ss to ff was then 2.2 times and didn't fit 15 to 25 ps. A boost branch switched by bit 4 of the other side's code speeds up the edge at ss only, because only the ss calibration sets that bit.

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
   Every BSIM-CMG instance costs about 10 microseconds a Newton iteration in ngspice whatever it does, and the lane takes about 3.7 iterations a time point, so its transient follows its FinFET count times its number of time points. The first lane (1,206 FinFETs, 25 ns at a 1 ps step, Sparse) took 1,810 CPU seconds for its transient at tt in the signoff run of .ci/run. The present lane holds 1,238 FinFETs and runs 22.8 ns at a 1.5 ps maximum step, and its transient took 815, 670 and 821 CPU seconds at tt, ss and ff in `signoff sim signoff/heath.toml lane` (726 for the same tt deck in `make stepcheck CORNER=tt`). That is still over the 400 budgeted, so lane_cpu stays in signoff/pending. The static bias and DACs of the two receivers hold 416 of the 1,238 FinFETs. The levers below were measured on the tt lane with the tt codes. CPU seconds on this shared machine vary by up to 20% from run to run with its load, so each lever is also given in time points or iterations where that is the steadier figure.

KLU
   On the first 6 ns of the lane at a 1.5 ps step, Sparse took 296 CPU seconds, of which 67 went to factoring and solving, and KLU took 222, of which 15 (same 4,715 time points and 15,000 iterations). The lane deck and its starting-point runs ask for KLU. Runs with .noise keep Sparse because KLU breaks them.

Operating point
   The lane's operating point failed direct Newton and gmin stepping and converged only by source stepping, in about 2,300 iterations and 30 CPU seconds under KLU (92 under Sparse in the profile of the first lane). The bench now solves three blocks alone, each with 75 ohm to VTT on its pads: both transmitters with their inputs at their starting levels, both receivers held clear, and the strobe buffer with the deserializer held in reset. Every node voltage that a source does not fix goes to the lane as a .nodeset, and the lane's operating point then converges in 8 iterations. The three runs take 9 to 14 CPU seconds in the same bench run (ss and tt), and nothing is kept between runs.

Deserializer operating point
   The deserializer's .op failed by every stepping method, because its dynamic latches and the delay line's switched load nodes float at DC. A 1 Gohm shunt on every node made it converge, but it left stack and storage nodes up to 0.6 V from the lane's own solution, and the lane still needed source stepping from there. Taken as the first point of a 1 ps transient, the same deck converges by source stepping, so every block's operating point is taken that way.

Nodesets under KLU
   A .nodeset on a node that only a voltage source touches has no matrix entry under KLU, and ngspice stopped the run. The nodes inside a device (named with #) can't take a nodeset at all. The starting point leaves out both kinds.

Maximum step
   A 5 ps maximum step aborted at 3.9 ns with timestep too small, after repeated singular matrices in the strobe's last mux stage. With pwl and pulse bench sources, a 2 ps step cut the transient from 1,112 to 726 CPU seconds, but it moved the sampler clock 2.1 ps later and the latch outputs 0.5 ps later, so the sampling position moved by 1.6 ps against the 1 ps allowed. On the first 6 ns, tightening trtol to 1 still left 1.3 ps of that shift, so the error is outside the truncation-error control, and Gear integration left 2.1 ps. A 1.5 ps step keeps every compared figure within its limit at tt (doc/stepcheck_tt.txt: sampling position 0.72 ps, tap peaks 0.24 mV, eye width 0.02 ps, same errors) and takes 726 CPU seconds against 989 at 1 ps. Looser abstol, vntol and reltol moved the iterations by under 3%.

Bench source breakpoints
   ngspice puts a time point on every corner of a pwl or pulse source and cuts its step tenfold after each, and the lane's clocks, word inputs, controls and aggressors have about 60 corners a nanosecond. The bench sources are now behavioural sources with the same trapezoids and tables, which set no breakpoints. On the first 6 ns at a 1.5 ps step this cut the time points from 4,715 to 4,009 and the iterations from 15,004 to 13,089, and the whole lane now runs at its maximum step (15,193 time points in 22.8 ns). The pwl() table of a behavioural source extrapolates its last segment, which a unit test caught at -26 V by 1 ns, so each table repeats its last level at 1 s.

Strobe transmitter
   A 0101 strobe at the full rate is the 4 GHz clock, so the strobe transmitter (slice/strobe_tx.sp) is the last mux2 stage and its driver. The stage sends a gate from a bench source while ck4 is high and ground while it is low, and the gate moves in the middle of a ck4 low phase before the preamble ends and after the postamble. It replaces a copy of the whole mux tree and has 84 FinFETs fewer. At the pads the strobe's edges lead the data's by 1.4 ps at tt, 0.7 ps at ss and 1.0 ps at ff (strobe_skew_ps of the lane bench).

Burst length
   The idle word is gone. The run starts from the idle operating point with both pads driven low, so the 16 UI preamble is counted at the pads from time 0 and the first strobe edge leaves them at 2.03 ns. The latches and dividers are released 8 UI before the first strobe pulse reaches the receiver. The run stops when the last postamble pulse reaches the receiver, 1.9 ns after the word clock edge that reads the last data word at tt. The run is 22.8 ns against 25.

Receiver loads
   The comparator and latch outputs carried no wire load in the lane, and the synchronisers that the trim loop reads were missing, so the latch was set through less load than on the comparator bench. slice/rx.sp now puts a wire load on outp, outn, q and qb, and a sampler on each comparator output as the first synchroniser flop, as on the comparator bench. The flops are clocked by a 500 MHz bench clock through 50 ohm. This added 88 FinFETs, and the lane still gives 0 errors with an eye of 0.860 UI at tt (0.857 UI in the first lane).

Strobe buffer load
   The strobe buffer was loaded by one capacitor from a tt table value. The lane and its delay search now use heath_strobe, which loads the buffer with the seven other delay lines' input stages and their wire loads. The strobe path delay at codes 0 and 63 moved by at most 0.7 ps at every corner (119.4 and 350.3 ps at tt), and the delay codes stayed 19, 6 and 28 at tt, ss and ff.

Strobe delay across a period
   The first deskew search paired each strobe edge with the next sampler clock edge, which at code 63 (350 ps at tt, more than a 250 ps strobe period) belonged to the previous strobe edge, so the delay line looked non-monotonic. The search now pairs the n-th rising edges of the strobe and the sampler clock, counted from a strobe that starts at rest.

Test run time
   pytest took over ten minutes while lanes ran beside it, because numpy's linear algebra started a thread for every core in the channel model's tests. The Makefile sets one thread a process, and the tests take about 11 seconds.
