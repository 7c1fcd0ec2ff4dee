HEATH data slice datasheet
==========================

HEATH is one DQ and its strobe of a crosstalk transfer logic (XTL) DRAM interface at 8 Gb/s per pin on ASAP7, 0.7 V plus or minus 5%, 0 to 105 C. Every figure below comes from ngspice on the schematic netlists of the cells (nothing is drawn), with an estimated wire load of 0.15 fF on every local net. The run that made each figure is named beside it. Corners are those of signoff/heath.limits.toml: tt (0.7 V, 25 C), ss (0.665 V, 105 C, passives +20%) and ff (0.735 V, 0 C, passives -20%).

Channel
-------

The channel is the project's own model (channel/heath_channel.sp, written by heath/channel.py) and claims no standard.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - Insertion loss, driver pad to coupler 4, 4 GHz
     - 4.97 dB (model 5.00 dB)
     - tests/test_channel.py, ngspice AC
   * - Backward coupling Kb, one lossless coupler
     - 0.251
     - tests/test_channel.py
   * - Coupler even and odd impedance
     - 125 ohm and 45 ohm, 25 ps
     - heath/channel.py
   * - Near-end crosstalk per aggressor step
     - 0.018 early, 0.0165 settled
     - tests/test_channel.py
   * - Isolated pulse at tap 4, 0.35 V incident step from 75 ohm
     - +82.1 mV and -81.9 mV at tt, 76.1 mV at ss
     - channel-only transient, ideal 75 ohm source

.. image:: plots/channel_loss.png

Transmitter
-----------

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
     - driver bench (signoff)
   * - Calibrated codes, pull-up and pull-down
     - 10, 10
     - 23, 21
     - 2, 3
     - driver bench (signoff)
   * - Pad edge, 20 to 80% (ps)
     - 22.9 to 24.5
     - 19.4 to 21.1
     - 15.8 to 16.4
     - 144-bit PRBS7 through heath_tx into a 75 ohm line
   * - Final-stage data-dependent jitter (ps)
     - 0.86
     - 0.48
     - 1.12
     - same run
   * - Coupled pulse at the far pad, smallest rising and falling (mV)
     - 59.0, 60.1
     - 56.3, 57.8
     -
     - pulse bench (signoff), both aggressors switching

Driver codes count enabled unit legs. The pull-up bits are active low and the pull-down bits are active high. The codes span 48 to 106 ohm at tt, and no step exceeds 3.9% at any corner.

Receiver
--------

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
     - 127-bit PRBS7 of XTL pulses through heath_rx, threshold code 10 (`python3 benches/comparator_dev.py prbs --corner X`)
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

The comparator rows above the pad to latch delay were taken with the stacked bias and DAC set that preceded the present one and have not been run again. The dac bench figures come from `signoff sim signoff/heath.toml dac --corner X` on the cells of the smaller bias and DAC set, which takes 12 to 14 CPU seconds a corner. The DAC step follows VDD, so it exceeds 3 mV at the fast corner (3.042 mV at zero mismatch, 3.150 mV for the worst seed), and the worst seed at tt reaches 3.005 mV. The specification judges the step at the slow corner only. The comparator bench drives its comparator from a bench source of 20 uA times vdd/0.7 over rscale (15.83 uA at ss), and the bias current row shows how far the real rxbias output lies from it.

The threshold DAC was also run at two crossings of process and temperature at 0.665 V, each with the passives of its process corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, 0 C
     - ff, 105 C
     - Run
   * - Threshold DAC step, zero mismatch (mV)
     - 2.740
     - 2.794
     - `signoff sim signoff/heath.toml dac --corner ss --at temp=0`, and `--corner ff --at temp=105 --at vdd=0.665`
   * - Threshold DAC span, worst of 20 mismatch seeds (mV)
     - 40.79
     - 41.59
     - same runs
   * - Threshold DAC largest and smallest step, 20 seeds (mV)
     - 2.845, 2.594
     - 2.895, 2.652
     - same runs

Device counts of the static receiver cells, each FinFET instance counted once whatever its fin count:

.. list-table::
   :header-rows: 1

   * - Cell
     - Devices
     - Before the smaller set
   * - rxbias
     - 10
     - 80
   * - thdac_up
     - 17
     - 70
   * - thdac_dn
     - 17
     - 58
   * - One receiver (rxbias and both DACs)
     - 44
     - 208
   * - Both receivers of the lane
     - 88
     - 416

Receive clock path
------------------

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

Model inputs
------------

The peak-distortion model is built from block runs that heath/blocks.py makes at the corner in force (heath.blocks.measure), and the model and lane benches each make their own. The record (heath.blocks.BlockRuns, written and read as JSON) holds the following runs.

- Edge responses. The calibrated driver, fed from a 50 ohm source with a 15 ps edge, sends one isolated transition of each polarity down the victim line, past both quiet aggressors, to a whole receiver at tap 4, and the same down the strobe line. A response is tap_ac less cm inside heath_rx, from the 50% crossing at the driver input, less its value there, for 1.6 ns at 1 ps. Each neighbour then switches alone through 75 ohm with a 20 ps edge, its own crossing at the source being time zero.
- Comparator and latch. The pad of a receiver at threshold code 10 is forced to the victim's own pad pulse, scaled and stretched to 0.75, 1 and 1.3 times its width. The least overdrive that sets the latch comes from five bisection rounds of one pulse a width (comparator P, bracket at most 0.375 mV, the upper end reported). Every pulse at the channel's own width that sets the latch, together with a sweep up to 40 mV, is a point of the delay from the input's threshold crossing to q at mid-rail.
- Comparator noise. A .noise run (Sparse) of comparator P with its real bias at its trip point, read at o3, integrated from 1 MHz to 1 THz and divided by the gain at 1 MHz.
- Trim step. Trip points of comparator P at trim codes -8 and +8 with its real bias. A positive code raises comparator P's trip point, so the step is positive, and the record refuses any other sign.
- Threshold DACs. Operating points of the receiver at codes 0 and 15, at zero mismatch.
- Raw offsets. The comparator bench's ramp (heath/offset.py) at mismatch seeds 1 to 18, untrimmed. This part can be run once a corner (heath.blocks.raw_offsets) and handed to measure().
- Strobe and data path. One strobe latch, strobe buffer (heath_strobe, with the seven other delay lines' input stages) and deserializer clock path (slice/deser.sp without the demultiplexers and the 1 GHz divider) for each delay code, from the latch output to the sampler's ck, for the first rising and falling strobe edge. A data latch drives the sampler's d as the lane connects it.
- Sampler aperture. Each trial is a sampler with its own clock buffer and the divider's input stage. A capture passes when the master storage is within 10% of the supply of the intended rail 60 ps after the closing clock edge. Setup and hold of both flops and both data edges come from six bisection rounds of the data edge against the clock, measured at the sampler's pins, and the worst of each is recorded.

Figures come from `python3 -m heath.blocks --corner CORNER build/blocks/CORNER.json` (make blocks), at zero mismatch unless stated.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Driver codes from the ZQ search, pull-up and pull-down
     - 10, 10
     - 23, 21
     - 2, 3
   * - Victim pulse peak at the comparator input, rising and falling edge (mV)
     - 70.2, 70.8
     - 67.6, 68.6
     - 76.3, 77.9
   * - Strobe line pulse peak at the comparator input, rising and falling (mV)
     - 70.3, 70.8
     - 67.8, 68.6
     - 76.3, 77.9
   * - Neighbour 1 and neighbour 2 peak at the victim's comparator input, rising edge (mV)
     - 1.85, 1.75
     - 1.75, 1.64
     - 1.91, 1.85
   * - Victim pulse width at half maximum, comparator input (ps)
     - 94.6
     - 96.1
     - 90.1
   * - Comparator and latch delay (ps) at the overdrive in brackets (mV)
     - 37.2 (3.9), 32.6 (8.3), 31.0 (12.9), 28.4 (37.0)
     - 51.0 (4.3), 42.3 (8.7), 39.8 (13.5), 36.2 (37.8)
     - 32.8 (3.6), 28.1 (7.6), 26.5 (12.1), 24.0 (35.8)
   * - Least overdrive that sets the latch at the victim's pulse width (mV)
     - 3.01
     - 3.65
     - 2.73
   * - Least overdrive at 0.75 and 1.3 times that width (mV)
     - 3.63, 2.21
     - 4.80, 3.63
     - 3.48, 2.90
   * - Comparator input noise (mV rms)
     - 0.294
     - 0.430
     - 0.267
   * - Trim step, positive codes raising comparator P's trip point (mV a code)
     - 1.551
     - 1.802
     - 1.494
   * - Threshold DAC step, up and down (mV)
     - 2.899, 2.900
     - 2.782, 2.782
     - 3.041, 3.043
   * - Threshold at code 0, up and down (mV)
     - 0.081, 0.000
     - -0.150, 0.000
     - 0.111, 0.000
   * - Raw offset over mismatch seeds 1 to 18, sigma and worst (mV)
     - 2.20, 4.13
     - 2.30, 4.80
     - 2.18, 4.04
   * - Strobe path delay at code 0, rising and falling strobe (ps)
     - 121.2, 121.3
     - 164.1, 164.1
     - 97.4, 97.5
   * - Strobe path delay at code 63, rising and falling strobe (ps)
     - 352.3, 351.2
     - 456.4, 454.5
     - 300.0, 298.8
   * - Data path delay, latch q to sampler d (ps)
     - 0
     - 0
     - 0
   * - Sampler setup and hold, worst of both flops and data edges (ps)
     - 6.1, -1.8
     - 7.4, -2.1
     - 5.6, -1.3
   * - CPU seconds of measure(), without and with the raw offsets
     - 120, 193
     - 91, 140
     - 108, 208

The least overdrive is the upper end of a bracket at most 0.375 mV wide, so the figures at the two wider pulses at ff agree within it. The data path delay is zero because the lane connects the receiver's q to the deserializer's d as one net, and the run measures it between the two pins. A negative hold means that the data can change that long before the clock's mid-rail crossing and the sampler still keeps the old bit. The window of setup and hold is 4.3 ps at tt and ff and 5.3 ps at ss.

The CPU seconds were taken while other runs kept 4 to 5 of the machine's 8 cores busy. Under such load the same ngspice run takes up to 1.7 times its CPU time on a quiet machine (a 2 ns receiver transient took 14.1 CPU seconds quiet and 17.5 to 23.5 seconds loaded). The raw offsets alone took 49 to 100 CPU seconds, most at ff, where the comparator bench's ramp often has to be repeated with a shorter step.

Lane
----

The lane bench finds its codes by short block searches at its corner (driver codes by the ZQ search against 75 ohm, comparator trims at zero mismatch, thresholds at half the smallest coupled pulse, the delay code from the measured strobe path delay), then runs one transient of the whole transistor lane: both transmitters from 1, 2 and 4 GHz bench clocks, the channel with both aggressors switching their own PRBS7, both receivers, the strobe buffer and one bit's deserializer. A burst is one idle word, a 16 UI low preamble, one word of toggling strobe with DQ low, 128 bits of PRBS7 and a 24 UI toggling postamble. The bits are read from the deserializer's 1 GHz outputs and compared with those sent. A short run proves no low error rate: the figures count the bits simulated.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Run
   * - Errors in bits compared
     - 0 in 128
     - 0 in 128
     - 0 in 128
     - lane bench
   * - Latch output eye width at the sampler input (UI)
     - 0.857
     - 0.845
     - 0.872
     - lane bench
   * - Energy a bit, strobe path shared by eight bits (pJ)
     - 0.323
     - 0.268
     - 0.421
     - lane bench
   * - of which DQ transmitter, DQ receiver, deserializer (pJ)
     - 0.103, 0.172, 0.013
     - 0.098, 0.132, 0.010
     - 0.118, 0.238, 0.020
     - lane bench
   * - Codes: driver, thresholds up and down, delay
     - 10/10, 11/10, 19
     - 23/21, 11/10, 6
     - 2/3, 12/11, 28
     - lane bench
   * - Strobe path delay at delay codes 0 and 63 (ps)
     - 119.6, 350.5
     - 162.2, 452.7
     - 95.9, 298.4
     - lane bench, deskew search
   * - CPU seconds, code searches and lane transient
     - 153, 1,810
     - 123, 1,543
     - 182, 2,722
     - lane bench; tt and ss in the signoff run of .ci/run, ff in its own signoff sim
