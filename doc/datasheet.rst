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

The lane bench finds its codes by short block searches at its corner (driver codes by the ZQ search against 75 ohm, comparator trims at zero mismatch, thresholds at half the smallest coupled pulse, the delay code from the measured strobe path delay). It then solves the transmitters, the receivers and the deserializer alone for a starting point and runs one transient of the whole transistor lane: the DQ transmitter from 1, 2 and 4 GHz bench clocks, the strobe transmitter (the last mux stage, gated from the bench, and its driver), the channel with both aggressors switching their own PRBS7, both receivers with their trim synchronisers on a 500 MHz bench clock, the strobe buffer loaded by the seven other delay lines' input stages, and one bit's deserializer. The lane holds 1,238 FinFETs. A burst is a 16 UI low preamble counted at the pads from the start of the run, one word of toggling strobe with DQ low, 128 bits of PRBS7 and a 24 UI toggling postamble. The bits are read from the deserializer's 1 GHz outputs and compared with those sent. A short run proves no low error rate: the figures count the bits simulated.

The transient runs under KLU at a 1.5 ps maximum step, which `make stepcheck CORNER=tt` holds to a 1 ps run of the same lane (doc/stepcheck_tt.txt). Eye height is taken at the DQ comparator input (tap_ac less cm) over the data bits. Eye width and edge spread are taken on the latch output at the sampler input. The sampling position is positive when the sampler clock is late on the eye centre.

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
     - 0.860
     - 0.850
     - 0.872
     - lane bench
   * - Latch output edge spread at the sampler input (ps)
     - 17.5
     - 18.8
     - 16.0
     - lane bench
   * - Eye height at the DQ comparator input (mV)
     - 21.5
     - 20.9
     - 27.9
     - lane bench
   * - Sampling position, sampler clock less eye centre (ps)
     - +8.6
     - +11.4
     - +5.3
     - lane bench
   * - Energy a bit, strobe path shared by eight bits (pJ)
     - 0.323
     - 0.269
     - 0.422
     - lane bench
   * - of which DQ transmitter, DQ receiver, deserializer (pJ)
     - 0.103, 0.173, 0.013
     - 0.098, 0.132, 0.010
     - 0.118, 0.239, 0.020
     - lane bench
   * - Strobe edges less data edges at the pads (ps)
     - -1.4
     - -0.7
     - -1.0
     - lane bench
   * - Codes: driver, thresholds up and down, delay
     - 10/10, 11/10, 19
     - 23/21, 11/10, 6
     - 2/3, 12/11, 28
     - lane bench
   * - Strobe path delay at delay codes 0 and 63 (ps)
     - 119.4, 350.3
     - 161.5, 452.1
     - 96.0, 298.5
     - lane bench, deskew search
   * - Operating point iterations, transient time points
     - 8, 15,193
     - 8, 15,193
     - 8, 15,193
     - lane bench
   * - CPU seconds: code searches and starting point, transient, whole bench
     - 153, 815, 968
     - 175, 670, 846
     - 176, 821, 997
     - lane bench
   * - Wall time of the bench (min)
     - 16.2
     - 14.2
     - 16.7
     - lane bench

Every lane bench figure comes from `signoff sim signoff/heath.toml lane --corner CORNER`, with two or three lane runs at a time on the shared design machine. The tt run gave the same figures as the 1.5 ps run of `make stepcheck CORNER=tt` except for CPU time (726 seconds for its transient there), and CPU seconds on this machine move by up to 20% with its load. The transient is still over the 400 CPU seconds budgeted (signoff/pending, lane_cpu).
