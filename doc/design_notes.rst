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
   The plan budgeted about one CPU second a bit for the lane. Every BSIM-CMG instance costs about 31 microseconds a time point in ngspice whatever it does (a chain of 100 FinFETs took 6.6 CPU seconds for 2 ns at a 1 ps step, and tolerances and solver options moved that by under 15%). The lane holds about 1,200 FinFETs and runs about 25,000 time points, so the lane at tt took 1,810 CPU seconds for its transient in the signoff run of .ci/run. The burst was cut to one idle word and the run stops 0.4 ns after the last strobe pulse reaches the receiver. The largest remaining share is the static bias of the two receivers (416 devices), which is the next place to cut.

Strobe delay across a period
   The first deskew search paired each strobe edge with the next sampler clock edge, which at code 63 (350 ps at tt, more than a 250 ps strobe period) belonged to the previous strobe edge, so the delay line looked non-monotonic. The search now pairs the n-th rising edges of the strobe and the sampler clock, counted from a strobe that starts at rest.

Test run time
   pytest took over ten minutes while lanes ran beside it, because numpy's linear algebra started a thread for every core in the channel model's tests. The Makefile sets one thread a process, and the tests take about 11 seconds.

Block runs for the model
------------------------

Noise read at the comparator output
   The first noise run took .noise at the comparator output with the input at its trip point and gave 0.063 mV rms at tt. There the CMOS output buffer sits at mid-rail with a gain of about 1.2e5 and a pole near 0.4 GHz, which narrows the band that the integral covers, although the comparator never works there in operation. The run now reads the noise at o3, the last linear stage, and gives 0.293 mV at tt, as the comparator design bench does (heath.blocks.noise_run at tt).

Noise spectrum not written
   spice.run writes only the last plot of a run, which for .noise holds the integrals and not the spectrum, so the first noise run had nothing to integrate. heath/blocks.py runs its noise deck with a control block that writes the spectrum plot, with the same log checks.

Trip points by a DC sweep
   A .dc sweep of 400 points through the trip points of two comparators cost 9.4 CPU seconds at tt, because Newton needs many iterations a point next to the comparator's gain. Each comparator now drives its own input from its output in negative feedback, and one operating point settles it at its trip point: 2.4 CPU seconds, and a trim step of 1.553 mV against 1.550 mV from the sweep. The same loop failed to converge at 4 of 8 seeds with mismatch, so the raw offsets stay on the comparator bench's ramp (heath/offset.py).

Floating wire loads in the clock path
   The strobe runs keep only the stages of heath_deser that load the strobe or the sampler clock. The first cut kept the wire loads of the 1 GHz nets that only the removed stages used, and a capacitor alone on a node made the operating point fail with a singular matrix. Those wire loads are now removed with their stages.

Time step in the delay line
   A maximum step of 2, 3 and 5 ps moved the strobe path delay at code 0 by 2.0, 5.1 and 12.5 ps against 1 ps, and at code 63 by under 3 ps, at tt. A step of 0.5 ps moved code 0 by another 0.5 ps. The strobe and aperture runs use 1 ps, as the lane does.

Start from rest in the strobe runs
   A start from rest (uic) skips an operating point that costs several seconds, but at power-up a wave ran through every delay line and reached the sampler clock 165 to 185 ps later, where it was counted as a strobe edge. The strobe runs start from an operating point. The aperture runs hold no delay line, start from rest and wait 100 ps.

Breakpoints of the pulse source
   The comparator runs first forced the pad with a pwl source holding the channel's pulse at 1 ps. Every corner of a pwl source is a breakpoint, after which ngspice cuts its step to a tenth, and one run of three pulses took 6,550 time points for 1.8 ns (30 CPU seconds). The pulse is now sampled at 4 ps and applied through a behavioural source, which cuts another third for overdrives within 0.07 mV and delays within 0.2 ps of the pwl source.

Model
-----

Disturbance on any bit without a transition
   The first model counted as a disturbance every excursion in the window of a bit without a transition, as the first definition of eye height read. At ss the isolated pulse at the comparator input is 96 ps wide at half its peak, with a slow dielectric tail, so a rising pulse is still at 37 mV where the next bit's window starts. On a bit that stays high that tail is harmless, yet it made the largest disturbance 37 mV against a threshold of 23 mV, and no delay code passed (model bench on the first block runs at ss). A positive excursion can only flip the latch on a low bit and a negative one on a high bit, so only those bits count now.

Next pulse's skirt in a quiet bit's window
   With that fix the model's threshold windows at ss began at code 4 or 5, while PRBS7 sweeps of the plant built from the same block runs passed from code 1 or 2. The window of a quiet low bit took in the leading skirt of a rising pulse in the next bit (about 5 mV), which is an early arrival of a true pulse and not a false set. A quiet bit must now be followed by another quiet bit, and the disturbance at ss fell from 9.5 mV to 4.4 mV, of which 4.1 mV is crosstalk.

Crosstalk responses taken for truncated runs
   The model rejects a response that has not settled over its last 50 ps, as a sign of a truncated run. A neighbour's response at the victim's comparator input peaks at only 1.7 mV and carries a ripple of 0.1 to 0.15 mV, 7% of that peak, so the check failed on the first block runs at ss. Crosstalk is now judged against 1% of the victim's pulse peak.

Data path of zero delay
   The model required a positive delay from the data latch to the sampler input. The latch output is the sampler's d net itself, so the block runs measure 0 ps, and a delay of zero is now accepted.

Logic
-----

Burst length after the burst
   A test burst of one word read as failed although its one word arrived without an error. Each lane compared its count of checked words with the sequencer's burst length, which returns to the training length as soon as the test burst ends. The framer now holds the length from the start of each burst, and the lanes and FIFOs take it from there. Seen in the logic bench, case burst_one_word, on a development plant built from synthetic responses before the plant files existed.

Interval written during a deskew
   The deskew_repeat case set INTERVAL to 1, waited for the repeat to start and then wrote 0, which the registers refused with pslverr because every write was refused while busy. Only code, driver and burst registers are now locked while the sequencer is busy, and CTRL and INTERVAL can be written at any time.

Icarus 13 and the RTL
   Icarus 13 rejects packed array parameters, a signal named global (a keyword of SystemVerilog), a part-select of a packed element indexed by a loop variable, and an enum assigned from a conditional expression. The PRBS seeds are therefore a function of the lane, the gearbox and framer take bytes through generate assigns, and enum states are assigned in if statements. Verilator 5 lints the same files with -Wall and no waiver.

Two open-ended delay runs
   On the development plant at tt, DQ1 passed delay codes 0 to 27 and 35 to 63 at the trained thresholds. Both runs touch an end of the sweep, so the longest (35 to 63, centre 49) was kept, while the model's window for the bit is the run 0 to 27. Both are passing runs. The bench now accepts a delay outside the model's window when both strobe edges keep setup and hold at that code in the bit's own model, and it checks every kept delay against the centre that its own comparison of each burst gives.
