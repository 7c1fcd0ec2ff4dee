Design review
=============

The plan was read by reviewers who had no part in it, with only the specification, the locked limits and the plan, and each finding below was worked through the plan's own numbers. Findings R1 to R10 came from the first reading and are fixed in the plan. Findings S1 to S6 came from a second reading of the plan and the specification, and nothing was simulated for them when they were found. The last column names the test or run that covers each finding. A finding whose test or run does not exist yet is marked "not covered yet" and stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Only 45 to 55% of the channel's step arrives within the coupler's 50 ps at the slow corner, so a matched tap sees about 36 to 40 mV and the worst PRBS7 pulse 25 to 30 mV, leaving 2 to 6 mV of voltage margin.
     - blocks the voltage margin and training
     - The pad is left at high impedance, so the pulse doubles (about 68 mV isolated, 56 mV worst). The budget is rebuilt from the channel's own step response, and the 5 dB includes couplers 1 to 3.
     - pulse bench (rise_mv, fall_mv) at ss. Model bench (margin_mv) at ss.
   * - R2
     - Reading "25% coupling" as the coupler's coupling factor gives Kb = 0.125 and an isolated pulse of 19 mV, under the 30 mV pulse row.
     - blocks the pulse rows
     - Kb = 0.25 is the backward step ratio (Z0e = 130 ohm, Z0o = 43.3 ohm, 25 ps).
     - tests/test_channel.py: a lossless isolated transition gives Kb times the step at a matched port, and the generated pulse matches an FFT of its S21.
   * - R3
     - Mainline coupling of 0.05 inductive and 0.03 capacitive over 700 ps gives about 21 mV of far-end crosstalk per aggressor and moves data edges by about 15 ps each way.
     - blocks both margins
     - Stripline mainlines with equal inductive and capacitive coupling of 0.04, so far-end crosstalk cancels. Crosstalk is taken from the model's aggressor responses.
     - tests/test_channel.py (near-end and far-end crosstalk). Lane with both aggressors switching at tt, ss and ff. Model bench at ss, with both neighbours' measured responses at their worst alignment.
   * - R4
     - A 2.8 mV step that follows VDD is 2.66 mV at 0.665 V, so code 15 is 39.9 mV, under the 40 mV span row.
     - blocks dac_span
     - Step 2.9 mV at typical, 2.76 mV and a 41.3 mV span at the slow corner. The fast-corner step of about 3.05 mV is stated in the datasheet.
     - dac bench at ss (span_mv, step_max_mv, step_min_mv).
   * - R5
     - The voltage budget had no line for the comparator's own overdrive, and a 50 ps pulse that must exceed threshold by 10 mV for 30 ps left under 1 mV of margin.
     - blocks the voltage margin
     - An overdrive line in the budget. The comparator is specified on the worst pattern's pulse, and the model takes the least overdrive that sets the latch for each pulse width.
     - Comparator design bench (least overdrive against pulse width). The block runs for the model (heath/blocks.py) measure the least overdrive at 0.75, 1 and 1.3 times the channel's own pulse width at every corner. Model bench (margin_mv) at ss, with the least overdrive for the worst pattern's pulse width.
   * - R6
     - The deskew sweep spans more than one UI, so it holds two passing runs, and centring between the first and last passing code lands in the closed region.
     - blocks lane errors
     - Keep the longest passing run. A run that touches code 0 or 63 is open-ended and loses to a closed one. The delay line reaches at least 190 ps at the fast corner.
     - Lane at every corner. Logic bench, case deskew_two_runs: a deskew on the ff plant, where bits have two passing runs and one of them is cut at code 63, keeps the centre of the closed run.
   * - R7
     - One divider chain clocked all eight demultiplexers while each sampler ran from its own delay line, so a delay sweep moved sampler outputs against a fixed demultiplexer edge.
     - blocks lane errors
     - Each bit's sampler, demultiplexer and dividers run from its own delayed strobe, and each bit's words enter the core through its own FIFO.
     - The lane's deserializer (slice/deser.sp) runs from its own delayed strobe. A recorded sweep of one bit's delay code: not covered yet.
   * - R8
     - A four-entry FIFO written and read once a cycle through two-flop synchronisers sees itself full and drops one word in five, and starts each burst with stale pointers.
     - blocks the logic rows
     - Eight entries a bit, pointers reset while idle, reading from four words in, overflow and underflow flags.
     - Logic bench, case fifo_phase_sweep: every bit's word clock stepped over the core cycle in 16 steps of 125 ps, with a 16-word burst at each step, checks every word received and both FIFO flags.
   * - R9
     - With no postamble the last strobe edge never makes the word-clock edges for the last word, and releasing the line can fire a comparator and add a false strobe edge.
     - blocks lane_bits
     - A toggling postamble, latches cleared before the line is released, whole words of strobe cycles in every burst.
     - The lane burst carries a 24 UI toggling postamble and counts every data bit. Logic bench, case burst_first_last: the first and last words of bursts of 16, 5 and 2 words, and the latch clear after the postamble has arrived and before the line is released.
   * - R10
     - The deskew code trained on the model ignored the strobe path's fixed delays, so on transistors the strobe samples 20 to 60 ps late at the slow corner.
     - blocks lane errors at ss
     - The model takes the absolute delay of both paths at every code from block benches, and the lane prints the model's sampling position against the transistors'.
     - The lane picks its delay code from the measured absolute path delays at its corner. The block runs for the model (heath/blocks.py) measure the strobe path at nine codes from 0 to 63 and the data path at every corner. The model's sampling position (heath.model.Model.predict) against the lane's: not printed by the lane yet.
   * - S1
     - With a low strobe through the preamble and a strobe path of about 60 ps at code 0, the passing run for data bit 0 touches code 0 and loses to a closed run, so no edge samples bit 0.
     - blocks lane_bits and training
     - One word of toggling strobe with DQ low (8 UI) follows the latch release and precedes the first data bit, and is dropped after word alignment.
     - The lane burst carries the toggling word and compares every data bit. Logic bench: every burst's layout is checked in every case, and the aligner drops the toggling word (cases burst_first_last and train_tt, train_ss, train_ff).
   * - S2
     - A postamble of 8 UI stops the strobe before the demultiplexers and the FIFO write take the last word.
     - blocks lane_bits
     - A toggling postamble of 24 UI, which covers demultiplexer latency, word slip and the FIFO write.
     - The lane's postamble is 24 UI and the lane compares the last data word. Logic bench, case burst_first_last: the last word of every burst is received.
   * - S3
     - A dead data line or a missing strobe gives no checker errors, so every code passes and training ends in Done.
     - blocks training
     - A code passes only if the expected number of bits was compared, not all of them were zero, and no error was found.
     - The lane's comparison fails a stream of all zeros or all ones (tests/test_measure.py). Logic bench, cases dead_dq and dead_strobe: training ends failed at the coarse deskew, with the dead bits' flags set.
   * - S4
     - A burst of one core word never reaches the four words that start the FIFO read, and its data is lost with no flag set.
     - blocks short bursts
     - Start reading a fixed number of core cycles after the first write, and reset the pointers only after the last word is read.
     - Logic bench, case burst_one_word.
   * - S5
     - A supply or temperature drift after training moves the strobe's buffer and delay line by 19 to 28 ps, more than the 29 ps of timing margin leaves.
     - blocks the timing margin in use
     - Drift is added to the timing budget, with periodic deskew that bounds it, and codes trained at one extreme are tested at the other.
     - The periodic deskew: logic bench, case deskew_repeat (a deskew on request, then one started by the interval after every strobe wire of the plant is made 40 ps longer). The drift in the timing budget and the codes tested at the other extreme: not covered yet.
   * - S6
     - Binary-weighted DAC cells with 16 fins per LSB give a step sigma of about 0.4 mV at the middle code, so over a quarter of DACs exceed 3 mV, and the dac deck draws no mismatch.
     - blocks the DAC rows
     - Current cells of 256 fins and 0.2 V of resistor degeneration a unit, so that even the binary major carry has a step sigma near 1.6% of a step, and a dac bench over fixed mismatch seeds, bias mirror included, that prints the worst span and steps.
     - dac bench at ss over its mismatch seeds.
