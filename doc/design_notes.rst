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

Analytic model on scikit-rf
   The model's sections were first scikit-rf DefinedGammaZ0 lines, one for each mode. scikit-rf builds such a line at the mode's own impedance and renormalises it to 75 ohm through Z-parameters, which are singular where a lossless section is a whole number of half wavelengths long and ill-conditioned near DC, where the lossy line's impedance runs above 1e5 ohm. The single coupler's S21 then missed its closed form by 9.4e-10 at 10 GHz, against the 1e-9 that the test allows, and the tap transfer at 1 Hz came out as 1.04e-9 instead of 8.2e-11 (python, heath.channel.s21 and tap_transfer with the tt defaults). Each mode is now built from its chain matrix, which scikit-rf converts to S-parameters directly, and the single coupler agrees with its closed form within 1e-15. Reading the node voltages of the whole Circuit also took 3.8 to 4.4 CPU seconds for the victim's step response (heath.channel.step_response with 155 fF at tap 4, tt defaults), because scikit-rf inverts a matrix of all 119 internal ports at every frequency. The Circuit is now first reduced to its ports and the nodes to be read, which are then left open, and the same response takes 1.0 CPU seconds. Over 1 Hz to 60 GHz the insertion loss, tap transfers and S21 agree with the nodal solution that the model used before within 2e-13 dB and 3e-15 in magnitude, lossless too (a comparison run once against the previous heath/channel.py and not kept), and the generated netlist is unchanged (make channel).

Read echoes from the other packages' taps
   In a read the pulse doubles at the controller's open pad, and its reflection runs back down the mainline. Part of it couples into the short lines of taps 1 to 3, which end at other packages' pads at high impedance, is reflected there towards their far ports and couples back onto the mainline towards the controller on its way. The model's read pulse (heath.channel.read_transfer, 155 fF at the controller's pad, tt defaults) carries echoes of the same sign of 2.7, 2.4 and 1.8 mV at 820, 1,020 and 1,220 ps after an 82 mV peak (6.5, 8.1 and 9.7 UI), where the write pulse carries under 0.6 mV, because the controller's 75 ohm driver absorbs them. With 75 ohm on the other taps in the same model the echoes fall to 0.3 to 0.55 mV, which confirms the path. The plan's claim that the taps absorb what the reflection couples into them holds only in part, so the read block runs last 1.6 ns past each edge, like the write ones, and the model superposes the echoes.

FFT step timing
   The step response from the channel model was summed from its 0.5 ps samples with a plain running sum, which put every step half a sample early. With the ladder's own lag of about 1 ps this left the strobe line's flat falling read peak exactly 2.0 ps from ngspice on the test's 1 ps grid. The sum is now trapezoidal: a 700 ps delay crosses half way at 710.00 ps, and the largest difference between ngspice and the FFT on the write pulse fell from 1.66 to 1.16 mV (tests/test_channel.py, pulse cases).

Read margin and the open controller end
   In a read the controller's receiving pad and the aggressors' controller ends are at high impedance, so every wave that comes back to them doubles. At ss the model gave 3.84 mV at package 4 and -0.43 to 1.26 mV at packages 1 to 3 on package 4's codes, against 15.07 mV in a write (model bench at ss, build/signoff/dev.read.model). The rising eye height fell from 45.7 to 25.1 mV. The victim's echoes from the open taps of the other packages took 10.8 mV of it (54.1 to 43.3 mV with the aggressors removed), and the neighbours' crosstalk band widened from 8.4 to 18.2 mV, because each neighbour's pulse also doubles at its own open controller end and comes back. An ideal resistor to VTT at every controller end (150 to 600 ohm) raised package 4 to 6.65 to 6.90 mV, but it takes as much from the doubled pulse as from the echoes, and packages 1 to 3 stayed at 2.9 to 6.1 mV on package 4's codes. An ideal 75 ohm to VTT at every tap of the three idle packages absorbs the echoes where they would turn back and keeps the whole pulse, which gave 6.59, 8.46, 9.64 and 9.70 mV and at least 0.293 UI at packages 1 to 4. A series 75 ohm and 5 pF gave 6.41 mV at the least, and 150 ohm was not enough (2.1 mV at package 1). In a write the same termination moved the margins by 0.27 to 0.77 mV. These runs predate the sending pin's own clamped receiver in the block runs (Lane). The termination is not built: its resistors stand in for a termination mode of the package pin's driver, which turns pull-up and pull-down code legs on together (python3 design/read_termination_dev.py build/dev/read/blocks_write_ss.json --corner ss with --loading controller:R or idle:R, folders under build/dev/readterm/, records in doc/attempts/margin_read_voltage-1.md to -3.md).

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
   Binary branches on sl0 and sl1 of 5 and 10 fins beside a 6-fin code 0 branch raised the predriver's strength by 1.5, 1.3 and 1.2 times from code to code. ff at 105 C and 0.665 V then fell between codes, at 21.5 to 24.9 ps on code 0 and 16.2 to 18.0 ps on code 1 (python3 design/tx_dev.py slew). Branches of 4 and 9 fins, with the pull-down side's code 0 branch one fin weaker, put every corner and crossing within 2 ps of 20 ps at its chosen code. A third branch that only code 3 turned on was tried for ss and then dropped, because it left ss with rscale and cscale 0.8 between 16.9 to 17.5 ps on code 3 and 21.1 to 22.7 ps on code 2, and the channel's reflections carried code 2 there to 26.7 ps at the pad (tx bench, --at rscale=0.8 --at cscale=0.8).

Pad edges and jitter in the channel
   Into the channel the pad's mid-level crossings spread by 3.7 to 5.9 ps at tt, ss and ff (tx bench), against 0.98 ps at tt into a 75 ohm resistor (python3 design/tx_dev.py load tt --load resistor). Each high-impedance tap reflects its coupled pulse, which couples back onto the mainline and reaches the driver pad 950 to 1550 ps after every edge as a bump of about 10 mV. The lossy line adds a creep of 7 mV after a long run (a 0.35 V step from an ideal 75 ohm source into heath_channel). These waves add to the pad voltage whatever the driver does, and at tt they widen the pad edges from 19.9 to 21.4 ps into the reference to 18.0 to 23.8 ps. While the driver switches, its impedance is far from 75 ohm, so it also reflects part of them into the launched wave. The tx bench therefore also prints the launched wave, (v + 75 i)/2 at the line's input, and the last mux2's own jitter (0.3 to 1.1 ps over the corners and crossings). The tx_jitter row judges the last mux2, which the plan's 3 ps budget names, and it is met at every corner. A first version of the row judged the pad's crossings and failed by the reflections above, which are the channel's and are counted in the receiver's eye by the model and the lane.

tx bench run time
   The first tx bench took 285 CPU seconds at tt, most of it in heath_rx at tap4, and Sparse's pivoting tripled the factor time at ff. tap4 now carries a pad and the receiver's series RC, which moved no figure by more than 0.12 ps at tt against heath_rx there (python3 design/tx_dev.py load tt --load receiver, whose transient alone took 183 CPU seconds). The maximum step is 2 ps, which moved no figure by more than 0.06 ps against 1 ps (python3 design/tx_dev.py load tt --step-ps 1), and the deck uses KLU, which gave the same figures at ff. The bench takes 68 to 87 CPU seconds at tt, ss and ff.

Driver code range
   A base of 26 unit legs gave a 4.02% step and put the ff calibration at code 1. A base of 27 legs, a larger resistor share and a slightly weaker unit leg give steps of at most 3.87% and codes from 2 (ff) to 23 (ss).

Lossless line in the mux bench
   A lossless T line load stopped ngspice with "timestep too small". The line now carries rel=10.

Transmitter table before the junction areas
   The datasheet's Transmitter section held this table until the junction areas went on every FinFET, when the section took the table that the results generator writes. Each column is `signoff sim signoff/heath.toml BENCH --corner CORNER` of the driver, tx and pulse benches on the cells without junction capacitance, and the receiver's series equivalent is the .ac of heath_rx in the pulse and tx benches. Its last mux2 jitter row (0.72, 0.64 and 1.09 ps) is older than the run of .ci/run on a clean clone of commit 2addad9, which judged tx_jitter at 0.81, 0.69 and 1.13 ps at tt, ss and ff.

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt
        - ss
        - ff
        - Run
      * - Driver impedance after calibration, pull-up and pull-down (ohm)
        - 76.5, 76.7
        - 76.5, 75.3
        - 75.3, 75.4
        - driver bench
      * - Calibrated codes, pull-up, pull-down and slew
        - 10, 10, 1
        - 23, 21, 3
        - 2, 3, 0
        - driver bench
      * - Edges into the 75 ohm reference at the chosen slew code (ps)
        - 19.9 to 21.4
        - 20.8 to 21.5
        - 18.1 to 20.0
        - driver bench
      * - Pad edge, 20 to 80%, smallest and largest (ps)
        - 18.0, 23.8
        - 18.8, 24.3
        - 16.6, 22.1
        - tx bench
      * - Pad edge, mean rising and falling (ps)
        - 19.6, 21.0
        - 20.5, 21.3
        - 18.1, 19.6
        - tx bench
      * - Pad crossing jitter, peak to peak (ps)
        - 4.27
        - 5.93
        - 3.68
        - tx bench
      * - Launched wave, smallest and largest edge (ps)
        - 19.4, 22.0
        - 20.2, 22.5
        - 17.8, 20.5
        - tx bench
      * - Launched wave jitter, peak to peak (ps)
        - 2.96
        - 4.57
        - 3.05
        - tx bench
      * - Last mux2 jitter at the driver input, peak to peak (ps)
        - 0.72
        - 0.64
        - 1.09
        - tx bench
      * - Receiver's series equivalent on the taps, 4 GHz (fF, ohm)
        - 9.22, 605
        - 8.02, 698
        - 10.10, 574
        - .ac of heath_rx in the pulse and tx benches
      * - Coupled pulse at the far pad, smallest rising and falling (mV)
        - 59.9, 61.1
        - 55.2, 56.8
        - 65.7, 66.8
        - pulse bench, both aggressors switching
      * - CPU seconds of the driver, tx and pulse benches
        - 13, 81, 217
        - 20, 68, 199
        - 11, 87, 237
        - each bench's cpu_s

Pad edges at ss on the junction netlists
   With junction areas on every FinFET the slew calibration at ss stopped at its last code (3) and the
   pad edges reached 25.77 ps, over tx_edge_max (`signoff sim signoff/heath.toml tx --corner tt,ss,ff`,
   first run on the junction netlists). About 1.5 ps of it came from the junctions of the predriver and
   the legs, and code 3 gave edges only 12% shorter than code 2. At a fixed code the edges into the
   reference scale with the condition by nearly fixed ratios (0.70 at ff to 1.49 at ss cold against tt),
   and keeping the pad between 15 and 23 ps at the three corners and five crossings needs four groups of
   conditions, so ss always took the last of four codes. The slew code now has a third bit (sl2) with
   branches of 3 + 3, 6 + 6 and 16 + 16 fins behind the shared 40-fin enables. sl2 outweighs sl0 and sl1
   together because the predriver's strength saturates, which keeps the code monotonic. ss calibrates to
   code 5 of 7, and the pad edges lie between 16.22 and 22.83 ps at every corner and crossing
   (build/signoff/dev.tx2.tx and its crossing folders, signoff sim with the settings of heath/crossings.py).
   The DRIVER register's slew field is [18:16], reset to 2. Devices with a drain on pg or ng use an even
   finger count where their fins allow, so their drains are shared strips only.

Transmitter start-up state in the tx bench
   On a trial ladder the tx bench stopped with "65 transitions for 64 sent" at ss, 0 C and at tt, 105 C,
   0.665 V. The operating point left mux2 latches high, since they are opaque while the bench clocks
   start low, and the pad fell before the idle word. The tx deck now holds every mux2 latch of heath_tx at
   the idle word's low bit with .ic (heath.tx.latch_states), as the lane's bias deck does.

Slew ladder at ff, 105 C and 0.665 V
   With sl0 at 2 + 3 fins, ff at 105 C and 0.665 V took code 1 and its pad reached 23.52 ps, under
   25 ps by less than the 2 ps aimed for (`signoff sim signoff/heath.toml tx --corner ff --at temp=105
   --at vdd=0.665`). sl0 is now 3 + 3 fins, which gives 22.83 ps there while tt keeps code 2.

Receiver
--------

Trim compression
   With 4-fin PMOS steering switches the full trim code gave 11 mV, not 27, because the switches starved the trim current at a source-gate voltage of about 0.35 V. The switches are now 16 fins, and each binary leg is switched at its source.

Trim step at ss
   The first trim step was 1.4 mV at ss, because the first stage's transconductance was higher than the hand estimate. A 4-fin bias diode (least significant leg at half the reference) and a 108-fin first-stage tail give 1.78 mV at ss.

Reference kick-back
   The input pair's gate charge moved the threshold reference by about 5 mV during a pulse. A 100 fF capacitor on each reference in slice/rx.sp holds it to 1.7 mV with the real 2.9 kohm DAC output.

Bias and DAC run time
   The first unary DAC with 32-high stacks had about 1,650 devices in its bench and took 14 s an operating point. The second set used degenerated 4-stacks in a 2+2 segmented DAC, with 80 devices in rxbias, 70 in thdac_up and 58 in thdac_dn, and a lane still spent about a third of its time in these static cells, because every BSIM-CMG instance costs about 31 microseconds a time point whatever it does. It was replaced by the smaller set below.

Smaller bias and DAC set
   The set now holds 44 devices a receiver (rxbias 10, thdac_up 17, thdac_dn 17), down from 208, so the lane's two receivers carry 88 static devices in place of 416. Every current source is one device of many fins over a resistor, in place of a stack. The DACs are binary, with 256 fins and 0.2 V of degeneration a unit (1, 2, 4 and 8 units), which puts the sigma of the step at the major carry near 1.6% of a step at ss. Each cell is steered by two switches, and the complement of each bit comes from a one-device inverter with a 500 kohm load, so no decoder is needed. The fixed top source of thdac_up is a resistor from vdd. The dac bench at ss meets its rows with a worst span of 41.41 mV and steps of 2.640 to 2.882 mV over its 20 seeds (`signoff sim signoff/heath.toml dac --corner ss`). A 127-bit receiver PRBS through heath_rx at threshold code 10 took 125 CPU seconds at tt against 224 with the stacked set, with 0 errors and the same pad to latch delay within 0.1 ps (`python3 design/comparator_dev.py prbs --corner tt`, on each set), and it has 0 errors at ss and ff too. The static supply current of the set is about the same as before (192 against 188 uA at tt and code 10, dac bench deck).

DAC bias diode at ss
   The first single-device DAC used nmos_lvt for its bias diode and cells at about 8 nA a fin. At ss the diode's gate-source voltage, which is also its drain-source voltage, was only 0.08 V, below the four thermal voltages that weak inversion needs for saturation, so the saturated cells ran above their share. With the mirror and amplifier errors below, the step at ss came out 2.906 mV, only 1.2% below the 2.942 mV at tt where the supply alone puts it 5% below (zero-mismatch operating points of the dac bench deck at tt and ss). The diode and cells are now nmos_sram, whose higher threshold puts the diode at 0.19 V at ss and 0.25 to 0.28 V elsewhere.

Mirror drain voltage
   The 21 nm PMOS mirror changes its current by about 0.25% for 10 mV of drain voltage, even with 0.1 V of source degeneration. With the master drain at 0.6 vdd the ibias2 to master ratio was 0.993 at tt, 1.004 at ss and 0.984 at ss and 0 C, because the DAC bias diodes sit at 0.58 to 0.70 vdd depending on temperature (zero-mismatch operating points of the dac bench deck). The master now feeds a copy of the DAC bias diode (Nreplica) above the sense resistor, which equals the DAC's degeneration resistor, so the master drain sits where ibias2 and ibias3 do and the ratio is 1.000 at every corner. ibias0 and ibias1 feed the comparators' 4-fin diodes about 0.1 V lower, so a 5 kohm resistor in series brings their drains up to the master's, and the comparator bias is within 0.7% of the comparator bench's source at tt, ss and ff (comparator_bias_ua of the dac bench).

Error amplifier offset
   The error amplifier's tail is a resistor, so its current follows vref less a gate-source voltage that falls with temperature. At ss it ran 26% above its share of the master current, the load drains then differed by 34 mV, and with an amplifier gain of about 20 the sense node sat 1.6 mV high (zero-mismatch operating point at ss). The loads and the master are now pmos_rvt, which keeps the diode-connected load saturated at ss, the pair is nmos_slvt at 0.29 vdd, which leaves it about 0.22 V of drain-source voltage, and the tail resistor splits the remaining error between tt and ss. The sense node is 0.47 mV low at tt, 0.80 mV high at ss and 0.72 mV low at ff, against 200, 190 and 210 mV, and within 1.3 mV at the crossings.

Up-DAC pull resistor
   The first up DAC with a pull resistor gave a step of 3.077 mV against 2.942 mV for the down DAC at tt. The pull current falls as ref rises, so the up code moves cm down by about 10 mV over the range, and that in turn raises the pull current, which adds 5% to the step on top of the resistor acting in parallel with Rref. Both are ratios of resistors, so the up reference resistor (3.372 kohm) is sized for them and the steps agree within 0.1% at every corner.

DC code sweeps
   A DC sweep across codes failed to converge whenever a logic level flipped. The dac bench runs one operating point per code.

Cold operating points
   From a cold start every operating point of the current set needs dynamic gmin stepping, about 0.13 CPU seconds a run, and the dac bench took 58 CPU seconds at tt (`python3 benches/dac.py`). Each seed now starts from the nominal solution of the same code, which converges directly, gives the same thresholds within a microvolt and brings the bench to 17 CPU seconds at tt, and to 12 to 14 CPU seconds a corner under `signoff sim`, against 29 at ss for the stacked set.

Error amplifier at ss
   A PMOS-input error amplifier in the stacked rxbias drove a deep weak-inversion mirror into its own source node at ss and left the sense node 40 mV off, and was replaced by an NMOS-input amplifier.

Up-DAC step
   The up step of the stacked design was 1% low because of the output conductance of its fixed top source, now a resistor.

Bias start-up ringing
   The stacked bias rang with a 20% overshoot at start-up at ff until a 1 pF capacitor was placed from vdd to the mirror gate. The current set has 0.2 pF there. With supply ramps of 0.1 and 10 ns at ss and ff, every bias node and both thresholds at code 15 reach the operating point without ringing (at most two turns of direction larger than 1 mV). On the 0.1 ns ramp the sense node first jumps to about 0.44 V while the mirror gate is still high, and cm rises up to 21 mV above its final value at ff before the DAC currents are established. The thresholds are within 0.1 mV of their final value after 47 ns at ss and 25 ns at ff (`python3 design/bias_dev.py --corner ss --ramp 1e-10`, and the same for ff and 1e-8).

Mismatch seeds under sign-off
   Every seed of the first dac bench drew the same mismatch under signoff, because the sign-off header carries `.option seed=1` and ngspice keeps the first seed option it reads. The seed handling now lives in heath/spice.py (`corner_header(seed=...)`, built on `with_seed`), which drops that line before adding its own seed, and the dac bench and the comparator's offset decks both use it.

Receiver table of the design benches
   The datasheet's Receiver section held this table until the junction areas went on every FinFET. The comparator rows above the pad to latch delay come from the comparator design bench (design/comparator_dev.py) with the stacked bias and DAC set, before the smaller set above, and were not run again. The pad to latch delay and its errors come from `python3 design/comparator_dev.py prbs --corner CORNER` at threshold code 10, and the DAC and bias rows from `signoff sim signoff/heath.toml dac --corner CORNER` (12 to 14 CPU seconds a corner), both on the smaller set. The comparator bench drove its comparator from a bench source of 20 uA times vdd/0.7 over rscale (15.83 uA at ss), which the bias current row compares with the real rxbias output.

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt
        - ss
        - ff
        - Run
      * - Comparator trim step (mV)
        - 1.54
        - 1.78
        - 1.48
        - comparator design bench, trim sweep
      * - Comparator input noise, output noise over gain (mV rms)
        - 0.29
        - 0.43
        - 0.27
        - comparator design bench, .noise
      * - Comparator chain gain and bandwidth
        - 151, 8.4 GHz
        - 69, 9.4 GHz
        - 182, 11.2 GHz
        - comparator design bench, .ac
      * - Least overdrive that sets the latch, 50 ps pulse (mV)
        - 3.1
        - 5.3
        -
        - comparator design bench, overdrive sweep
      * - Pad to latch delay, rise and fall (ps)
        - 27.5, 25.5
        - 35.0, 32.5
        - 23.6, 22.0
        - 127-bit PRBS7 of XTL pulses through heath_rx, threshold code 10 (`python3 design/comparator_dev.py prbs --corner X`)
      * - Errors in that run
        - 0 in 127
        - 0 in 127
        - 0 in 127
        - same run
      * - Threshold DAC step, zero mismatch (mV)
        - 2.900
        - 2.782
        - 3.042
        - dac bench
      * - Threshold DAC span, worst of 20 mismatch seeds (mV)
        - 43.17
        - 41.41
        - 45.29
        - dac bench
      * - Threshold DAC largest and smallest step, 20 seeds (mV)
        - 3.005, 2.754
        - 2.882, 2.640
        - 3.150, 2.895
        - dac bench
      * - Comparator bias current from rxbias, ibias0 (uA)
        - 20.01
        - 15.73
        - 26.35
        - dac bench, zero mismatch

Comparator speed on the junction netlists
   The junctions took the comparator chain's -3 dB frequency from 8.41 to 5.96 GHz at tt and from 9.55
   to 6.24 GHz at ss, and its least overdrive for a 50 ps pulse at ss from 5.47 to 8.62 mV
   (`python3 design/comparator_dev.py noise` and `overdrive`, each on the cells with and without the
   junction terms). Most of the loss was at o3, where the drains of the 24-fin, three-finger input pair
   and the one-finger load doubled the node's capacitance, and the rest at o1 from the 96-fin pair. Stage
   three now has a 16-fin pair and its loads on two fingers, so their drains are shared strips only, the
   output buffer and the RS latch are on more fingers, and the first stage has a 128-fin tail over
   820 ohm. The chain gives 7.50 GHz at tt and 7.76 GHz at ss, and 7.28 mV of least overdrive at 50 ps
   at ss. More third-stage current gave more bandwidth but less gain and needed more overdrive (8.82 mV
   at 50 ps), and the first-stage pair keeps its 96 fins for offset and noise, so part of the loss stays.
   The trim step at ss moves from 1.78 to 1.61 mV with the larger tail.

Input clamp after turnaround
   A pin's own driver swings its pad VDD/4 each way through the receiver's 200 fF coupling, and when the driver lets go the pad steps to VDD/2 and the step lands on tap_ac, which then decays with the coupling's 8 ns. In the worst case, a pad held low from DC and released in 20 ps, the receiver without a clamp left 127, 133 and 115 mV on the comparator input 1 ns after the moment that the clamp now releases at tt, ss and ff (design/clamp_dev.py, build/dev/clamp), more than any threshold. A first clamp of a 20-fin PMOS beside an NMOS, about 650 ohm, still left 5 mV there at tt: the step pushed about 35 fC through the clamp into cm, which rxbias holds with 1 pF behind about 5 kohm, so cm rose 20 mV and was still falling with a 5 ns time constant when the clamp opened, and tap_ac follows cm only through Rac. A 9 pF capacitor on cm inside heath_rx cuts that kick to 3.3 mV, and the residual 1 ns after the release is 0.15, 0.16 and 0.13 mV at tt, ss and ff. It drifts up to 0.45 mV 11 to 16 ns later, as cm recovers with about 50 ns.

Clamp switch size
   cm sits about 0.25 V under VDD, where an NMOS hardly conducts, so the switch is a PMOS alone, sized at ss, where its gate drive at cm is about 0.43 V: 48 fins give a 119 ps time constant with Cac and settle the step to 0.1 mV in 0.85 ns. Switches of 32 and 40 fins without a dummy injected 1.4 and 1.8 mV at their release at ss, and a 22-fin PMOS dummy with both ends on tap_ac, which turns on behind the switch, brings that within 0.07 mV at every corner. While clamped, the pad sees Cac in series with the switch, 256, 390 and 179 ohm with 177, 187 and 150 fF at 4 GHz at tt, ss and ff, and a series RC swept at tt costs a transmitting pad most near 100 ohm. A switch weak enough to cost its own pad under 5% of its rise within a 50 ps pulse does not settle the step within the 1 ns hold at ss, so the switch takes the highest on resistance that settles in time and costs about 7%. With the clamp low it leaks about 20 pA at 105 C (under 1 uV across Rac) and adds 3.6 to 4.1 fF at tap_ac, which lowers a 50 ps pulse at the comparator input by 1.3 to 2.2%.

Receiving pin load
   Every receiving pad also carries its own end's disabled driver. Its legs' drains add about 27 fF, so the series equivalent of a receiving pin at 4 GHz rose from 9.07 fF and 615 ohm to 39.6 fF and 73.8 ohm at tt (38.0 fF and 78.2 ohm at ss, 41.0 fF and 74.0 ohm at ff; python3 -m heath.rxload CORNER). The channel generator calibrates the loss to coupler 4 with the tt figure on taps 1 to 3, so the lines carry slightly less loss of their own for the same 5 dB.

Receive clock path
------------------

Operating point of the deskew sweep
   The deck of the deskew sweep found no operating point at delay code 1 at tt. The switched loads of the delay line float behind their open pass gates, the matrix went singular, and gmin and source stepping both failed, while codes 0 and 20 converged. Every code now starts from rest (uic). The preamble keeps the strobe low for 2 ns and the dividers in reset for the first 1 ns, so the power-up wave has died out before the first strobe edge, and the edges are counted from the strobe's first rise. At code 20 the sampler clock edges from rest fall within 0.01 ps of those from the operating point, and the word clock edges within 0.15 ps (`python3 -m heath.deskew_sweep --corner tt --codes 20`, each way).

Last time step of the deskew sweep
   With its stop time on the 1 ps grid, the run of code 6 at tt reached the stop time less 4e-22 s by rounding, and ngspice failed that last step as too small. The stop time now lies a quarter step off the grid.

Strobe drift after training
   Codes trained at tt, 0.735 V and 0 C and run at 0.665 V and 105 C gave 0 errors in 128 bits on the transistor lane, but the sampler clock lay 33.8 ps late on the eye centre and the model's timing margin on those codes was 0.103 UI against the specification's 0.15 (`make drift`, doc/drift.txt). The strobe buffer, delay line and clock buffer have no counterpart in the data path, where the latch drives the sampler directly, and their delay grows by 32.7 ps over that range (0.208 ps/C and -0.152 ps/mV at tt). The periodic deskew bounds the drift in operation, and INTERVAL = 65535 keeps it to 0.33 ps between deskews at an assumed 1 C/s and 15 mV/s. Codes carried over the whole range without a deskew are not mended, so INTERVAL must not be left at 0. The logic bench's case deskew_drift shows the deskew follow the whole range on plant files of both ends, and the model's least margin of the eight bits on its codes is 0.304 UI at 105 C (`python3 -m heath.drift deskew` on the plant files with the spine). The lanes and strobe runs of `make drift` predate the spine and have not been run again.

Carried codes of the byte
   On the plant files of both ends (`make drift-plants`) made before the spine ran on transistors, the byte trained to delay codes 43 to 47 at 0.735 V and 0 C, not to the lane's 20, because the plant's 30 to 46 ps of estimated spine wire made the earlier passing run touch code 0, and the closed run one UI later won. The delay line's share of the strobe path grows with the code, so at those codes the strobe drifted 45.6 to 48.0 ps over the range against 32.7 ps at code 20, and the model's timing margin on the carried codes at 105 C was -0.038 UI at the byte's worst bit. The plant files were written again from block runs with the spine on transistors, whose wires less DQ3's are under 5 ps. The byte now trains to codes 17 to 19 at 0.735 V and 0 C and 40 to 42 at 0.665 V and 105 C, the strobe drifts 31.7 to 32.9 ps over the range at the cold codes, and the carried codes keep 0.072 UI at 105 C and 0.004 UI at 0 C at the byte's worst bit, both under the specification's 0.15 UI (`python3 -m heath.drift deskew`, doc/drift.txt). The periodic deskew moved every bit by 22 to 24 codes in the logic bench's case deskew_drift and left 0.304 and 0.347 UI.

Model of carried codes
   The first drift run built the model at the run condition from block runs with that condition's own driver calibration (14/13 at 105 C), while the lane ran the carried 9/9. The transistors' eye height on the cold_to_hot lane was then 16% under the model's (46.3 against 53.9 mV) and the model's timing margin 0.122 UI. The drift run now makes block runs at the run condition with the carried driver and slew codes (heath.blocks.measure takes driver_codes), and the model on them predicts 47.4 mV and a timing margin of 0.103 UI (`make drift`).

Strobe spine
   The strobe reached the eight delay lines through one capacitor in the first lane, and then through the seven other delay lines' input stages as a lumped load on the clkbuf. The plant added each bit's wire to that as 0.69 times an Elmore delay, from the clkbuf at the DQ0 end along 150 um of minimum-width M6 (50.6 to 73.3 ps at ss), and no transistor run drove the wire. Driven on transistors that way (`python3 design/spine_dev.py --corner ss --spine end-clkbuf`), the clkbuf gave a rising edge of 83.7 ps (20 to 80%) at the nearest tap (DQ0) and 96.6 ps at DQ3, and from DQ4 on the rising edge did not reach 80% of the supply before the strobe fell one UI later. The wire alone holds about 2.1 kohm and 32 fF at ss, so no buffer at one end could bring the far tap under the 30 ps allowed. Two clkbufs in the middle of the byte, one for each half, still gave 45.4 ps rising at the far taps (`--spine centre-clkbuf`). The strobe slice now sits between DQ3 and DQ4, and each half of the spine has its own spinebuf (8 fins into 32) driving four taps 20 um apart. The far taps' edges are 21.6 ps rising and 18.7 ps falling at ss (`python3 -m heath.spine --corner ss`). The clkbuf keeps its size, because it also clocks every sampler.

Strobe latch load
   The first lane at ss with the spine compared 128 bits without an error, but the model's sampling position was 2.6 ps early on the transistors' (1.4 against 4.0 ps), where it had been 0.30 ps before (`signoff sim signoff/heath.toml lane --corner ss`). The two spinebufs load the strobe latch's q with 32 fins, and its q crossed mid-rail 1.8 ps (rising) and 2.7 ps (falling) later than that of a latch driving a sampler's d, the load under which the comparator runs time every latch for the model (0.8 and 1.0 ps with the clkbuf before, `python3 design/spine_dev.py --corner ss --latch-load`). The block runs measured the strobe path from the strobe latch's own q, so the model never saw that delay. The interpolation of the strobe table between codes 24 and 32 added about 1 ps, measured at code 30 by a strobe run of codes 24, 30 and 32 at ss. The table keeps its spacing of eight codes, because each further code costs a delay line and clock path in the strobe runs. The strobe runs now time the path from a reference latch that follows the same set and reset pulses into a sampler's d, so the strobe latch's own load counts in the strobe path. The lane at ss then trained the same codes and gave the same transistor figures, and the model's sampling position came within 0.38 ps of them (3.65 against 4.04 ps).

Drift record before the spine
   The block runs that the record of the last `make drift` names predate the spine and lack its two fields, so BlockRuns.from_json refuses them, and `python3 -m heath.drift deskew` could not compute the lane's model margins again from them. Keeping the margins stored in the record instead gave 0.171 UI on the codes carried from 105 C to 0 C, a figure of the record's older reading of DQ0's comparator codes, not the 0.166 UI of the present model. The model reads none of the spine's fields, so the drift module now builds the model of such block runs from the fields that it reads, which gives 0.103 and 0.166 UI again (`python3 -m heath.drift report`), and doc/drift.txt states that the record's trainings, lanes, strobe runs and block runs predate the spine.

Spine of the x16 page
   After the spine ran on transistors, `make x16` could not have written its page, because heath/x16.py still took the strobe wires and the fan-out from the plant's old Elmore wire model, which the plant no longer has. The page now takes each bit's strobe wire from the block runs' spine fields, as the byte plant does, and its one-strobe column from a transistor run of a spine with eight taps on each buffer (python3 -m heath.x16 runs). Its spread from the nearest to the farthest delay line is 36.1 ps at ss against 6.8 ps for the byte as built, where the Elmore model had given 103 and 23 ps (doc/x16.rst, `make x16`).

Delay line span of the design bench
   The datasheet's Receive clock path section opened with this table of the delay line alone (design/dline_dev.py with a 4 GHz clock), taken before the strobe spine. The strobe path delays of the block runs took its place. They run from a reference latch through the strobe latch's load, the spine, DQ3's delay line and the clock buffer (datasheet, Model inputs).

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt
        - ss
        - ff
        - Run
      * - Delay line, code 0 and code 63 (ps)
        - 70.5, 299.7
        - 95.7, 384.5
        - 56.4, 256.8
        - delay-line design bench, 4 GHz clock
      * - Delay line duty-cycle error, worst code (ps)
        - 2.9
        - 2.6
        - 3.0
        - same run

Strobe runs at ss with junction capacitance
   With junction areas the strobe path at ss grew from 173 and 465 ps at codes 0 and 63 to 253 and
   577 ps, and the lane bench at ss stopped in its block runs with "sampler clock 32 crossed 0.3325 V
   as [1], expected [1, -1]" (`signoff sim signoff/heath.toml lane --corner ss`, first run on the
   junction netlists). The sampler clock of code 32 fell 403 ps after the strobe's falling edge, while
   the first strobe run stopped 380 ps after it. The design was right and the window short. The strobe
   runs of heath/strobe_runs.py now wait 560 ps (codes 0 to 32) and 800 ps (codes 40 to 63). The drift
   record's own strobe run (heath/drift.py) was not changed or run again.

Delay line on the junction netlists
   The junctions of the switches and stage drains about doubled the delay line's code-0 delay (70.5 to
   153.6 ps at tt, 95.7 to 211.5 ps at ss, 56.4 to 119.5 ps at ff) and widened its range to 252.3,
   318.6 and 218.4 ps at tt, ss and ff (`python3 design/dline_dev.py dline --corner CORNER`). The
   range at ff stays above the 190 ps that the deskew rule needs (design review R6), so the line was not
   changed. At ss the step from code 15 to 16 is only 0.35 ps, still monotonic.

Lane and model with the strobe spine, before the junction areas (history)
   These runs were made on the cells without junction areas and are kept as history; the datasheet gives the runs of the present cells. After the spine went in, the lane at ss (`signoff sim signoff/heath.toml lane --corner ss`) trained delay code 30 and compared 128 bits without an error, with an eye of 0.882 UI. Its sampler clock lay 4.04 ps late on the eye centre against 3.65 ps in the model, an error of 0.38 ps (row at most 6 ps), and the errors of edge spread, eye height and eye width were 12.8%, 2.2% and 1.7%. The model's margins at the lane's trained codes were 13.1 mV and 0.330 UI. In that lane the strobe latch output reached DQ3's tap 20.7 ps (rising) and 18.8 ps (falling) later, within 0.3 ps of the spine run. The lane's transient took 607 CPU seconds for 15,193 time points and 922 FinFETs, and the whole bench 876, with other runs on the machine. At tt (`signoff sim signoff/heath.toml lane --corner tt`) the lane trained delay code 16 and compared 128 bits without an error, with an eye of 0.874 UI, a sampling position of 2.80 ps against the model's 2.41 ps (error 0.39 ps), errors of edge spread, eye height and eye width of 12.5%, 1.1% and 1.8%, and 0.327 pJ a bit. Its transient took 636 CPU seconds and the whole bench 951. At ff (`signoff sim signoff/heath.toml lane --corner ff`) it trained delay code 26 and compared 128 bits without an error, with an eye of 0.881 UI, a sampling position of 1.64 ps against the model's 2.05 ps (error 0.41 ps), errors of edge spread, eye height and eye width of 14.1%, 0.6% and 1.9%, and 0.421 pJ a bit. Its transient took 652 CPU seconds and the whole bench 911. The three lanes ran one after another with other runs on the machine, and every lane row held at every corner. The first lane with the spine at ss, whose block runs still timed the strobe path from the strobe latch's own output, gave the same transistor figures and an error of 2.6 ps (Design notes, Receive clock path).

   The model bench after the spine went in (`signoff sim signoff/heath.toml model --corner ss`, and the same at tt) gives margins of 15.6 mV and 0.331 UI at ss and 17.4 mV and 0.354 UI at tt, against 15.6 mV and 0.333 UI, and 17.4 mV and 0.364 UI, in the model bench's run that the Margins section held before, which was made before it (Design notes, Model). Its strobe duty error is 1.23 ps at ss and 1.64 ps at tt (0.4 ps before). The spine buffers delay the strobe latch's falling edge by 0.9 ps (ss) and 0.8 ps (tt) more than its rising one (`python3 design/spine_dev.py --latch-load`), which is most of that change. The bench took 235 and 255 CPU seconds with other runs on the machine. The spine adds its own run (0.7 CPU seconds at ss) and about 0.6 CPU seconds to each of the two strobe runs: the strobe run of codes 0 to 32 at ss took 36.0 CPU seconds with the spine and 35.4 with the lumped load of the seven delay lines, run one after the other on the same deck, before the reference latch and its sampler (about 30 FinFETs against the run's 900) joined each strobe run.

Lane
----

Simulation cost
   Every BSIM-CMG instance costs about 10 microseconds a Newton iteration in ngspice whatever it does, and the lane takes about 3.7 iterations a time point, so its transient follows its FinFET count times its number of time points. The first lane (1,206 FinFETs, 25 ns at a 1 ps step, Sparse) took 1,810 CPU seconds for its transient at tt in the signoff run of .ci/run. With the levers below the lane held 1,238 FinFETs and ran 22.8 ns at a 1.5 ps maximum step, and its transient took 815, 670 and 821 CPU seconds at tt, ss and ff in `signoff sim signoff/heath.toml lane` (726 for the same tt deck in `make stepcheck CORNER=tt`). The static bias and DACs of the two receivers held 416 of those FinFETs, and the smaller bias and DAC set (Receiver) brought the lane to 926 FinFETs and its transient to 524, 479 and 548 CPU seconds. That is still over the 400 budgeted, so lane_cpu stays in signoff/pending. Each attempt on the budget is recorded with its run and its figures before and after in doc/attempts/lane_cpu-1.md to lane_cpu-4.md, and the last record gives the analysis of why 400 is out of reach with this lane. The levers below were measured on the tt lane with the tt codes. CPU seconds on this shared machine vary by up to 20% from run to run with its load, so each lever is also given in time points or iterations where that is the steadier figure.

KLU
   On the first 6 ns of the lane at a 1.5 ps step, Sparse took 296 CPU seconds, of which 67 went to factoring and solving, and KLU took 222, of which 15 (same 4,715 time points and 15,000 iterations). The lane deck and its starting-point runs ask for KLU. Runs with .noise keep Sparse because KLU breaks them.

Operating point
   The lane's operating point failed direct Newton and gmin stepping and converged only by source stepping, in about 2,300 iterations and 30 CPU seconds under KLU (92 under Sparse in the profile of the first lane). The bench now solves three blocks alone, each with 75 ohm to VTT on its pads: both transmitters with their inputs at their starting levels, both receivers held clear, and the strobe buffer with the deserializer held in reset. Every node voltage that a source does not fix goes to the lane as a .nodeset, and the lane's operating point then converges in 8 iterations. The three runs take 9 to 14 CPU seconds in the same bench run (ss and tt), and nothing is kept between runs.

Deserializer operating point
   The deserializer's .op failed by every stepping method, because its dynamic latches and the delay line's switched load nodes float at DC. A 1 Gohm shunt on every node made it converge, but it left stack and storage nodes up to 0.6 V from the lane's own solution, and the lane still needed source stepping from there. Taken as the first point of a 1 ps transient, the same deck converges by source stepping, so every block's operating point is taken that way.

Nodesets under KLU
   A .nodeset on a node that only a voltage source touches has no matrix entry under KLU, and ngspice stopped the run. The nodes inside a device (named with #) can't take a nodeset at all. The starting point leaves out both kinds.

Deserializer starting point at 0 C
   At tt, 0.735 V and 0 C and delay code 20 the deserializer's bias deck found no operating point (singular matrices on the delay line's switched load nodes, then gmin and source stepping failed with timestep too small), so the drift run's training at that end stopped before the lane (`make drift`, build/drift/train/cold/bias). A bias deck that fails is now run again with a shunt of 1 Tohm on every node (.options rshunt), which converged there by source stepping in 2,772 iterations. At code 13 the same deck converged without it. The shunt stays in the bias deck that gives the starting guess, and the lane runs without it. At tt, ss and ff the plain run converges, so the sign-off lanes take the same path as before. The crossed corner ss, 0 C failed with the shunt too and now takes a third step, a power-up from rest (Crossed corners).

Transmitter start-up state at 0.735 V, 0 C
   The lane at tt, 0.735 V and 0 C on codes trained at 0.665 V and 105 C stopped with "the DQ pad made 65 transitions for 64 sent" (`make drift`, case hot_to_cold). The transmitters' bias deck had settled every mux2 latch high, because the latches are opaque while the bench clocks start low, so both pads started high and the DQ pad fell when the clocks first opened the latches. A .nodeset on the latch nodes was lost in the gmin stepping that the deck needs, so the bias deck now holds each latch at the preamble's low bit with .ic, which the transient's own operating point keeps, and the lane takes those voltages as its starting guess. The case then gave 0 errors in 128 bits. The .ic applies at every corner. At tt, ss and ff the lane's pad transitions matched those sent without it. With it the lane bench gave the figures of the datasheet again at tt and ss (`signoff sim signoff/heath.toml lane --corner tt`, then `--corner ss`: 0 errors in 128 bits at both, eyes of 0.874 and 0.882 UI, sampling positions of +4.10 and +3.73 ps, 13 and 12 operating point iterations, 765 and 916 CPU seconds), and ff was not run again. The crossed corner ff, 105 C, 0.665 V stopped for the same cause (Crossed corners) and was not run again.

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

Two definitions of eye height
   The lane first measured its eye height with a function of its own, which counted every excursion of a bit without a transition, the pulses' own tails included, and gave 23.0 mV at tt where the model's definition gives 55.2 mV on the same waveform. A comparison between two definitions says nothing about the model, so the lane now measures the transistors' comparator input with the model's own function (heath.model.eye_height) and the lane's function was removed.

Model comparison past the end of the run
   The first trained lane at tt stopped with "bit windows lie outside the waveform", because the comparison took the whole burst in words, whose last slots lie after the run stops with the postamble's last pulse. The model and the transistors are now compared on the same sequences, which end one word after the data (signoff sim lane at tt, run again from its raw file).

Codes from the training logic
   The lane's code searches (trims at zero mismatch, thresholds at half the smallest pulse, the delay code at the middle of the bit) were replaced by the logic trained on the model of the lane's corner in the same bench run. The logic chose lower thresholds (8 and 8 at tt, against 11 and 10 from the searches) and delay code 18 (against 19), and the lane still compared 128 bits without an error at tt, ss and ff, with an eye of 0.874 to 0.882 UI (signoff sim lane --corner tt,ss,ff).

Strobe delay across a period
   The first deskew search paired each strobe edge with the next sampler clock edge, which at code 63 (350 ps at tt, more than a 250 ps strobe period) belonged to the previous strobe edge, so the delay line looked non-monotonic. The search now pairs the n-th rising edges of the strobe and the sampler clock, counted from a strobe that starts at rest.

Test run time
   pytest took over ten minutes while lanes ran beside it, because numpy's linear algebra started a thread for every core in the channel model's tests. The Makefile sets one thread a process, and the tests take about 11 seconds.

Model codes of the lane's own bit
   The lane bench's model comparison and the drift record read the trims and thresholds of DQ0 with the delay code of DQ3, while the transistor lane carries DQ3's codes. The bits differ only where training gives them different codes (at tt, 0.665 V and 105 C the trim of comparator N, 0 against 1), and there the model's timing margin read 0.171 UI for 0.166. heath.lane_bench.bit_codes now moves every code of the lane's bit into the place the model reads (tests/test_lane.py).

Lane table before the strobe spine
   The datasheet's Lane section held this table of `signoff sim signoff/heath.toml lane --corner tt,ss,ff`, three lanes run side by side on the shared machine, on the cells before the strobe spine ran on transistors (926 FinFETs). Its trained delay codes 18, 32 and 28 are that lane's. With the spine the lane trained codes 16, 30 and 26 at tt, ss and ff (datasheet, Receive clock path), and the Lane table that the results generator writes took its place. The transient was over the 400 CPU seconds budgeted and the whole bench over 600 (lane_cpu in signoff/pending). Side by side with other runs a lane takes up to about 20% more CPU seconds.

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt
        - ss
        - ff
        - Source
      * - Errors in bits compared
        - 0 in 128
        - 0 in 128
        - 0 in 128
        - transistors
      * - Latch output eye width at the sampler input (UI)
        - 0.874
        - 0.882
        - 0.881
        - transistors
      * - Model's eye width, and its error against the transistors
        - 0.890, 1.8%
        - 0.877, 0.6%
        - 0.897, 1.9%
        - model
      * - Latch output edge spread at the sampler input (ps)
        - 15.8
        - 14.7
        - 14.9
        - transistors
      * - Model's edge spread, and its error
        - 13.8, 12.8%
        - 15.4, 4.8%
        - 12.8, 14.1%
        - model
      * - Eye height at the DQ comparator input (mV)
        - 55.2
        - 50.9
        - 59.5
        - transistors
      * - Model's eye height, and its error
        - 55.8, 1.1%
        - 52.1, 2.2%
        - 59.9, 0.6%
        - model
      * - Sampling position, sampler clock less eye centre (ps)
        - +4.1
        - +3.7
        - +4.9
        - transistors
      * - Model's sampling position, and its error (ps)
        - +3.5, 0.63
        - +4.0, 0.30
        - +3.9, 0.96
        - model
      * - Margins at the trained codes, voltage and timing
        - 14.5 mV, 0.369 UI
        - 12.8 mV, 0.341 UI
        - 15.5 mV, 0.379 UI
        - model
      * - Energy a bit, strobe path shared by eight bits (pJ)
        - 0.326
        - 0.273
        - 0.421
        - transistors
      * - of which DQ transmitter, DQ receiver, deserializer (pJ)
        - 0.104, 0.173, 0.013
        - 0.097, 0.132, 0.015
        - 0.115, 0.241, 0.020
        - transistors
      * - Strobe edges less data edges at the pads (ps)
        - -1.1
        - -0.8
        - -1.3
        - transistors
      * - Driver codes pull-up, pull-down, slew
        - 10, 10, 1
        - 23, 21, 3
        - 2, 3, 0
        - ZQ and slew calibration
      * - Trained codes: DQ trims, DQ thresholds, delay
        - 0/0, 8/8, 18
        - 1/1, 7/8, 32
        - 0/0, 8/8, 28
        - logic on the model
      * - Trained codes: strobe trims and thresholds
        - 0/1, 7/7
        - 1/1, 7/7
        - 0/1, 7/7
        - logic on the model
      * - Operating point iterations, transient time points
        - 13, 15,195
        - 12, 15,193
        - 14, 15,193
        - transistors
      * - CPU seconds: block runs, everything before the transient, transient, whole bench
        - 210, 285, 524, 810
        - 198, 262, 479, 742
        - 251, 321, 548, 869
        - lane bench rusage

Latch set and reset delays apart
   On the junction netlists the lane at tt missed the edge spread row by a little: the model gave
   13.28 ps of spread against the transistors' 16.76 ps, 20.8% against the 20% allowed (`signoff sim
   signoff/heath.toml lane --corner tt,ss,ff`, first lanes on the junction netlists). The block runs time
   comparator P and the set edge, and the model takes that delay for both edges, while the reset path
   through comparator N to the falling q was 1.6 to 2.6 ps faster. The latch alone set in 13.23 ps and
   reset in 12.00 ps at tt (`python3 design/dline_dev.py rslatch`), because the junctions slowed the
   set follower Nmn_sf more than the reset device. After the RS latch moved to two fingers the lanes gave
   16.5, 8.8 and 16.6% at tt, ss and ff. The set follower now has 7 fins, which brings set and reset
   within 0.5 ps at every corner (10.53 and 10.91 ps at tt, 13.77 and 13.80 ps at ss, 8.74 and 9.22 ps at
   ff, the same bench), so the model's one delay serves both edges.

Slew codes of three bits in the block record
   With the third slew bit ss calibrated to code 5, which the block runs' record refused as "slew code
   must be an integer from 0 to 3, not 5", and the lane bench at ss stopped. The record now takes every
   code up to zq.SLEW_MAX.

Lane at 10 Gb/s before the junction areas (history)
   The transistor figures below come from one run of `signoff sim signoff/heath.toml lane10g --corner tt` on the shared machine, on the cells before the junction areas.

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt
        - Source
      * - Errors in bits compared
        - 0 in 128
        - transistors
      * - Latch output eye width at the sampler input (UI)
        - 0.784
        - transistors
      * - Model's eye width, and its error against the transistors
        - 0.791, 0.9%
        - model
      * - Latch output edge spread at the sampler input (ps)
        - 21.6
        - transistors
      * - Model's edge spread, and its error
        - 20.9, 3.2%
        - model
      * - Eye height at the DQ comparator input (mV)
        - 48.7
        - transistors
      * - Model's eye height, and its error
        - 50.2, 3.0%
        - model
      * - Sampling position, sampler clock less eye centre (ps)
        - +1.1
        - transistors
      * - Model's sampling position, and its error (ps)
        - +1.0, 0.15
        - model
      * - Margins at the trained codes, voltage and timing
        - 13.8 mV, 0.283 UI
        - model
      * - Energy a bit, strobe path shared by eight bits (pJ)
        - 0.267
        - transistors
      * - of which DQ transmitter, DQ receiver, deserializer (pJ)
        - 0.083, 0.139, 0.017
        - transistors
      * - Strobe edges less data edges at the pads (ps)
        - -3.0
        - transistors
      * - Driver codes pull-up, pull-down, slew
        - 10, 10, 1
        - ZQ and slew calibration
      * - Trained codes: DQ trims, DQ thresholds, delay
        - 0/0, 8/8, 34
        - logic on the model
      * - Trained codes: strobe trims and thresholds
        - 0/1, 7/7
        - logic on the model
      * - Operating point iterations, transient time points
        - 13, 12,263
        - transistors
      * - CPU seconds: block runs, everything before the transient, transient, whole bench
        - 238, 284, 490, 773
        - lane bench rusage

   The whole bench took 12.1 minutes of wall time. The logic trained every DQ to thresholds 8 (DQ2's comparator N to 7) and to delay code 34 or 35. The sampler needs a strobe path delay of half a unit interval plus a whole number of unit intervals. At tt that is 188 ps (code 18) at 8 Gb/s, and 150 or 250 ps at 10 Gb/s, where training kept the closed run about code 35 over the run that reaches code 0.

Sending pin's own receiver in the block runs
   Each lane now starts from the other direction's tail, so the sending pad carries its own receiver, clamped, which python3 -m heath.rxload --clamped gives as 123 fF in series with 563 ohm at 4 GHz at tt. The block runs drove a bare driver and pad, so the model's pulses were 6 to 8 mV larger than the lane's, and the model's eye height missed the transistors' by 22.2% in the write lane and 33.7% in the read lane at tt (signoff sim lane and lane_read at tt, build/signoff/dev.lane.tt and dev.lane_read.tt), and by 20.7 to 26.5% at ss and ff. A single edge at tap 4 drops from 68.3 to 65.3 mV with that load, and the transitions that follow lose more, because the slower pad edge widens every pulse. With the same series RC beside every driver of the edge and aggressor runs, the model compared with the same lane waveforms within 2.6% and 7.1% in height and 1.7% and 4.9% in spread (a rerun of the tt block runs against those lanes' own waveforms). The edge and aggressor runs now place it beside every sending driver.

Controller pad after a turn-off
   In a read the controller's pad lets go into the mainline, whose far termination is 1.5 ns away and whose loaded taps reflect part of the step, so it settles more slowly than a tap, which ends in its coupler's 75 ohm far port after 25 ps. At the clamp release, 1 ns after the turn-off, the controller's pad was still 4.2 mV under VTT at tt and 5.1 mV at ss, and Cac carried that step to the comparator, which sat 4.7 and 6.9 mV positive at the latch release and decayed with Rac and Cac over about 8 ns (residue_dq_mv of lane_read at tt and ss). Package 4's pad in a write was at VTT within 0.1 mV at the release. No bit was lost at any corner, and the model does not count this residue, so the first bits of a read at the minimum gap ride on it.

Lost clamp
   A copy of the tree with the clamp devices removed from heath_rx (tests/cases/rx_clamp_lost.patch, a deliberate test bug applied to a copy outside the repository) ran the read lane at tt. The controller's DQ comparator input jumped to +155 mV at its driver's turn-off and still stood at +123 mV at the latch release, both latches were set at once, dq_q and dqs_q were high for 99.5% of the 3 ns after the release, and the bench stopped with "shifts 39, 40 tie at 19 errors, so the alignment is ambiguous" and exit 1 (build/dev/lane_noclamp/noclamp.tt). The same lane with the clamp gave 0 errors in 128 bits.

Block runs for the model
------------------------

Noise read at the comparator output
   The first noise run took .noise at the comparator output with the input at its trip point and gave 0.063 mV rms at tt. There the CMOS output buffer sits at mid-rail with a gain of about 1.2e5 and a pole near 0.4 GHz, which narrows the band that the integral covers, although the comparator never works there in operation. The run now reads the noise at o3, the last linear stage, and gives 0.293 mV at tt, as the comparator design bench does (heath.trip_runs.noise_run at tt).

Noise spectrum not written
   spice.run writes only the last plot of a run, which for .noise holds the integrals and not the spectrum, so the first noise run had nothing to integrate. heath/trip_runs.py runs its noise deck with a control block that writes the spectrum plot, with the same log checks.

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

Divider load in the aperture trials
   To save run time the first aperture trials loaded the sampler's ckb with the divider's input inverter alone. The divider's pass gates take that net too, so the load was too light. Each trial now carries the whole divider, and two trials share one sampler (the even flop at the rising edge, the odd flop at the falling edge, the data moving back between them), which keeps about the run time of the first version.

Read responses outlast the write ones
   A read's edge and aggressor responses at the controller's comparator input carry echoes until about 2.7 ns after the edge at package 4, where a write's settle within 1.6 ns. Cut at 1.6 ns, the read runs at ss gave 9.51 mV of voltage margin and hid 5.7 mV of loss, so the read runs span 2.8 ns. The aggressor events of one run were 1.1 ns apart, which is enough at package 4 only: at package 1 the next event's crosstalk arrived inside the earlier event's window, and the model refused that response as unsettled (2.6 mV at the window's end). A write's events are now 1.1 ns apart plus coupler 4's delay less that of the package's coupler, and a read's 2.8 ns (heath/edge_runs.py, runs under build/signoff/dev.read.model).

Operating points with the clamp
   With the clamp in heath_rx each edge and aggressor run needed about 2,500 Newton iterations for its operating point, against 243 before, about 20 s a run. Each record's runs now start from two operating points found once with Sparse, one for a line resting low and one for a line resting high, and every mode and package converges from them in 5 iterations, with responses within 0.015 mV of a run that finds its own.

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


A dead lane passing the burst comparison
   The plant's burst comparison took the word alignment with the fewest errors over a range of lags, and an all-zero stream found none at a lag where only the preamble and postamble were compared (tests/test_plant.py, word alignment case). An alignment now counts only if it compares every slot from the first to the last 1 sent, so a dead lane or a missing strobe fails every code, as the training rule requires.

A pulse that never crosses its threshold
   When one comparator's worst pulse stayed under its threshold, its latch edges were not numbers, and Python's min and max kept or dropped them by argument order, so the eye could look open for one polarity order and closed for the other. Such a side now closes the eye (tests/test_model.py, case with either polarity under the threshold).

Model budgets before the slew code
   The datasheet's Margins section held these three tables, printed by the model bench (`signoff sim signoff/heath.toml model --corner CORNER`, block runs made in the same run) before the driver had its slew code and before the channel's other taps carried the receiver's series RC, and the margin scan below from the same run at ss (`make plots`), in which each point moves one code from its trained value and holds the others. On the cells of commit 2addad9 the model bench in the run of .ci/run gave 15.6 mV and 0.331 UI at ss. The model bench's tables that the results generator writes took their place, and the scan of `make plot-margins` on the sign-off run's lane at ss takes the place of the scan.

   .. list-table:: Voltage budget (mV)
      :header-rows: 1

      * - Item
        - tt
        - ss
        - ff
      * - Smallest pulse, worst pattern and crosstalk (P / N)
        - 54.5 / 56.5
        - 52.6 / 54.9
        - 61.1 / 63.0
      * - Largest disturbance on a quiet bit (P / N)
        - 4.6 / 5.8
        - 4.2 / 5.6
        - 5.3 / 6.2
      * - of which crosstalk, both neighbours at their worst alignment
        - 4.4
        - 4.3
        - 4.4
      * - Trained threshold (P / N)
        - 26.2 / 26.1
        - 24.9 / 25.0
        - 27.5 / 27.4
      * - Least overdrive for the worst pulse's width (P / N)
        - 3.3 / 3.4
        - 4.2 / 4.3
        - 2.9 / 3.0
      * - Residual offset after trim
        - 0.8
        - 0.9
        - 0.7
      * - Noise at 1e-12, and rms
        - 2.07, 0.29
        - 3.02, 0.43
        - 1.88, 0.27
      * - Margin above the threshold (P / N)
        - 22.2 / 24.3
        - 19.6 / 21.7
        - 28.1 / 30.0
      * - Margin below the threshold (P / N)
        - 18.7 / 17.4
        - 16.8 / 15.6
        - 19.6 / 18.5
      * - Voltage margin
        - 17.4
        - 15.6
        - 18.5

   .. list-table:: Timing budget (ps)
      :header-rows: 1

      * - Item
        - tt
        - ss
        - ff
      * - Edge spread of the latch output at the sampler
        - 18.8
        - 19.3
        - 15.8
      * - Random jitter rms, data / strobe
        - 0.20 / 0.23
        - 0.32 / 0.33
        - 0.16 / 0.16
      * - Random jitter at 1e-12, one side
        - 2.2
        - 3.3
        - 1.6
      * - Sampler setup / hold
        - 6.1 / -1.8
        - 7.4 / -2.1
        - 5.6 / -1.3
      * - Strobe duty error
        - 0.4
        - 0.4
        - 0.6
      * - Delay step at the trained code
        - 3.7
        - 4.6
        - 3.2
      * - Setup / hold side, rising strobe edge
        - 49.5 / 52.4
        - 47.6 / 52.9
        - 52.4 / 52.4
      * - Setup / hold side, falling strobe edge
        - 49.9 / 52.0
        - 47.2 / 53.2
        - 51.8 / 53.1
      * - Timing margin (ps / UI)
        - 45.5 / 0.364
        - 41.6 / 0.333
        - 48.6 / 0.389
      * - Strobe path drift against the data path from 0.735 V, 0 C to 0.665 V, 105 C, with no deskew (Drift after training)
        - +32.7
        - +40.6
        - +26.8

   .. list-table:: Trained codes and windows
      :header-rows: 1

      * - Item
        - tt
        - ss
        - ff
      * - Threshold codes, DQ (P / N)
        - 9 / 9
        - 9 / 9
        - 9 / 9
      * - Threshold window, DQ P
        - 3 to 15
        - 3 to 15
        - 3 to 15
      * - Threshold window, DQ N
        - 3 to 15
        - 3 to 15
        - 3 to 15
      * - Threshold codes, strobe (P / N)
        - 8 / 8
        - 8 / 8
        - 8 / 8
      * - Threshold window, strobe P and N
        - 1 to 15
        - 1 to 15
        - 1 to 15
      * - Trims, DQ (P / N)
        - 0 / 0
        - 0 / 0
        - 0 / 0
      * - Delay window at threshold code 8
        - 4 to 31
        - 22 to 42
        - 12 to 43
      * - Delay window at the trained thresholds
        - 5 to 32
        - 22 to 43
        - 12 to 44
      * - Delay code
        - 18
        - 32
        - 28
      * - CPU seconds, block runs / model
        - 223.9 / 0.2
        - 152.2 / 0.2
        - 258.5 / 0.1

   .. image:: plots/model_ss.png

Model margins at 10 Gb/s before the junction areas
   The datasheet's 10 Gb/s section held this table of the model bench at tt, the 10 Gb/s column from `python3 benches/model.py --corner tt --rate 10` (`make plots`) with thresholds 9 and 9 and delay code 35, and the 8 Gb/s column from `python3 benches/model.py --corner tt` on the same cells with thresholds 9 and 9 and delay code 18, all before the junction areas. There the isolated pulse at the comparator input was 93.7 ps wide at half its peak at tt, nearly a whole unit interval at 10 Gb/s, so a pulse that followed one of the other sign was narrowed to about 67 ps and lost 5 to 6 mV of its peak, and the least overdrive at 67 ps was extrapolated along the first segment of the block runs' table, whose narrowest pulse was 70.3 ps. The plot doc/plots/model_10g_tt.png of that run was drawn again by `make plot-10g` on the cells with junction areas.

   .. list-table:: Model margins at tt (model bench)
      :header-rows: 1

      * - Item
        - 10 Gb/s
        - 8 Gb/s
      * - Smallest pulse, worst pattern and crosstalk (P / N, mV)
        - 49.6 / 52.2
        - 55.5 / 57.5
      * - Largest disturbance on a quiet bit (P / N, mV)
        - 4.7 / 6.5
        - 4.6 / 5.9
      * - Worst pulse's width at half maximum (P / N, ps)
        - 67.2 / 66.3
        - 83.1 / 81.7
      * - Least overdrive for that width (P / N, mV)
        - 3.80 / 3.82
        - 3.34 / 3.38
      * - Residual offset after trim, noise at 1e-12 and rms (mV)
        - 0.77, 2.07, 0.29
        - 0.77, 2.07, 0.29
      * - Edge spread of the latch output at the sampler (ps)
        - 24.4
        - 17.8
      * - Random jitter rms data / strobe, and at 1e-12 one side (ps)
        - 0.21 / 0.21, 2.1
        - 0.21 / 0.21, 2.1
      * - Delay window at the trained thresholds
        - 26 to 44
        - 5 to 32
      * - Voltage margin (mV)
        - 16.7
        - 17.4
      * - Timing margin (ps / UI)
        - 31.2 / 0.312
        - 45.9 / 0.367
      * - CPU seconds, block runs / model
        - 263.8 / 1.6
        - 277.3 / 0.1

Comparator noise without the receiver's network
   The model's comparator noise came from a .noise run of comparator P with ideal sources on both
   inputs, which leaves out the thermal noise of Rac and the kT/C of the coupling and reference
   capacitors. noise_run in heath/trip_runs.py now holds both comparators inside the receiver's own Cac,
   Rac, Cref_up and Cref_dn (read from slice/rx.sp), puts each at its trip point through a source in
   series with Rac and runs .noise from there with Sparse, and the model takes the noisier comparator.
   At ss this gives 0.450 mV rms against 0.344 mV from the old deck on the same cells
   (`signoff sim signoff/heath.toml model --corner ss,tt`, build/signoff/dev.model.model), about
   0.75 mV of voltage margin at 1e-12.

Margins over the DQ alone
   margin_mv took the DQ comparators only, although the strobe clocks every bit: with both strobe
   thresholds at code 1 the model gave the strobe -1.58 mV while margin_mv read 15.19 mV on the same
   block runs at ss. margin_mv is now the least over the DQ and the strobe comparators, and the bench
   prints dq_margin_mv and strobe_margin_mv beside it. eye_width_s took the data side's jitter alone while
   the timing margin took data and strobe in quadrature, and both now take the quadrature sum.

Strobe path drift on the junction netlists
   With the junction areas the delay line's own delay about doubled, and the strobe path's drift against
   the data path over the range from 0.735 V, 0 C to 0.665 V, 105 C grew from 32.7 to 56.4 ps at tt
   (`make drift`, doc/drift.txt). Codes trained cold and carried hot without a deskew then gave 4 errors in
   128 bits on the transistor lane, where the record before the junction areas had none. The periodic
   deskew still holds the margins (0.300 UI hot after it, logic bench case deskew_drift), and the
   interval that the drift budget allows fell from 9.7 to 5.3 s, still 40 times INTERVAL's longest
   setting. No fix is built: the carried codes would need a strobe path with less fixed delay or a data
   path that tracks it, and the row stands on signoff/pending as training_drift.

Training that stops in the model bench
   Under the planted fault thdac_dn_bit3_node, whose down step falls to about 1.3 mV at ss, the read's training found no delay code at threshold code 8, because the read's quiet excursions are larger than the write's and the fault lowers comparator N's threshold at code 8. The model bench stopped with an error, and the fault check failed: an error is no catch (.ci/run on a clean clone of f497560, fault phase). A phase that finds no passing code stops the logic's training in Fail with the trims nulled, the thresholds at code 8 and the delays at code 0, so the model bench now prints training_stopped and judges the margins on those codes, and a block that breaks training fails the margin rows instead of the bench (tests/test_model.py, case test_a_training_that_stops_is_judged_on_the_codes_it_reached). On a copy of the tree with the fault applied, the model bench at ss then gave training_stopped 0 and margin_mv 3.45 mV against 6 (comparator N at 13.0 mV), read_training_stopped 1 and a read margin of -7.58 mV, and exited 0 (`signoff sim signoff/heath.toml model --corner ss` on that copy).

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

Transmit word into the gearbox
   The first run of the OpenROAD flow missed setup by 198 ps at the slow corner after global routing, and the repair could not close it. The gearbox takes each core word at the 1 GHz edge in the middle of the core cycle, so the path from the core's flip-flops has 1 ns, and the framer drove word and oe from combinational logic: comparisons of the cycle count with the burst layout, adders and the PRBS (u_framer.preamble_q to u_gearbox.oe_o, 24 cells). The core clock tree was also about 120 ps longer than the transmit tree. The framer now computes word and oe from its next state and drives them from flip-flops, so each word still leaves in its own cycle and the path into the gearbox holds one flip-flop and the gearbox's enable. The logic bench gave 0 failures in 12 cases with 0 unknown outputs after the change (`python3 benches/logic.py`, 158 CPU seconds). The change adds 145 flip-flops.

Bit error count in one core cycle
   With the transmit path mended, the flow's next run missed setup by 52 ps at the slow corner after global routing (its repair's own figure, both corners loaded, 5% derate), on 32 endpoints of the lanes' error counters. In one 2 ns cycle each lane shifted the received pair into alignment (a 32-to-16 bit shifter), compared it with the PRBS, counted the ones of the difference and added the count to its 9-bit total (g_lane[7].u_lane.errors_o[8]). The count of each word is now kept in a flip-flop and added in the next cycle, and a lane reports a pass only when no count is waiting. The lanes' totals settle three cycles before the FIFOs report their bursts done, so the sequencer reads the same totals as before. The logic bench gave 0 failures in 13 cases with 0 unknown outputs (`python3 benches/logic.py`, 254 CPU seconds).

Detailed routing of the flat byte
   The byte went through the flow flat at first. Synthesis at the slow corner gave 16,925 cells (2,274 um2), and the flow took 33 minutes of wall time and 9,725 CPU seconds on the shared machine, of which the detailed router took 23 minutes and 8,240 CPU seconds (`make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk` with the byte flat). Its first pass alone took 45 CPU minutes and left 4,478 violations, most of them end-of-line keep-outs and shorts on M2 between neighbouring cells' pins, and three more passes cleared them. Global routing found M2 38% and M3 30% used, so the time goes to ASAP7's pin access and not to congestion. The first pass took 46.6, 45.1 and 43.2 CPU minutes at 50%, 45% and 40% core utilization, the last with two sites of padding on each side of every cell, and area mapping in synthesis gave more cells (17,224), not fewer. Two thirds of the cells sit in the eight copies of one bit's FIFO and PRBS check, so that logic is now one module, heath_rx_bit (its PRBS seed became an input port), laid out once by its own run of the flow (flow/heath_rx_bit) and placed eight times in the byte as a macro with its Liberty views at the slow and fast corners. Its detailed routing took 480 CPU seconds.

Register read path through the byte
   With the bit block placed eight times, the byte missed setup by 17.3 ps at the slow corner in its own sign-off timing (`python3 -m heath.flow bench --keep` on that run), from paddr_i through the register read multiplexer to prdata_o. The constraint file gives each side of the block 20% of the 2 ns core cycle, which leaves 1.18 ns for a path from an input port to an output port, and the multiplexer over 50 registers took 1.2 ns. The registers now take the read data in the APB setup phase (psel_i high, penable_i low) and drive prdata_o from flip-flops in the access phase, so reads keep zero wait states and a register that changes in that one cycle reads its value of the setup phase. The logic bench reads every register through setup and access phases, as APB does.

Two-run deskew case on the junction plants
   The logic bench's deskew_two_runs case took the ff plant because its windows held two passing runs
   with the later one cut at code 63. The plant files of the junction netlists (make plants) lengthen the
   delay line, and at ff every bit then passed a run cut at code 0 and a closed run, with code 63
   failing on two bits, so the case failed with "no bit had two passing runs with one cut at code 63"
   while the logic kept the closed run's centre on every bit (`signoff sim signoff/heath.toml logic`).
   The case now makes every strobe wire of the ff plant 60 ps longer, which gives every bit a run cut at
   code 0, a closed run of 30 codes and a run cut at code 63, as the case needs.

Round trip read from the release
   The datasheet's sequence did not train the byte on the channel's own latency. R reset to 4, so the first test burst's latches were released 5 core cycles after word 0, after the preamble, the toggling word and the first data had arrived on any line shorter than about 5 ns. The lanes aligned on a later bit, and ROUND_TRIP read the release (9 cycles) instead of the line. In the logic bench's sequence cases on the unchanged logic, R = ROUND_TRIP - P - 5 = 3 then failed training in the coarse deskew on the lines of package 1 (1,025 ps) and package 4 (1,325 ps), and on a 4 ns line training ended in Done but the test burst failed every DQ with 128 to 130 errors in 256 bits. With R = 0 written before the first burst, training ended in Done on both package lines, but every burst's latches were cleared 150 ps before the postamble's end arrived at package 4 and 25 ps after the line's release at package 1, because the clear came a fixed P + N + 2 + R cycles after word 0. The logic bench had not shown it because its line delays every slot by 45 ns and it wrote R = 22 directly.
   R now resets to 0, which releases the latches before the first burst reaches a receiver on every line, and each burst ends, with the clear and the line enable, in the cycle after every lane has read its last pair. The sequence then trains and the test burst passes on lines of 1,025 ps, 1,325 ps, 4 ns and 45 ns (Datasheet, Operation), and the trained codes and phase lengths of train_tt, train_ss and train_ff did not change. The bench's line can now be shorter than a burst: it carries the burst that the framer announces at its first word and fails any burst whose words sent differ (Logic reference, Testbench).

Reset recovery into the gearbox
   With each burst ending after every lane's last read, the flow's sign-off timing missed setup by 10.6 ps at the slow corner (.ci/run on a clean clone of b08e408). The path was rst_ni's recovery into the gearbox's 1 GHz flip-flops (u_gearbox.word_o[68]) through seven buffers of one reset tree that served both clock domains, the path that had left 6.5 ps before. rst_ni now enters each domain through its own two-flop synchroniser (heath_sync with its input tied high), so every flip-flop is still reset at once, and rst_ni's recovery is timed into four flip-flops. The least setup slack became 72.1 ps and hold 17.7 ps, with 564 ps on the asynchronous paths (`signoff sim signoff/heath.toml flow` on the synchronised byte). The logic bench passed its 25 cases with the same trained codes.

Bit blocks in a core sized to the cells
   With the byte's core cut from 118 um square to an 80 by 80 um square around its cells, the flow's macro placer found no legal place for the eight bit blocks and the flow stopped in floorplanning (doc/attempts/flow_time-1.md). The blocks are now placed by flow/macros.tcl in two rows of four, the lower row mirrored so that both rows' core-side edges face a band between them that holds the byte's own logic, on a core of 106.4 by 67.6 um for the leaner byte.

Leaner top level, longer wires
   The run finders and each DQ's PRBS7 transmit word moved into the bit block, which took the byte's top level from 6,668 to 4,524 cells outside the bit blocks (Yosys with the hierarchy kept, RVT typical), but the flow took 43.4 minutes and 7,975 CPU seconds against 40.2 and 7,589 before the move (doc/attempts/flow_time-1.md and flow_time-3.md, `signoff sim signoff/heath.toml flow` on four cores). The top level routed 25% fewer nets but 5% more wire, because each block's 16-bit transmit word now runs to the one gearbox (nets to the blocks went from 6.3 to 15.3 mm), and the block's run put 60 of its 113 pins on its east edge, facing its neighbour rather than the byte's logic. Each detailed-routing pass costs about 0.04 CPU seconds a um of wire in the byte and the block alike, so the wire sets the time. Not yet mended: a slice of the gearbox in each bit block would remove the 128 transmit-word nets, and pins on the block's south edge would face the byte's logic. flow_time stays on signoff/pending.

Crossed corners
---------------

Each case below was found by `make crossings` (doc/crossings.rst), and every one is mended.

Transmitter start-up state at ff, 105 C, 0.665 V
   The lane bench stopped with "the DQ pad made 65 transitions for 64 sent". The transmitter's operating point for the starting point left the DQ pad high, because the mux2 latches are opaque while the bench clocks start low and the operating point can settle a keeper either way. The pad fell 0.77 ns into the run, when the clocks first opened the latches, before any data was sent. The bias deck of the transmitters must start its latches in the state that the low preamble gives. Mended: the transmitters' bias deck now holds every mux2 latch at the preamble's low bit with .ic (Lane, transmitter start-up at 0.735 V and 0 C, the same cause). `signoff sim signoff/heath.toml lane --corner ff --at temp=105 --at vdd=0.665` then compared 128 bits without an error, with an eye of 0.888 UI.

Deserializer operating point at ss, 0 C
   The deserializer's bias deck for the starting point found no operating point (timestep too small in the transient's own operating point, node rst), with or without the 1 Tohm shunt of its retry (`signoff sim signoff/heath.toml lane --corner ss --at temp=0`). The sampler's and demultiplexers' dynamic storage nodes and the delay line's switched-off load nodes are held at DC by leakage alone, and at ss and 0 C that leakage is too small to decide them. The matrix goes singular on those nodes and the Newton iteration diverges, with node voltages of 1e20 V in the log. At tt, ss and ff the leakage is enough for source stepping. The same deck at delay code 30 also failed under Sparse, with pivtol at 1e-20, with a shunt stepped from 1 Gohm (which converged in 634 iterations) to 10 Gohm, and from a .nodeset of every node taken from the end of a power-up transient. The circuit itself does not hang, because nothing reads those nodes before the first strobe edges write them. Mended: a bias deck that fails both plainly and with the shunt is now powered up from rest, with its supplies and bench sources ramped from 0 to their levels at time 0 over 200 ps and 3 ns run with uic (from_rest in heath/lane.py, tests/test_lane.py). Its end state holds every node inside the deck's instances with .ic, and the other nodes take a .nodeset from it, so the operating point converged in 5 iterations at code 30. The lane keeps the same .ic lines in its own operating point, so the deserializer starts in its power-up state and is released at the first time step. At tt, ss and ff the plain run converges, and their lanes take the same path as before. `signoff sim signoff/heath.toml lane --corner ss --at temp=0` then trained delay code 40 and compared 128 bits without an error, with an eye of 0.868 UI, a sampling position of +4.07 ps, the model within 1.3% of the transistors' eye height (53.66 against 52.96 mV) and 1.0 ps of their sampling position, and margins of 13.86 mV and 0.359 UI. The lane's operating point took 13 iterations. Its bias decks took 43 seconds of ngspice analysis time there, of which 31 went to the plain and shunted runs that failed, and the whole bench took 1,051 CPU seconds (`python3 -m heath.crossings run --crossing ss_cold --bench lane --workers 1`).

Comparator runs at ss with the passives 20% low
   The block runs gave fewer than the six points of delay against overdrive that the model needs, so both the lane bench and the model bench stopped. The comparator's resistor loads are 20% lower there, its gain falls, and the smallest overdrives of the run no longer set the latch. The comparator bench's own rows were met there (trimmed offset 1.085 mV), and its raw offset over the 30 seeds was 9.7 mV against 4.2 to 5.1 mV at the other crossings, which the trim absorbed. The block runs must place their overdrives from the least one that sets the latch. Mended: when the fixed sweep leaves fewer than six points, the block runs add six pulses at 1.15 to 5 times the least overdrive found by the bisection (tests/test_blocks.py holds both cases with a stand-in comparator). At the sign-off corners the fixed sweep already gives the points, so their runs are unchanged. `signoff sim signoff/heath.toml model --corner ss --at rscale=0.8 --at cscale=0.8` then gave margins of 14.17 mV and 0.340 UI.

Receiver DAC operating point at ff with the passives 20% high
   The block runs' DC run of the receiver's DAC found no operating point (timestep too small, node pad), so both the lane bench and the model bench stopped. The dac bench itself converged there, because it loads the DACs with stand-in input devices and holds no comparator gain stage. The same deck, run alone in ngspice, failed with dynamic and true gmin stepping and with source stepping, and also with itl1 = 2,000, gmin up to 1e-9, looser vntol and abstol, KLU and rshunt. It converged only with reltol = 1e-2, and a .nodeset of every node from that coarse solution still did not carry the run at reltol = 1e-4, so the Newton iteration cycles near the solution rather than starting too far from it. The run sweeps the code rail from code 0 to code 15, and it is code 0 that fails, while code 15 alone converged in 949 iterations. At code 0 and zero mismatch both comparators of the idle receiver sit at their trip points: tap_ac is tied to cm through Rac, and the code-0 references lie 0.066 mV above cm (ref_up) and 0.1 uV below it (ref_dn) at this crossing, so each comparator's input is inside the range where its gain is highest. With both trims at +4 or +8, which move each trip point away from its input, code 0 converged in about 3,500 iterations. Mended: the DAC run now sets both trims to +8 on the supply, outside the swept code rail, which holds each trip point eight trim steps (10.7 mV at this crossing) above its input as a positive threshold does, and leaves both comparator outputs low as in the idle receiver (DAC_RUN_TRIM in heath/blocks.py). The trims reach the references only through the input pairs' gate current. Against the previous run the code-0 thresholds moved by at most 2 nV at tt, ss and ff and the steps by under 0.2 nV, and the run took 3.7 to 4.0 seconds of analysis time against 2.2 to 3.4 (heath.trip_runs.dac_runs at each corner, each way). `python3 -m heath.crossings run --crossing ff_slow_passives --bench lane --bench model --workers 1` then gave margins of 17.69 mV and 0.355 UI on the model bench, and on the lane bench delay code 24, 128 bits without an error, an eye of 0.864 UI, a sampling position of +2.55 ps and the model within 1.9% of the transistors' eye height (58.07 against 56.97 mV) and 1.4 ps of their sampling position. The lane bench took 1,031 CPU seconds. At ss, `signoff sim signoff/heath.toml model --corner ss` gave margins of 15.6 mV and 0.332 UI after the change, as the sign-off run before it, and `signoff sim signoff/heath.toml lane --corner ss` trained the same codes as the ss run of doc/wires.csv (delay 32, thresholds 7 and 8, trims 1 and 1), took the plain starting point (12 iterations), and repeated its transistor figures to the printed digits (0 errors in 128 bits, eye 0.882275 UI, eye height 50.9367 mV, sampling position +3.72536 ps) in 876 CPU seconds.

Receiver synchroniser clock in the block runs
   The receiver decks of the block runs leave the synchronisers' clock on the net vss, which no source sets there (their supplies are 0 and vdd), so it floats and settled at 0.47 V in the DAC run's operating point. The rxload deck defines vss, and the lane drives the clock. Tying vss to ground did not mend the DAC run above. The block runs now hold the synchronisers' clock at ground and its complement at the receiver's supply, as the rxload deck does. `signoff sim signoff/heath.toml model --corner ss` then gave margins of 15.6 mV and 0.3319 UI, as before.

Records on the locked read rows
   The first `make wires` on the junction netlists stopped writing its table with "2 values against 4
   table rows": the pulse and model benches now carry the locked read rows, which print no figure
   because read mode is not built, while heath/wires.py paired values.csv with table.md row by row. It now
   carries a row that signoff could not measure only where signoff/pending lists it, and fails on any
   other. `make results` stopped the same way on the lane_read bench, which does not exist yet, and now
   lists such a pending row as not built. `make crossings` wrote its table but exits non-zero for the same
   rows.

Crossings before the junction areas (history)
   The crossings record of the revision before the junction areas, doc/crossings.rst then, written by `make crossings` from one signoff sim of every bench with corners at each crossing. Every block bench met its rows at every crossing, except the DAC's largest step at ff with the passives 20% high (3.157 mV), which the specification judges at the slow corner only and which follows VDD by design. The model met both margin rows at ss 0 C (15.44 mV, 0.355 UI), ff 105 C 0.665 V (15.31 mV, 0.368 UI), tt 105 C 0.665 V (15.56 mV, 0.358 UI) and ff with the passives 20% high (17.69 mV, 0.355 UI). The lane compared 128 bits without an error at every crossing, with eyes of 0.864 to 0.894 UI. In the first run of `make crossings` the lane bench stopped before giving a figure at four crossings, and the model bench at two. Their four causes are mended (Design notes, Crossed corners), and the table holds the reruns of the benches they stopped, each a `signoff sim` at that crossing after the fix, run by `python3 -m heath.crossings run --crossing NAME --bench BENCH`, which replaces that crossing's entries: the lane at ff 105 C 0.665 V (eye 0.888 UI), the model and lane at ss with the passives 20% low (14.17 mV and 0.340 UI; eye 0.894 UI), the lane at ss 0 C (eye 0.868 UI) and the model and lane at ff with the passives 20% high (eye 0.864 UI). The lane at tt 105 C 0.665 V gave an eye of 0.893 UI with the model within 0.8% of its eye height and width in the first run.

Drift after training before the junction areas (history)
   The datasheet's section of the revision before the junction areas, from the run of `make drift` made before the strobe spine ran on transistors. It is kept as it stood.

   The strobe reaches the sampler through the strobe buffer, the delay line and the clock buffer, while the data latch drives the sampler's d input directly, so the data path delay is 0 ps in every block run. Supply and temperature therefore move the strobe against the data after training. `make drift` (heath/drift.py) measures this in one run and writes doc/drift.txt. The strobe path delay is taken by the block runs' strobe deck (strobe latch q to sampler ck, the buffer loaded by the seven other delay lines' input stages) at the two delay codes that training chose at the ends of the range, 13 and 20. A positive drift means that the strobe arrives later against the data. The figure is the worst of both codes and both strobe edges.

   The strobe runs, both trainings and both transistor lanes of this section come from one run of `make drift` made before the strobe spine ran on transistors (heath_strobe then drove the delay lines' input stages without heath_spine), and they have not been run again. The model's margins beside the lanes were computed again by `python3 -m heath.drift report` with the present model from that run's own block runs, which predate the spine as well. doc/drift.txt says so in its record. The periodic deskew below comes from plant files whose block runs hold the spine.

   .. list-table:: Strobe path against the data path (make drift)
      :header-rows: 1

      * - Figure
        - tt
        - ss
        - ff
      * - Drift from 0.735 V, 0 C to 0.665 V, 105 C (ps)
        - +32.7
        - +40.6
        - +26.8
      * - Temperature, 0 to 105 C at 0.7 V (ps, ps/C)
        - +22.0, +0.208
        - not run
        - not run
      * - Supply, 0.665 to 0.735 V at 25 C (ps, ps/mV)
        - -10.7, -0.152
        - not run
        - not run

   The ss and ff columns keep each corner's own passives (rscale and cscale 1.2 and 0.8). The sensitivities were taken at tt alone, one side of the range at a time.

   The drift over the range exceeds what the timing budget can give up, so the deskew (phase 4 of training) is repeated every INTERVAL x 1,024 core cycles of 2 ns (Logic section). The interval follows the rule that DDR3 SDRAM datasheets give for the ZQ short calibration interval (section ZQ Calibration Commands), which divides the allowed drift by the sum of each sensitivity times its drift rate. The drift rates are not measured here. They are assumed to be 1 C/s and 15 mV/s, the example figures of that rule. The allowed drift is the model's timing margin at the codes trained at each end of the range, less the specification's 0.15 UI, the smaller of the two ends (43.0 ps at 0.665 V and 105 C, so 24.3 ps), because a strobe that drifts no further keeps the timing row. With the tt sensitivities this gives 24.3 / (0.208 x 1 + 0.152 x 15) = 9.7 s. The largest INTERVAL, 65535, is 134 ms, which is shorter, so INTERVAL = 65535 bounds the drift between deskews to 0.33 ps at the assumed rates. Every smaller non-zero value bounds it further at the cost of more deskews.

   The sensitivities were taken at codes 13 and 20, the lane's own codes in that run. On the plant files with the spine the byte trains its bits to codes 17 to 19 at 0.735 V and 0 C (Periodic deskew, below), where the strobe path of each bit, its own spine wire included, drifts by 31.7 to 32.9 ps over the range, at most 1.006 times the drift at code 20. The interval therefore stays at about 9.7 s, some 70 times the 134 ms of INTERVAL = 65535.

   Without a deskew the carried codes do not hold the timing row. Codes carried from 0.735 V, 0 C to 0.665 V, 105 C keep 0.103 UI on the lane's model and 0.072 UI at the byte's worst bit, and codes carried from 0.665 V, 105 C to 0.735 V, 0 C keep 0.004 UI at the byte's worst bit, against the specification's 0.15 UI. INTERVAL must therefore be set after training to a value from 1 to 65535, the largest that the drift budget gives, and never left at 0 (off) in operation.

   Each case below trains at one end of the range exactly as the lane bench does before its transient (ZQ and slew calibration, block runs, model, plant and the logic trained in Icarus), then runs the whole transistor lane at the other end on those codes (driver, slew, trims, thresholds and DQ3's delay code). The lane at the run condition finds its own starting point in the same run. The model on the carried codes is built from block runs made at the run condition in the same run with the carried driver and slew codes in place of that condition's own calibration, and with the raw comparator offsets that the training there measured. The margins on the codes trained at the run condition come from that training's own block runs and model.

   .. list-table:: Codes trained at one end of the range, run at the other (make drift, tt)
      :header-rows: 1

      * - Figure
        - cold_to_hot
        - hot_to_cold
        - Source
      * - Trained at, then run at
        - 0.735 V and 0 C, then 0.665 V and 105 C
        - 0.665 V and 105 C, then 0.735 V and 0 C
        -
      * - Carried codes: driver and slew, DQ trims and thresholds, delay
        - 9/9 and 1, 0/0 and 8/8, 20
        - 14/13 and 2, 1/1 and 7/8, 13
        - logic on the model
      * - Errors in bits compared
        - 0 in 128
        - 0 in 128
        - transistors
      * - Latch output eye width at the sampler input (UI)
        - 0.879
        - 0.889
        - transistors
      * - Sampling position, sampler clock less eye centre (ps)
        - +33.8
        - -21.9
        - transistors
      * - Model's sampling position (ps)
        - +33.3
        - -23.2
        - model
      * - Eye height at the DQ comparator input, transistors and model (mV)
        - 46.3, 47.4
        - 66.2, 66.3
        - transistors and model
      * - Margins on the carried codes, voltage and timing
        - 12.7 mV, 0.103 UI
        - 15.6 mV, 0.166 UI
        - model
      * - Margins on the codes trained at the run condition
        - 12.7 mV, 0.344 UI
        - 15.7 mV, 0.354 UI
        - model
      * - CPU seconds: training at the first end, block runs and lane at the second (transient)
        - 368, 97, 646 (636)
        - 271, 153, 653 (639)
        - rusage

   Both lanes compared 128 bits without an error. The sampler clock lay 33.8 ps late and 21.9 ps early on the eye centre, within 1.4 ps of the model's sampling position. The model's timing margin on the codes carried from 0 C to 105 C is 0.103 UI, under the specification's 0.15 UI, which is why the deskew must repeat in operation. Codes trained at 105 C and run at 0 C keep 0.166 UI. The model reads DQ3's own comparator and delay codes, as the transistor lane carries them. The margins in doc/drift.txt were computed again by `python3 -m heath.drift report` from the block runs of the same record after the model's comparison moved from DQ0's comparator codes to DQ3's (the two bits differ only in the trim of comparator N trained at 105 C, and the old reading gave 0.171 UI); the transistor figures are those of the run. The carried 9/9 drive is weaker at 105 C than the 14/13 that calibration gives there, and the eye height at the comparator input fell to 46.3 mV, which the model on the carried driver codes predicts within 2.3%. The CPU seconds were taken with other work running on the machine.

   Periodic deskew

   The periodic deskew is shown on the logic against the plant and on the model. `make drift-plants` (python3 -m heath.drift plants) makes block runs at tt at 0.735 V and 0 C, which calibrate the driver to 9/9 and slew code 1, and at 0.665 V and 105 C on those same driver codes, each with its own raw comparator offsets, and writes the plant files tests/cases/plant_drift_cold.json and plant_drift_hot.json from them. The driver codes stay as calibrated cold because the deskew moves the delay codes alone. Each file holds the spine run of its own block runs, so the spine's own drift is in the plants. Each bit's strobe wire, its spine delay less DQ3's, reaches 4.9 ps at DQ0 and DQ7 at 0.735 V and 0 C and 4.8 ps at 0.665 V and 105 C. The block runs took 312 and 223 CPU seconds, two ngspice runs at a time.

   The logic bench's case deskew_drift trains the byte on the cold plant, turns the plant to the hot one and writes INTERVAL = 1. It reads the codes after the deskew that the interval starts, writes INTERVAL = 0 and sends a burst of 16 words, then trains the byte fully on the hot plant. The same follows from hot to cold, against the cold training that started the case. The case fails if a deskew does not start within one interval (2.048 us), if any bit's delay code after a deskew lies more than one code from the full training's at the same plant, or if a word of the burst after a deskew is wrong. `python3 -m heath.drift deskew` runs the case alone on the committed plant files and computes the model's margins of every DQ on each set of codes from the plant file of the run condition, each bit with its own offsets, neighbours and strobe wire, and adds them to doc/drift.txt on the record of `make drift`.

   .. list-table:: Codes after the periodic deskew (logic bench, case deskew_drift, and the model; python3 -m heath.drift deskew)
      :header-rows: 1

      * - Figure
        - cold_to_hot
        - hot_to_cold
        - Source
      * - Delay codes DQ0 to DQ7 trained at the first end
        - 17 18 18 19 18 18 17 17
        - 40 40 41 42 42 41 41 41
        - logic on the plant
      * - Delay codes after the deskew started by INTERVAL = 1
        - 40 40 41 41 41 41 41 41
        - 17 17 18 18 19 18 17 17
        - logic on the plant
      * - Delay codes of a full training at the run condition
        - 40 40 41 42 42 41 41 41
        - 17 18 18 19 18 18 17 17
        - logic on the plant
      * - Deskew started after the plant changed (us)
        - 0.88
        - 0.88
        - logic on the plant
      * - Errors in the 16-word burst after the deskew
        - 0 in 2,048 bits
        - 0 in 2,048 bits
        - logic on the plant
      * - Least margins of the eight bits, carried codes (no deskew)
        - 11.7 mV, 0.072 UI
        - 15.0 mV, 0.004 UI
        - model
      * - Least margins of the eight bits, codes after the deskew
        - 11.7 mV, 0.304 UI
        - 15.0 mV, 0.347 UI
        - model
      * - Least margins of the eight bits, codes of the full training
        - 12.4 mV, 0.322 UI
        - 15.0 mV, 0.342 UI
        - model

   The deskew moved every bit by 22 to 24 codes. Every bit's delay code after it lies within one code of the full training's (DQ3 and DQ4 differ by one at 105 C, and DQ1, DQ3 and DQ4 at 0 C), and the bursts after both deskews were received without an error. The bits are those of the plant, the model run bit by bit, not of the transistors. After the deskew the model's margins meet the specification's 6 mV and 0.15 UI at every bit at both ends. The voltage margins are those of the carried trims and thresholds, which the deskew leaves in place, and stay within 0.7 mV of the full training's. The table comes from one run of `python3 -m heath.drift deskew` on the plant files of `make drift-plants` with the spine. It ran the logic bench's case alone in 81.7 CPU seconds, of which the two trainings took 30.6 and 29.3 and each deskew with its burst 11.2 and 10.6, and 92 with the model's margins.
