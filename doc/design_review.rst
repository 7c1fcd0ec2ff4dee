Design review
=============

The plan was read by reviewers who had no part in it, with only the specification, the locked limits and the plan, and each finding below was worked through the plan's own numbers. Findings R1 to R10 came from the first reading and are fixed in the plan. Findings S1 to S6 came from a second reading of the plan and the specification, and nothing was simulated for them when they were found. Findings L1 to L6 came from a reading of the first lane's netlists, a run of its unit tests under mutation and a profile of its lane deck, and P1 to P5 from a reading of the revised plan. The last column names the test or run that covers each finding. A finding whose test or run does not exist yet is marked "not covered yet" and stands in signoff/pending.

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
     - Pulse bench at ss, `signoff sim signoff/heath.toml pulse --corner ss` (rise_mv and fall_mv, rows pulse_rise and pulse_fall). Model bench at ss, `signoff sim signoff/heath.toml model --corner ss` (margin_mv, row margin_voltage).
   * - R2
     - Reading "25% coupling" as the coupler's coupling factor gives Kb = 0.125 and an isolated pulse of 19 mV, under the 30 mV pulse row.
     - blocks the pulse rows
     - Kb = 0.25 is the backward step ratio. The plan's Z0e = 130 ohm and Z0o = 43.3 ohm give 0.268 on 75 ohm lines, so the couplers are 125 ohm and 45 ohm, 25 ps (Design notes, Coupler impedances).
     - tests/test_channel.py, cases test_coupler_impedances_give_kb (125 and 45 ohm give 0.25), test_kb_of_one_lossless_coupler (a lossless isolated transition gives Kb times the step at a matched port in ngspice), test_kb_at_tap4_of_lossless_channel, and test_tap_pulse_matches_fft (the generated channel's pulse at tap 4 against an FFT of its S21).
   * - R3
     - Mainline coupling of 0.05 inductive and 0.03 capacitive over 700 ps gives about 21 mV of far-end crosstalk per aggressor and moves data edges by about 15 ps each way.
     - blocks both margins
     - Stripline mainlines with equal inductive and capacitive coupling of 0.04, so far-end crosstalk cancels. Crosstalk is taken from the model's aggressor responses.
     - tests/test_channel.py, case test_crosstalk_from_aggressor (near-end crosstalk 0.016 to 0.020 of the aggressor step and far-end crosstalk under 0.008 on the lossy channel). Lane bench with both aggressors switching, `signoff sim signoff/heath.toml lane --corner tt,ss,ff` (row lane_errors). Model bench at ss, `signoff sim signoff/heath.toml model --corner ss`, with both neighbours' measured responses at their worst alignment (crosstalk_rise_mv, crosstalk_fall_mv, margin_mv), and tests/test_model.py, case test_each_neighbour_counts_at_its_worst_alignment.
   * - R4
     - A 2.8 mV step that follows VDD is 2.66 mV at 0.665 V, so code 15 is 39.9 mV, under the 40 mV span row.
     - blocks dac_span
     - Step 2.9 mV at typical, 2.76 mV and a 41.3 mV span at the slow corner. The fast-corner step of about 3.05 mV is stated in the datasheet.
     - dac bench at ss, `signoff sim signoff/heath.toml dac --corner ss` (span_mv, step_max_mv and step_min_mv, rows dac_span, dac_step_max and dac_step_min). The step at ff comes from the same bench at ff in make wires (datasheet, Receiver). tests/test_dac.py, cases test_ideal_staircase_known_answer and test_halved_step_halves_every_figure.
   * - R5
     - The voltage budget had no line for the comparator's own overdrive, and a 50 ps pulse that must exceed threshold by 10 mV for 30 ps left under 1 mV of margin.
     - blocks the voltage margin
     - An overdrive line in the budget. The comparator is specified on the worst pattern's pulse, and the model takes the least overdrive that sets the latch for each pulse width.
     - The block runs for the model, `python3 -m heath.blocks --corner CORNER build/blocks/CORNER.json` (make blocks), which the model and lane benches also make in their own runs, measure the least overdrive at 0.75, 1 and 1.3 times the channel's own pulse width at tt, ss and ff (tests/test_blocks.py, case test_least_overdrive_bisection_finds_boundary). Model bench at ss, `signoff sim signoff/heath.toml model --corner ss` (margin_mv, with rise_least_overdrive_mv and fall_least_overdrive_mv for the worst pattern's pulse width). The comparator design bench's sweep (`python3 design/comparator_dev.py overdrive --corner CORNER`) was run on the bias and DAC set before the present one and not since.
   * - R6
     - The deskew sweep spans more than one UI, so it holds two passing runs, and centring between the first and last passing code lands in the closed region.
     - blocks lane errors
     - Keep the longest passing run. A run that touches code 0 or 63 is open-ended and loses to a closed one. The delay line reaches at least 190 ps at the fast corner.
     - Logic bench, `signoff sim signoff/heath.toml logic`, case deskew_two_runs: a deskew on the ff plant, where bits have two passing runs and one of them is cut at code 63, keeps the centre of the closed run. tests/test_model.py, case test_longest_closed_run_wins. The lane bench, `signoff sim signoff/heath.toml lane --corner tt,ss,ff`, runs on the delay code that this rule picks on the model of its corner, which shows that code on transistors, but the lane sweeps no delay code itself.
   * - R7
     - One divider chain clocked all eight demultiplexers while each sampler ran from its own delay line, so a delay sweep moved sampler outputs against a fixed demultiplexer edge.
     - blocks lane errors
     - Each bit's sampler, demultiplexer and dividers run from its own delayed strobe, and each bit's words enter the core through its own FIFO.
     - make deskew-sweep CORNER=tt (doc/deskew_sweep_tt.csv): one bit's delay code from 0 to 63 on transistors fails only at codes 2 and 36, where the sampler clock falls on a data edge, with passing runs 3 to 35 and two open-ended ones. Not run at ss or ff.
   * - R8
     - A four-entry FIFO written and read once a cycle through two-flop synchronisers sees itself full and drops one word in five, and starts each burst with stale pointers.
     - blocks the logic rows
     - Eight entries a bit, pointers reset while idle, reading from four words in, overflow and underflow flags.
     - Logic bench, `signoff sim signoff/heath.toml logic`, case fifo_phase_sweep: every bit's word clock stepped over the core cycle in 16 steps of 125 ps, with a 16-word burst at each step, checks every word received and both FIFO flags.
   * - R9
     - With no postamble the last strobe edge never makes the word-clock edges for the last word, and releasing the line can fire a comparator and add a false strobe edge.
     - blocks lane_bits
     - A toggling postamble, latches cleared before the line is released, whole words of strobe cycles in every burst.
     - The lane bench's burst carries a 24 UI toggling postamble (tests/test_lane.py, case test_strobe_rises_first_and_toggles_every_slot), and the lane bench, `signoff sim signoff/heath.toml lane --corner tt,ss,ff`, compares every data bit (row lane_bits). Logic bench, `signoff sim signoff/heath.toml logic`, case burst_first_last: the first and last words of bursts of 16, 5 and 2 words, and the latch clear after the postamble has arrived and before the line is released.
   * - R10
     - The deskew code trained on the model ignored the strobe path's fixed delays, so on transistors the strobe samples 20 to 60 ps late at the slow corner.
     - blocks lane errors at ss
     - The model takes the absolute delay of both paths at every code from block benches, and the lane prints the model's sampling position against the transistors'.
     - The block runs for the model (heath/blocks.py) measure the absolute strobe path delay at nine codes from 0 to 63 and the data path delay at every corner, and the logic trains the lane's delay code on the model built from them. The lane bench, `signoff sim signoff/heath.toml lane --corner tt,ss,ff`, prints the model's sampling position against the transistors' (model_sampling_position_ps, sampling_position_ps, sampling_error_ps), judged by the row model_sampling_error. tests/test_measure.py, case test_sampling_position_known_answer.
   * - S1
     - With a low strobe through the preamble and a strobe path of about 60 ps at code 0, the passing run for data bit 0 touches code 0 and loses to a closed run, so no edge samples bit 0.
     - blocks lane_bits and training
     - One word of toggling strobe with DQ low (8 UI) follows the latch release and precedes the first data bit, and is dropped after word alignment.
     - The lane bench's burst carries the toggling word (tests/test_lane.py, case test_burst_places_data_after_the_toggling_word), and the lane bench, `signoff sim signoff/heath.toml lane --corner tt,ss,ff`, compares every data bit. Logic bench, `signoff sim signoff/heath.toml logic`: every burst's layout is checked in every case (the check itself by tests/test_logic.py, case test_split_burst_names_each_layout_fault), and the aligner drops the toggling word (cases burst_first_last, train_tt, train_ss and train_ff).
   * - S2
     - A postamble of 8 UI stops the strobe before the demultiplexers and the FIFO write take the last word.
     - blocks lane_bits
     - A toggling postamble of 24 UI, which covers demultiplexer latency, word slip and the FIFO write.
     - The lane's postamble is 24 UI (tests/test_lane.py, case test_strobe_rises_first_and_toggles_every_slot) and the lane bench, `signoff sim signoff/heath.toml lane --corner tt,ss,ff`, compares the last data word (row lane_bits). Logic bench, `signoff sim signoff/heath.toml logic`, case burst_first_last: the last word of every burst is received.
   * - S3
     - A dead data line or a missing strobe gives no checker errors, so every code passes and training ends in Done.
     - blocks training
     - A code passes only if the expected number of bits was compared, not all of them were zero, and no error was found.
     - The lane's comparison fails a stream of all zeros or all ones (tests/test_measure.py, case test_align_constant_stream_never_passes, and tests/test_lane.py, case test_compare_rejects_a_dead_line), and so does the plant's (tests/test_plant.py, case test_burst_errors_find_the_word_alignment). Logic bench, `signoff sim signoff/heath.toml logic`, cases dead_dq and dead_strobe: training ends failed at the coarse deskew, with the dead bits' flags set.
   * - S4
     - A burst of one core word never reaches the four words that start the FIFO read, and its data is lost with no flag set.
     - blocks short bursts
     - Start reading a fixed number of core cycles after the first write, and reset the pointers only after the last word is read.
     - Logic bench, `signoff sim signoff/heath.toml logic`, case burst_one_word.
   * - S5
     - A supply or temperature drift after training moves the strobe's buffer and delay line by 19 to 28 ps, more than the 29 ps of timing margin leaves.
     - blocks the timing margin in use
     - Drift is added to the timing budget, with periodic deskew that bounds it, and codes trained at one extreme are tested at the other.
     - The periodic deskew: logic bench, cases deskew_repeat (a deskew on request, then one started by the interval after every strobe wire of the plant is made 40 ps longer) and deskew_drift (the byte trained on the plant of tt at 0.735 V, 0 C, the plant turned to 0.665 V, 105 C under INTERVAL = 1, and the reverse, on plant files written by `make drift-plants`). In deskew_drift, on plant files whose block runs hold the strobe spine, the deskew started 0.88 us after each change and left every bit's delay code within one code of a full training at the new condition (moves of 22 to 24 codes), and the bursts after it had no error. The model's least margins of the eight bits on those codes are 11.7 mV and 0.304 UI at 105 C and 15.0 mV and 0.347 UI at 0 C (`python3 -m heath.drift deskew`, doc/drift.txt, datasheet section Periodic deskew). The drift and the codes tested at the other extreme: `make drift` (doc/drift.txt, datasheet section Drift after training). The strobe path drifts 32.7 ps against the data path from 0.735 V, 0 C to 0.665 V, 105 C at tt at code 20 (40.6 ps at ss, 26.8 ps at ff), in strobe runs made before the spine, and 31.7 to 32.9 ps at the byte's codes 17 to 19 on the plant files with the spine. INTERVAL = 65535 bounds it to 0.33 ps between deskews at an assumed 1 C/s and 15 mV/s. Codes carried either way without a deskew gave 0 errors in 128 bits on the transistor lane (a run before the spine), but the model's timing margin on the codes carried from 0 C to 105 C is 0.103 UI on the lane and 0.072 UI at the byte's worst bit, and from 105 C to 0 C 0.004 UI at the byte's worst bit, so INTERVAL must not be left at 0 after training.
   * - S6
     - Binary-weighted DAC cells with 16 fins per LSB give a step sigma of about 0.4 mV at the middle code, so over a quarter of DACs exceed 3 mV, and the dac deck draws no mismatch.
     - blocks the DAC rows
     - Current cells of 256 fins and 0.2 V of resistor degeneration a unit, so that even the binary major carry has a step sigma near 1.6% of a step, and a dac bench over fixed mismatch seeds, bias mirror included, that prints the worst span and steps.
     - dac bench at ss over its 20 mismatch seeds, `signoff sim signoff/heath.toml dac --corner ss` (worst span_mv, step_max_mv and step_min_mv). tests/test_dac.py, cases test_worst_values_in_either_order, test_worst_dac_in_either_row and test_draws_that_follow_the_seed_pass.

Review of the first lane and the revised plan
---------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - The driver's edge-rate boost was switched by bit 4 of the impedance codes. A typical die at 105 C and 0.665 V calibrated to 14 and 13, got no boost and gave 28 ps pad edges, and codes 15 and 16 gave 17 ps rising against 27 ps falling.
     - blocks the pulse rows off the sign-off corners
     - The predriver has a 2-bit slew code of its own (sl0, sl1), chosen at the corner by edges into the 75 ohm reference (heath/zq.py), and no impedance bit reaches it.
     - tx bench rows tx_edge_min, tx_edge_max and tx_jitter at tt, ss and ff. The tx bench at the five crossings (Transmitter table of the datasheet, and make crossings). tests/test_zq.py, slew search cases.
   * - L2
     - Comparator and latch outputs carried no wire load in the lane, and the trim synchroniser was missing, so the latch was set through about 35% less load than on the block benches.
     - optimistic lane
     - Wire loads on outp, outn, q and qb, and a synchroniser flop on each comparator output clocked at 500 MHz, inside slice/rx.sp.
     - Lane bench, `signoff sim signoff/heath.toml lane --corner tt,ss,ff`. Every bench that places heath_rx takes the same loads through heath.rxload.receiver_line (tests/test_rxload.py, cases test_receiver_line_codes and test_receiver_line_trained_codes).
   * - L3
     - Every tap was loaded with 5 fF, while the receiver's input is about 8 to 10 fF through the AC coupling with the input pair's Miller charge.
     - optimistic pulse rows and thresholds
     - heath_rx at the pulse bench's far tap, and the receiver's series RC from an .ac of its input on every other tap of the channel, at the corner in force.
     - Pulse bench at ss, `signoff sim signoff/heath.toml pulse --corner ss` (rise_mv, fall_mv, rx_tap_ff and rx_tap_ohm). tests/test_rxload.py, cases test_series_rc_known_answer and test_admittance_is_the_receiver_less_its_pad. tests/test_channel.py, case test_taps_carry_the_receiver_series_rc.
   * - L4
     - The strobe buffer's load was one capacitor from a tt table value.
     - optimistic strobe delay
     - slice/strobe.sp loads the buffer with the seven other delay lines' input stages and their wire loads.
     - Lane bench and the model's strobe path runs (heath/blocks.py) at tt, ss and ff.
   * - L5
     - Measurement code behind sign-off figures had no tests, and seven mutations survived: sampling at the bit edge, a swapped trim sign, a threshold at the full pulse, a halved DAC step, the wrong edge pair for the strobe delay, an energy window not shifted by the channel delay, and swapped pull-up and pull-down pads.
     - figures unguarded
     - The calculations moved into heath modules with known-answer cases. The lane's threshold and delay searches were replaced by the training logic on the model, whose plant carries the cases for the sampling point, the trim sign and the threshold window.
     - tests/test_plant.py, cases test_trained_strobe_samples_the_bit_centre_not_its_edge, test_trim_raises_the_trip_point_of_either_comparator and test_threshold_window_of_a_known_pulse. tests/test_dac.py, case test_halved_step_halves_every_figure. tests/test_blocks.py, cases test_strobe_edge_paired_with_next_clock_edge_fails and test_delay_longer_than_a_period_pairs_by_rank (edge pairing), and test_positive_trim_raises_the_trip_point_of_comparator_p (trim sign in ngspice). tests/test_energy.py, case test_receive_side_windows_follow_the_channel_delay. tests/test_zq.py, case test_sweep_with_its_pads_swapped_fails.
   * - L6
     - The lane cost 1,600 to 2,700 CPU s a corner against 400, and CI took about 52 minutes on eight cores.
     - blocks landing
     - KLU, a 1.5 ps step held to 1 ps, a starting point from the blocks' own bias, behavioural bench sources, a smaller bias and DAC set, a one-stage strobe transmitter and a shorter burst.
     - The lane bench, `signoff sim signoff/heath.toml lane --corner tt,ss,ff`, prints its transient's and its whole run's CPU seconds (cpu_lane_s, cpu_bench_s), and the README's Run time gives them from the run of .ci/run. In the run of .ci/run on a clean clone of 3698aa0 every transient took 295 to 364 CPU s and every whole lane bench 450 to 537, within 400 and 600, while the run of f497560 took about twice as much on the same lane netlists. Each attempt on the lane's cost is recorded in doc/attempts/lane_cpu-1.md to lane_cpu-4.md.
   * - P1
     - With a 1,000 s lane, the main phase was about 4,800 CPU s, and a command bench without minutes stops at 30.
     - blocks landing
     - Measured minutes on every command bench, CI budgeted as main plus fault phase.
     - The run of .ci/run on a clean clone, whose wall time and the CPU seconds of each bench are given in the README's Run time, and the measured minutes of every command bench in signoff/heath.toml. The flow bench (`signoff sim signoff/heath.toml flow`, minutes = 60) took 33.3 minutes and 8,877 CPU seconds on eight cores, so CI's 30 minutes on eight cores and its share on two are not met (flow_time in signoff/pending); its fault reruns only the timing (Datasheet, Planted faults).
   * - P2
     - The whole lane bench (block runs, model, training and transient) can't fit 400 CPU s once the repairs add devices.
     - blocks the CPU budget
     - 400 s for the transient and 600 s for the whole bench, each printed by the bench from its own rusage (cpu_lane_s, cpu_bench_s). The step comparison is repeated at ss on the trained lane.
     - The lane bench, `signoff sim signoff/heath.toml lane --corner tt,ss,ff`, prints cpu_lane_s and cpu_bench_s, within their budgets in the run of .ci/run on a clean clone of 3698aa0 (README.md, Run time). `make stepcheck CORNER=ss` (doc/stepcheck_ss.txt) repeated the step comparison on the trained lane at ss: every compared figure within its limit of the 1 ps run.
   * - P3
     - The eye-width agreement row can't fail: with 19 ps of spread in 0.845 UI, a model with no spread or twice the spread is within 20%.
     - model errors unseen
     - Rows of the project's own on the edge-spread error (20%) and the sampling-position error (6 ps).
     - Lane bench rows model_spread_error and model_sampling_error, `signoff sim signoff/heath.toml lane --corner tt,ss,ff`. tests/test_measure.py, cases test_edge_spread_known_answer and test_sampling_position_known_answer.
   * - P4
     - A layout fault that stops the flow with an error is no catch, and one that reruns the flow doubles its CI share.
     - blocks the fault row
     - A command fault on the routed database with the slipped constraints.
     - [[fault]] flow_period_ns in signoff/heath.toml: tests/faults/flow_period_ns.patch writes the transmit clock's period in ns, and `python3 -m heath.flow sta` on the main run's routed byte and bit block fails with setup -784.2 ps at slow, where the clean copy passes (Datasheet, Planted faults).
   * - P5
     - A model of one victim and one strobe makes the byte eight identical bits, so a training result written to the wrong bit's register passes.
     - logic fault unseen
     - Plant parameters of each bit of their own (offsets from the comparator bench's seeds, strobe wire delays from the buffer's fan-out, one aggressor on the edge bits), and each bit's code checked against its own window.
     - Logic bench, `signoff sim signoff/heath.toml logic`, cases train_tt, train_ss and train_ff on tests/cases/plant_tt.json, plant_ss.json and plant_ff.json, each checking every bit's trims and thresholds against that bit's own model windows and its delay code against its own delay sweep. tests/test_plant.py, cases test_model_of_a_plant_lane_uses_its_own_parameters and test_edge_bits_have_one_neighbour.

Review of the release candidate
-------------------------------

The signed-off release candidate was cloned fresh, run through CI and read again: its netlists, benches, model, measurement code and documents. Each finding was checked with a short run of one block or a mutation of one copy of the code. J1 to J3 concern the devices and the model's noise, M1 to M4 the model and its measurement code, D1 and D2 the documents, G1 to G4 the byte logic and its constraints, and F1 the flow's time.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - J1
     - No FinFET carried junction areas or perimeters, so BSIM-CMG simulated every source and drain junction at zero capacitance. With one finger of diffusion a fin, the tx bench's largest pad edge at ss rose from 24.3 to 26.4 ps against at most 25 ps, and the comparator chain's bandwidth at tt fell from 7.96 to 5.54 GHz.
     - breaks tx_edge_max, optimistic margins
     - Every FinFET line in cells/ and slice/ takes asej, adej, psej and pdej from the functions of cells/junction.inc, called with the device's own fins and a finger count that leaves at most 8 fins a finger. signoff includes the file through [spice] include in signoff/heath.toml, and heath.spice.corner_header() includes it in runs outside signoff.
     - Every row at its corners in the sign-off run, `signoff run signoff/heath.toml`. `make crossings` and `make wires` (doc/crossings.rst, doc/wires.rst), rerun on the same netlists.
   * - J2
     - At ss the slew calibration ended on its last code (3) with the edges still slower than its target, and the tx bench's largest edge was 24.3 ps against at most 25 ps. No code was left for the junctions or for a crossing.
     - blocks tx_edge_max
     - A two-bit code could not give ss a lower code: keeping every corner and crossing between 15 and 23 ps at the pad needs four groups of conditions, and ss took the fourth. The slew code has a third bit (sl2, branches of 3 + 3, 6 + 6 and 16 + 16 fins), and ss calibrates to code 5 of 7, with codes 6 and 7 spare. The pad edges lie between 16.22 and 22.83 ps at every corner and crossing, at least 2.17 ps under the row.
     - tx bench at every corner in the sign-off run (rows tx_edge_min, tx_edge_max and tx_jitter), and at the five crossings of the ranges in `make crossings` (doc/crossings.rst). tests/test_zq.py, a search that stops at code 5 of the eight.
   * - J3
     - The model's comparator noise came from a .noise run of comparator P with ideal sources on both inputs. That run leaves out the kT/C of Rac on the coupled input and the noise of the reference lines that Cref_up and Cref_dn hold. On the netlists with junctions it gives 0.344 mV rms at ss, against 0.450 mV with the receiver's network in place.
     - optimistic margin_voltage
     - heath.trip_runs.noise_run places both comparators inside the receiver's coupling and reference network (Cac, Rac, Cref_up, Cref_dn and their wire loads, read from slice/rx.sp), with the pad held by a source and each comparator at its own trip point. The model applies the larger of the two figures. The run uses Sparse, and a log that names KLU voids it.
     - Model bench at ss and tt, `signoff sim signoff/heath.toml model --corner ss` (noise_mv, margin_mv). tests/test_blocks.py, cases test_receiver_noise_holds_the_coupling_resistor (below the coupling corner the input noise is Rac's own thermal noise, in ngspice), test_noise_deck_holds_the_receiver_network, test_noise_deck_without_a_network_part_fails and test_noise_run_keeps_the_noisier_comparator.
   * - M1
     - margin_mv took the DQ comparators alone. With both strobe thresholds at code 1 the model gave the strobe -1.26 mV at 1e-12 while margin_mv read 15.6 mV.
     - byte errors unseen by margin_voltage
     - margin_mv and margin_ui are the least over the DQ and the strobe comparators, because the strobe clocks every bit. The bench prints dq_margin_mv and strobe_margin_mv beside margin_mv. A strobe pulse that never reaches its threshold closes the timing margin. The timing margin and eye_width_1e12_ui apply the same jitter, data and strobe in quadrature.
     - tests/test_model.py, cases test_least_voltage_margin_over_dq_and_strobe (the strobe least, then the DQ least, with the printed margin_mv following either), test_strobe_pulse_under_its_threshold_closes_both_margins (margin_mv and margin_ui) and test_strobe_jitter_in_the_timing_margin_and_the_eye_width. Model bench at ss, `signoff sim signoff/heath.toml model --corner ss`.
   * - M2
     - eye_height passed its tests with the largest quiet excursion replaced by the smallest, which moves the predicted eye height of a lane-like burst from 51.1 to 59.8 mV. The transistor figure comes from the same function, so the agreement row stayed met.
     - eye height unguarded
     - A known waveform with two quiet windows of each sign, of different size and in either order.
     - tests/test_model.py, case test_eye_height_takes_the_largest_of_several_quiet_excursions.
   * - M3
     - Model.sampling passed with the earliest late edge in place of the latest, with the wrong edge pair for the spread and with the strobe's rise and fall delays swapped, because every fixture had symmetric comparators and equal strobe edges.
     - sampling margin unguarded
     - An asymmetric fixture: a 50 mV rising pulse with a 6 mV post tap, a wider 40 mV falling pulse with a 4 mV one, and a strobe fall path 10 ps slower than its rise path.
     - tests/test_model.py, case test_sampling_of_unequal_comparators_and_strobe_edges: the spread is comparator P's latest edge less comparator N's earliest, and each strobe edge has its own offset, setup and hold. Case test_side_eye_height_from_the_smallest_pulse holds Side.eye_height_v to the smallest pulse.
   * - M4
     - sampling_position_ps passed with its falling clock edges dropped, because the known answer's clock had both edges at one phase.
     - agreement figure unguarded
     - Falling clock edges 6 ps after or before the rising ones in the known answer.
     - tests/test_measure.py, case test_sampling_position_counts_both_clock_edges.
   * - D1
     - The datasheet's Lane, transmitter, comparator and model-budget tables, and the crossings, doubled wire-load and step-check records, predated the strobe spine or the slew code and disagreed with the signed-off run (delay codes 18, 32 and 28 against 16, 30 and 26).
     - figures that describe no design
     - Per-corner tables are written from the sign-off run's folder, and the records are rerun on the final netlists.
     - `make results RUN=build/signoff/heath` (doc/results.rst), `make crossings`, `make wires` and `make stepcheck CORNER=ss`.
   * - D2
     - The driver's impedance codes came from a search in the bench, and the logic has no calibration phase. Codes found at 0 C give about 85 ohm at 105 C, outside the row.
     - "after calibration" has no circuit behind it
     - The datasheet's Limitations states that the driver codes come from a bench search at each corner and that no impedance calibration runs on the die, with the impedance that codes found cold give hot. The on-die calibration is later work.
     - Datasheet, Limitations, from `make zq-carried` (doc/zq_carried.txt). The driver rows are judged on the searched codes by the driver bench at ss in the sign-off run.
   * - G1
     - The periodic deskew fired only when a count of 1,024-cycle units equalled INTERVAL. The count ran while INTERVAL was 0 and any test burst cleared it, so INTERVAL = 1 written 3,000 cycles after Done gave no deskew for 134 ms, and a test burst every 900 cycles stopped it for good.
     - timing margin lost to drift
     - A down-counter of 1,024-cycle units is loaded from INTERVAL on every entry into Done and on every INTERVAL write, and runs through test bursts. A deskew that falls due during a burst starts when the sequencer is back in Done. Writing 0 stops the count. The 1,024-cycle prescale is the phase timer, which is free in Done.
     - Logic bench, `signoff sim signoff/heath.toml logic`, cases interval_late_write, interval_change and interval_bursts, each checking the cycle that the deskew starts on, and deskew_repeat (the next deskew one interval after Done).
   * - G2
     - CTRL was taken at any time but acted on only in Idle, Done or Fail, so CTRL.TRAIN written during an interval deskew was dropped, and STATUS then read like a completed training.
     - firmware can't tell
     - Each command bit is held until the sequencer takes it and is shown in STATUS[18:16]. STATUS[31:24] counts the trainings that reached Done. A deskew alone written in Fail answers pslverr, because Fail holds the codes of a failed phase.
     - Logic bench, case ctrl_while_busy (deskew during a test burst, training and test burst during that deskew), and the trainings count in every training case.
   * - G3
     - No case could reach a time-out, because a sweep phase takes at most about 16,800 of its 32,768 cycles, so every time-out check passed with a stuck timer.
     - time-outs unguarded
     - TIMEOUT (0x18) holds a power-of-two exponent for each phase, reset to 16,384 cycles for the trim and 32,768 for each sweep. Registers take only finished results, so a time-out leaves the codes from before the phase wherever a result was not finished.
     - Logic bench, cases timeout_trim, timeout_coarse, timeout_threshold and timeout_deskew, each checking the cycle of Fail, the phase, its flag alone, every code register and the pins.
   * - G4
     - The constraints gave the core and transmit clocks coincident edges, although the core clock lags by the divider's delay, and left the Gray pointers and the FIFO storage reads to asynchronous clock groups, under which OpenSTA times none of them.
     - optimistic slack
     - The core clock carries 50 ps of source latency, the logic bench's divider delay. In the bit block every path between the word clock and the core has a datapath-only window of 0 to 1,000 ps (set_max_delay and set_min_delay with -ignore_clock_latency), one write period, which also bounds the skew between Gray bits, and the byte gives any path between a word clock and the core the same window. OpenSTA has no bus skew command, so the pair is the skew bound, and clock groups would hide these paths from it.
     - Flow bench, `signoff sim signoff/heath.toml flow` (doc/attempts/flow_time-3.md): setup and hold slack at the slow and fast corners, with the crossings timed. tests/faults/flow_period_ns.patch still gives negative setup slack.
   * - F1
     - The byte's flow took 28 to 44 minutes and set CI's length. Its top level held 6,668 cells outside the bit blocks (hierarchy kept, RVT typical), in a die that was 62% empty.
     - blocks CI's time
     - The run finders and each DQ's PRBS7 transmit word moved into the bit block, the phase timer also counts the Done prescale, both dies are sized to their cells (the bit block at 60%, the byte on an explicit core around the eight blocks), the detailed router takes global routing's pin access, and the flow takes the cores left beside the lanes. The top level holds 4,524 cells outside the bit blocks, but routes 5% more wire, because each block's transmit word now runs to the one gearbox, and the flow still takes about 40 minutes. flow_time stays on signoff/pending.
     - Flow bench in three attempts, doc/attempts/flow_time-1.md to flow_time-3.md, and the flow in .ci/run.

Review of the read mode and the impedance calibration plans
-----------------------------------------------------------

The plan for bidirectional pins, read mode and the on-die impedance calibration was read against the specification and the slice as built, and each finding was worked through the plan's own numbers. V3 and V5 are covered in this revision. V1, V2 and V4 concern the logic's read mode and the impedance calibration, which are not built, and stand in signoff/pending under review_v1, review_v2 and review_v4. W1 to W4 came from the first runs of read mode, and W5 from the datasheet's programming sequence run in the logic bench.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - V1
     - A ZQ loop that balances the pin at VDD/2 against a reference to VSS puts VDD/2 across each leg, twice its VDD/4 in use, so a half-transistor leg reads 7 to 15% high and the calibrated driver gives 65 to 70 ohm in use at tt.
     - breaks driver rows
     - A 75 ohm reference to VTT, the pull-up replica compared with 3VDD/4 and the pull-down with VDD/4, each calibrated alone, and the driver rows judged on the byte's drivers at both levels.
     - Not covered yet: the on-die calibration is the next step of the plan's order of work after the logic's read mode. The zq bench at every corner will cover it. Until then the driver codes come from the bench search (Datasheet, Limitations).
   * - V2
     - One read round trip for four packages puts package 1's preamble 300 ps early, and a release window inside the preamble misses package 1's first strobe pulse at 15 to 30% of clock phases. With dividers reset only at power-on every later burst is then two bits off.
     - blocks read lanes at package 1
     - The latches are released anywhere before the first rising strobe pulse (a falling pulse leaves a cleared latch as it is), each package has its own round trip, and each bit's dividers are reset in every preamble while its latch is held clear.
     - In part. Both lanes reset the receiving end's dividers and hold its latches clear from the start of the run to the middle of the preamble at its pad, from bench sources (lane and lane_read at tt, ss and ff). Not covered yet: the logic's read direction, a round trip for each package and a logic bench case reading package 1 and package 4 at swept clock phases, which the logic's read mode adds.
   * - V3
     - A transmitting pad swings VDD/4 into its own receiver's AC coupling. After a PRBS write that ends low, comparator P's input jumps by about 52 mV when the driver lets go, so the first read bit rides on 25 to 28 mV, and up to 89 mV after a write heavy in zeros.
     - false strobe and data edges after turnaround
     - heath_rx clamps tap_ac to cm through a 48-fin PMOS with a 22-fin dummy while its own driver is enabled and for 1 ns after, and a 9 pF capacitor holds cm against the charge (Design notes, Input clamp after turnaround). Each lane starts from the other direction's tail at the minimum gap of one core cycle, from a pad held low at DC, which is the write heavy in zeros.
     - lane and lane_read at tt, ss and ff in the sign-off run, with the comparator input between the clamp release and the preamble printed (residue_dq_mv, residue_dqs_mv). design/clamp_dev.py at tt, ss and ff: 0.13 to 0.16 mV left 1 ns after the release, against 115 to 133 mV without a clamp. A read lane at tt on a copy without the clamp devices (tests/cases/rx_clamp_lost.patch) lost its alignment and exited 1 (Design notes, Lost clamp).
   * - V4
     - At ff the code step is 3.4%, and a pull-down matched to the pull-up carries both searches' errors. An untrimmed comparator's offset of a few mV costs 0.54% a mV.
     - breaks the driver rows between calibrations
     - Each replica calibrated against the reference alone, the nearer code kept, a trimmed ZQ comparator, and a budget that leaves 7% for drift with an interval set from it.
     - Not covered yet: with V1, in the on-die calibration. The zq bench and a logic bench case calibrated cold and measured hot will cover it.
   * - V5
     - The CI arithmetic took the flow at its hoped-for 15 minutes and left out the turnaround tails and the extra transmitter in each lane.
     - blocks CI's time
     - Lanes priced at about 1,100 CPU seconds a corner and the flow at its measured time.
     - In the run of .ci/run on a clean clone of f497560 the write lane took 996 to 1,171 CPU seconds a corner and the read lane 1,096 to 1,305, over the price in four of the six runs, the flow 47.8 minutes and CI 61 minutes. In the run of 3698aa0 the lanes took 450 to 537 CPU seconds, the flow 18.9 minutes and CI 25.1 minutes (README.md, Run time). flow_time stays on signoff/pending.
   * - W1
     - A read's echoes and crosstalk come back to the open controller ends and double there. At ss the model gave a read voltage margin of 3.84 mV at package 4 and -0.43 to 1.26 mV at packages 1 to 3 on package 4's codes, against 15.07 mV in a write.
     - breaks margin_read_voltage and the read rows at packages 1 to 4
     - Not built. Three attempts on the model (doc/attempts/margin_read_voltage-1.md to -3.md): a termination at the controller's ends takes as much from the doubled pulse as from the echoes, and 75 ohm at VDD/2 on the idle packages' pins during a read meets 6 mV and 0.15 UI at every package (6.59 mV at the least). That termination needs a mode of the package's driver that turns pull-up and pull-down code legs on together (Design notes, Read margin and the open controller end).
     - Not covered yet: margin_read_voltage and margin_read_p1_voltage to margin_read_p4_voltage stand on signoff/pending. The model bench at ss gives their figures in every sign-off run.
   * - W2
     - The block runs drove a bare driver and pad, while each lane's sending pad carries its own clamped receiver (123 fF and 563 ohm at 4 GHz at tt). The model's eye height missed the lanes' by 20.7 to 33.7%.
     - breaks model_height_error and model_read_height_error
     - The edge and aggressor runs, the pulse bench and the model bench place the sending pin's own clamped receiver as its series RC beside every sending driver (Design notes, Sending pin's own receiver in the block runs).
     - lane and lane_read at tt, ss and ff in the sign-off run (height_error_pct, width_error_pct, spread_error_pct, sampling_error_ps). tests/test_blocks.py, case test_sending_pin_carries_its_own_clamped_receiver.
   * - W3
     - In a read the controller's pad settles slowly after its turn-off, because the mainline's far termination is 1.5 ns away. At the clamp release it was still 4.2 mV (tt) and 5.1 mV (ss) under VTT, and the comparator input sat 4.7 and 6.9 mV high at the latch release, decaying over about 8 ns.
     - first read bits at the minimum gap
     - Not fixed. No bit was lost at any corner, and both lanes print the largest comparator input between the clamp release and the preamble's arrival (residue_dq_mv, residue_dqs_mv), which in the read lane of the sign-off run was 9.0, 10.0 and 7.4 mV at tt, ss and ff. A longer clamp hold, or a gap longer than one core cycle, would lower it, and the model does not count it.
     - lane_read at tt, ss and ff in the sign-off run.
   * - W4
     - A sending pin's own receiver stays clamped through its whole burst, so its pad carries Cac in series with the clamp's switch (187 fF and 390 ohm at 4 GHz at ss), which costs about 10% of every coupled pulse: at ss the write pulses fell from 53.8 and 55.0 mV to 48.4 and 49.5 mV and the read pulses from 49.9 and 52.7 mV to 44.5 and 47.4 mV when the pulse bench placed it (pulse bench at ss, build/signoff/dev.read.pulse against build/signoff/ver.pulse.ss).
     - lowers every margin
     - Not changed. The clamp is needed only while the pad is idle before a turnaround and for the hold after it, so it could be asserted from the end of the postamble, when the pad rests low, instead of from the driver's enable. The lanes, the block runs and the pulse bench place the clamped receiver beside every sending driver, so the rows are judged with the cost in.
     - pulse bench at ss and both lanes at every corner in the sign-off run, with the clamped receiver on the sending pad.
   * - W5
     - With R reset to 4, ROUND_TRIP read the release, failing training or the test burst on 1 to 4 ns lines.
     - blocks training
     - R resets to 0, and each burst ends after every lane's last read.
     - logic bench, sequence cases

Mutations of the model and measurement code
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Once the cases above were in, 45 mutations of heath/model.py and 25 of heath/measure.py were made, each alone on a copy of the project outside the repository, and the whole pytest suite was run against each. They were min and max swaps, sign flips, dropped terms, off-by-one codes, swapped edges and swapped comparators, and they include every mutation named in M2 to M4. 61 were caught and the 9 below survived. The case in the last column was then added, and a second run of tests/test_model.py and tests/test_measure.py caught all 9.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Mutation
     - Why it survived
     - Case that catches it
   * - Timing margin taken at the better strobe edge (max for min)
     - Every fixture gave both strobe edges the same path delay, so both had the same setup and hold.
     - tests/test_model.py, test_sampling_of_unequal_comparators_and_strobe_edges
   * - Residual offset left out of the voltage margin
     - Every fixture whose margins were checked had zero raw offsets.
     - tests/test_model.py, test_residual_offset_comes_off_every_voltage_figure
   * - Of two equal closed runs, the higher one kept
     - No case held two passing runs of the same size.
     - tests/test_model.py, test_equal_closed_runs_go_to_the_lower_codes
   * - Deskew step always taken over two codes
     - The two differ only at codes 0 and 63, and every case trained to an inner code.
     - tests/test_model.py, test_deskew_step_at_either_end_of_the_codes
   * - Strobe rise and fall path delays swapped in Model.predict
     - The predicted position is a mean over equal numbers of both edges, which the swap keeps, and the fixtures had equal delays.
     - tests/test_model.py, test_predicted_clock_takes_each_strobe_edge_its_own_path
   * - Median for mean in sampling_position_ps
     - With the clock edges in two equal groups the median and the mean agree.
     - tests/test_measure.py, test_sampling_position_counts_both_clock_edges (one rising edge 24 ps late)
   * - Window allowed to start before the waveform in the eye measurements
     - Only a window that ends after the waveform was tried.
     - tests/test_measure.py, test_eye_width_needs_its_least_crossings_inside_the_waveform
   * - Least crossing count of the eye measurements ignored
     - The windows tried held either one crossing or far more than 16.
     - tests/test_measure.py, test_eye_width_needs_its_least_crossings_inside_the_waveform
   * - Least compared bits of align_and_compare one short
     - The short overlap tried left far fewer bits than the limit.
     - tests/test_measure.py, test_align_rejects_short_overlap_and_bad_bits (32 bits pass, 31 fail)

Review of read mode on transistors
----------------------------------

A fresh clone of the read-mode revision was run through CI and its netlists, waveforms, model, measurement code, logic and flow logs were read. T1 to T5 concern the read netlists, Q1 to Q4 the model and measurement code, H1 to H5 the logic and its constraints, and C1 the time of CI. Q3 and part of T3, H2 and H4 are covered in this revision, and every other finding stands on signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T1
     - The read lane's neighbours are sources at package 4's taps that switch through the gap, while a byte turnaround releases every neighbour with the victim and leaves 3.75 to 14.3 mV at the latch release.
     - unmodelled offset
     - Neighbours as pins at both ends that turn around with the victim.
     - Not covered yet (review_t1 on signoff/pending).
   * - T2
     - The driver lets go of its pad 0.3 to 0.85 ns after oe at ss, using up to 0.65 ns of the clamp's hold.
     - eats the turnaround
     - A disable path sized for speed, and the release time printed by the driver bench.
     - Not covered yet (review_t2).
   * - T3
     - On package 4's codes the read margins at packages 1 to 3 stay under 6 mV even with an idle-package termination.
     - blocks the read rows
     - A code set for each package, the idle packages' switched series RC, and W4.
     - In part. The model bench trains every package on its own codes in both directions (model bench at ss: read 7.27, 8.55, 4.07 and 1.28 mV at packages 1 to 4). The termination and W4 are not built (review_t3).
   * - T4
     - energy_read leaves out the package's driver, VTT's share, the sending pin's own receiver and any termination.
     - energy understated
     - Each mode counts its whole I/O.
     - Not covered yet (review_t4). Both energy rows pass on the smaller figure.
   * - T5
     - The neighbours' edges are faster than the slice's driver, so their crosstalk is 6 to 20% too strong.
     - optimistic and pessimistic at once
     - Neighbours as real pins.
     - Not worked on (review_t5).
   * - Q1
     - The transistor eye height is measured from the burst's first slot, before the latch release.
     - agreement figures contaminated
     - Measurement from the latch release.
     - Not worked on (review_q1).
   * - Q2
     - The model trims to the nearest code while the logic keeps the first code past the trip point.
     - margins judged on codes never used
     - The model's training follows the logic's rules.
     - Not worked on (review_q2). The datasheet's Model section states the difference, up to one trim step.
   * - Q3
     - training_stopped and read_training_stopped were gated by nothing.
     - a broken training can pass
     - The rows training_complete and read_training_complete.
     - Model bench at ss, each training of every package counted (tests/test_model.py, test_a_stopped_training_of_either_mode_is_counted_for_that_mode_alone).
   * - Q4
     - The lane's evaluation and the read wiring of the model and pulse benches have no known-answer cases, and 18 of 40 mutations survived.
     - figures unguarded
     - Known-answer cases for each.
     - Not worked on (review_q4).
   * - H1
     - The logic bench passes four regressions of the repaired rules.
     - repairs unguarded
     - A case for each.
     - Not worked on (review_h1).
   * - H2
     - After a sweep time-out the framer still drives a burst unseen by STATUS.busy, and it reads the release delay live.
     - contention in read mode
     - The release delay latched at each burst's start, and the framer in STATUS.busy and the write guard.
     - In part (review_h2). A burst now ends after every lane's last read, so the clear no longer depends on the release delay.
   * - H3
     - Some writes and accesses outside the map answer without pslverr.
     - firmware errors unseen
     - Decode as the logic reference states.
     - Not worked on (review_h3).
   * - H4
     - The least setup slack rests on the assumed core clock lag, and rst_ni has no synchroniser.
     - slack that depends on an assumption
     - A reset synchroniser in each domain, or slack that does not depend on the lag.
     - In part (review_h4). rst_ni enters each domain through its own synchroniser, and the asynchronous paths keep 564 ps in the flow bench (Design notes, Reset recovery into the gearbox). The lag is still one assumed value.
   * - H5
     - The Gray pointer window of 0 to 1,000 ps leaves nothing for the word clock's jitter.
     - FIFO pointer error
     - A window of about 500 ps.
     - Not worked on (review_h5).
   * - C1
     - CI costs 14,860 CPU seconds, about 124 minutes on two cores.
     - nothing lands on a small machine
     - The flow at most 3,000 CPU seconds and CI at most 11,000.
     - In part. .ci/run on a clean clone of 3698aa0 took 25.1 minutes on eight cores and about 8,100 CPU seconds by the sum of its benches' figures. The flow took 3,184 CPU seconds and 18.9 minutes (flow_time).
