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
     - 4.98 dB (model 5.00 dB)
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

The driver's impedance codes come from the ZQ search against a 75 ohm reference, and its slew code from edges of a short pattern into the same reference, all at the corner in force. The tx bench sends a 128-bit PRBS7, with an idle word before and after it, from 1, 2 and 4 GHz bench clocks through heath_tx into the channel. The neighbours are quiet, and tap4 carries a pad and the receiver's series RC. A pad edge runs from the last 20% crossing before the mid-level crossing to the first 80% crossing after it, with the levels taken as the burst's settled medians. Jitter is the peak-to-peak spread of the mid-level crossings folded on the bit grid. The launched wave is (v + 75 i)/2 at the channel's input, which leaves out the waves that the channel sends back.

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

Each run is `signoff sim signoff/heath.toml BENCH --corner CORNER`. The pad jitter exceeds its 3 ps row at every corner because the channel's taps send reflections back to the pad (Design notes, Transmitter), and the row stands in signoff/pending.

Driver codes count enabled unit legs. The pull-up bits are active low and the pull-down bits are active high. The slew code (sl0, sl1) is active high, and a higher code gives a faster edge. The impedance codes span 48.3 to 105.8 ohm at tt, and no step exceeds 3.87% at any corner (python3 -m heath.zq CORNER).

The slew code was also checked where the specification's ranges cross. Each row is the tx bench with the corner's values moved by signoff's --at option.

.. list-table::
   :header-rows: 1

   * - Corner and change
     - Slew code
     - Pad edge (ps)
     - Launched edge (ps)
     - Pad jitter (ps)
   * - ss, 0 C
     - 3
     - 17.3 to 22.5
     - 18.5 to 20.9
     - 4.38
   * - ff, 105 C, 0.665 V
     - 1
     - 16.0 to 21.7
     - 18.0 to 19.6
     - 4.23
   * - tt, 105 C, 0.665 V
     - 2
     - 16.7 to 21.8
     - 18.3 to 19.9
     - 4.29
   * - ss, rscale and cscale 0.8
     - 3
     - 16.4 to 22.8
     - 18.1 to 20.3
     - 5.62
   * - ff, rscale and cscale 1.2
     - 0
     - 18.5 to 23.5
     - 19.6 to 22.6
     - 4.45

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
     - 27.1, 25.5
     - 34.8, 32.3
     - 23.5, 22.0
     - 127-bit PRBS7 of XTL pulses through heath_rx
   * - Threshold DAC step (mV)
     - 2.90
     - 2.78
     - 3.04
     - dac bench at zero mismatch
   * - Threshold DAC span, worst of 20 mismatch seeds (mV)
     - 43.2
     - 41.4
     - 45.4
     - dac bench
   * - Threshold DAC largest and smallest step, 20 seeds (mV)
     - 3.02, 2.78
     - 2.89, 2.67
     - 3.16, 2.92
     - dac bench

The DAC step follows VDD, so it exceeds 3 mV at the fast corner (3.04 mV at zero mismatch). The specification judges the step at the slow corner only.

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
