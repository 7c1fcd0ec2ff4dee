HEATH data slice datasheet
==========================

HEATH is one DQ and its strobe of a crosstalk transfer logic (XTL) DRAM interface at 8 Gb/s per pin on ASAP7, 0.7 V plus or minus 5%, 0 to 105 C. Every figure below comes from ngspice on the schematic netlists of the cells (nothing is drawn), with an estimated wire load of 0.15 fF on every local net, except those of the Model section, which come from the peak-distortion model built from such runs. The run that made each figure is named beside it. Corners are those of signoff/heath.limits.toml: tt (0.7 V, 25 C), ss (0.665 V, 105 C, passives +20%) and ff (0.735 V, 0 C, passives -20%). Every FinFET carries the junction areas and perimeters of its fins and fingers (Junction capacitance). The per-corner tables come from the sign-off run named in Results, and every other figure names the run that made it.

Operation
---------

HEATH carries write bursts from the controller to the DRAM packages of one byte, eight DQ and the strobe, and its pins are bidirectional, so a package can send read bursts back through the same couplers (Read mode). The byte logic (Logic reference) frames each burst in 16-bit core words at 500 MHz, and a gearbox hands every DQ two 8-bit words a core cycle at 1 GHz to its serializer, which sends them at 8 Gb/s. At the package each receiver turns the coupled pulses back into NRZ. The strobe, after its own receiver, the spine and one delay line for each bit, clocks that bit's sampler and deserializer, which return 8-bit words on the bit's own 1 GHz word clock. The logic trains the receivers' trims, thresholds and delay codes on PRBS7 bursts and then counts the errors of each received word.

The normal programming sequence after power-up is:

1. Release rst_ni, and start the first register access two core cycles later or after. Every register takes its reset value: DRIVER 16, 16 and slew 2, every threshold 8, every trim and delay 0, BURST 16 words and R = 0, INTERVAL 0.
2. Write DRIVER with the pull-up, pull-down and slew codes of the impedance calibration (Limitations).
3. Send one test burst (CTRL[2]), read ROUND_TRIP[7:0] and write BURST[13:8] with R = ROUND_TRIP - P - 5, or 0 where that is negative, where P is the preamble in core words of the burst that ROUND_TRIP was read on (1 for a test burst, 2 for a training burst). At R = 0 the latches are released before the first burst reaches any receiver, so ROUND_TRIP reads the line and not the release. Send only this one burst before R is written, because on a line longer than about 12 ns a second burst at R = 0 would be released before the first one's line release has passed the receivers.
4. Write CTRL[0] to start training, and poll STATUS until done (bit 1) or fail (bit 2). On a failure STATUS[6:4] gives the phase and each lane's FLAGS the cause.
5. Write INTERVAL with a value from 1 to 65535. A deskew then starts INTERVAL x 1,024 core cycles after the write and again that long after each deskew ends (65535 is 134 ms), which holds the strobe path's drift within the timing margin (Drift after training). The count runs through test bursts, and a deskew that falls due during one starts when it ends.

Test bursts (CTRL[2], BURST[4:0] words of PRBS7) and deskews on request (CTRL[1]) can follow at any time. A command written while the sequencer is busy is held, and shown in STATUS[18:16], until it is taken, and STATUS[31:24] counts the trainings that reached Done. TIMEOUT sets each phase's time-out (Logic reference). The 5 cycles of step 3 cover the receive path from the first strobe slot at the receivers to the first FIFO read, about 4 cycles in the logic bench with its deserializer latency of 12 UI, and round ROUND_TRIP's whole cycles down. R then releases the latches about one preamble before the first strobe slot arrives, and the burst's end follows every lane's last read, so no setting of R cuts a burst short. The logic bench ran the sequence from reset on four lines, each followed by training and a test burst of 16 words on every DQ with no error:

.. list-table:: The programming sequence in the logic bench (cases sequence_package1, sequence_package4, sequence_4ns and sequence_long_line, tests/cases/plant_tt.json)
   :header-rows: 1

   * - Line, 1 GHz transmit word to the latches
     - ROUND_TRIP, test burst
     - R
     - ROUND_TRIP after training
     - Release before the first strobe slot, test burst
   * - 1,025 ps (package 1)
     - 6
     - 0
     - 7
     - 1,975 ps
   * - 1,325 ps (package 4)
     - 6
     - 0
     - 7
     - 2,275 ps
   * - 4 ns
     - 7
     - 1
     - 8
     - 2,950 ps
   * - 45 ns (the bench's own line)
     - 28
     - 22
     - 29
     - 1,950 ps

Placement
---------

.. list-table:: Blocks of the write direction
   :header-rows: 1

   * - Block
     - Placed at
   * - Serializer (mux2 tree), driver and pad of each DQ, strobe transmitter (last mux2 stage and driver)
     - controller
   * - Mainline of 75 ohm for each DQ and the strobe, terminated in 75 ohm to VDD/2 beyond the last package
     - board
   * - Backward coupler with its far port terminated in 75 ohm
     - each package
   * - Pad, AC coupling, rxbias, thdac_up, thdac_dn, comparators P and N, rslatch of each DQ and the strobe
     - each package
   * - Strobe spine (two spinebufs and the M6 spine), the delay line, clkbuf, sampler, div2 and demux2 of each DQ
     - each package
   * - Byte logic: framer, gearbox, FIFOs, checkers, training sequencer and registers
     - one design that drives both ends in every bench

Every pin carries a transmitter and a receiver at both ends, so in a read the package's serializer, driver and strobe transmitter send and the controller's receivers, strobe spine, delay lines and deserializers receive (Read mode). The logic holds the transmit side and the receive side of the write direction in one design, and the benches run it that way. A device that splits it needs the receivers' codes written at the package (Limitations).

Pins
----

The analog slice of one DQ is heath_tx at the controller and heath_rx, heath_deser and the bit's tap of heath_strobe at the package. Every pin holds both, so in a read the package's heath_tx sends and the controller's heath_rx, heath_deser and heath_strobe receive. On a pin whose heath_tx carries the pad, heath_rx takes pads=0, so that the pin has one pad cell. The strobe has heath_strobe_tx and its own heath_rx, whose latch output drives heath_strobe. Supplies are vdd and vss on every subcircuit.

.. list-table:: Ports of the analog slice
   :header-rows: 1

   * - Subcircuit
     - Port
     - Dir
     - Function
     - Logic port
   * - heath_tx
     - d0 to d7
     - in
     - 8-bit word at 1 GHz, d0 sent first
     - tx_word_o[lane]
   * - heath_tx
     - ck1, ck1b, ck2, ck2b, ck4, ck4b
     - in
     - 1, 2 and 4 GHz serializer clocks and their complements
     - from the clock source
   * - heath_tx, heath_strobe_tx
     - oe
     - in
     - driver enable
     - tx_oe_o
   * - heath_tx, heath_strobe_tx
     - pu0 to pu4, pd0 to pd4, sl0 to sl2
     - in
     - pull-up code (active low), pull-down code (active high), slew code (active high, higher is faster)
     - drv_pu_o, drv_pd_o, drv_slew_o
   * - heath_tx, heath_strobe_tx
     - pad
     - out
     - driver pad onto the mainline
     -
   * - heath_strobe_tx
     - gate, ck4, ck4b
     - in
     - strobe gate, high while the strobe toggles, and the 4 GHz clock
     - gate from the burst timing (a bench source in the lane)
   * - heath_rx
     - pad
     - in
     - coupler tap of the package
     -
   * - heath_rx
     - clr
     - in
     - latch clear, high while the line is idle
     - rx_clear_o
   * - heath_rx
     - clamp
     - in
     - ties the coupling's comparator side to cm while high: while the pin's own driver is enabled and for 1 ns after (Read mode)
     - a bench source in the lanes (the logic's read mode)
   * - heath_rx
     - tp0 to tp4, tn0 to tn4
     - in
     - trims of comparators P and N, sign and magnitude (tp4 and tn4 set for a negative trim)
     - trim_p_o, trim_n_o
   * - heath_rx
     - up0 to up3, dn0 to dn3
     - in
     - threshold codes of comparators P and N
     - threshold_up_o, threshold_dn_o
   * - heath_rx
     - sck, sckb
     - in
     - 500 MHz clock of the trim synchronisers and its complement
     - a bench clock in the lane
   * - heath_rx
     - syncp, syncn
     - out
     - comparator outputs through the first synchroniser flop
     - cmp_p_i, cmp_n_i
   * - heath_rx
     - q, qb, outp, outn
     - out
     - latch outputs (q to heath_deser or heath_strobe) and comparator outputs
     -
   * - heath_strobe
     - latch, strobe
     - in, out
     - strobe latch output in, DQ3's tap of the spine out (the other seven taps load the spine inside)
     -
   * - heath_deser
     - d, strobe, rst
     - in
     - latch output, the bit's spine tap, divider reset held with the latch clear
     - rst from rx_clear_o
   * - heath_deser
     - c0 to c5
     - in
     - delay code
     - delay_o[lane]
   * - heath_deser
     - q0 to q7, wclk
     - out
     - received word, q0 first, and the bit's 1 GHz word clock
     - rx_word_i[lane], rx_clk_i[lane]

Registers
---------

The register map, the register fields and the training phases are in the Logic reference (Registers and Training). Every register is 32 bits wide behind APB at byte addresses, with global registers from 0x00 and five registers for each lane at 0x20 x (lane + 1).

Latency
-------

.. list-table:: Latency at 8 Gb/s
   :header-rows: 1

   * - Path
     - Latency
     - Source
   * - Core word to the 1 GHz transmit word
     - 1 ns, at the 1 GHz edge in the middle of the core cycle
     - Logic reference, Clocks and reset
   * - 1 GHz transmit word to the pad, first bit
     - 4.2 UI (525 ps), of which 55 ps from the last ck4 edge to the pad
     - slice/tx.sp clock phases as the lane bench drives them (heath.lane.tx_timing)
   * - Driver pad to the tap of package 4
     - 700 ps
     - channel model
   * - Toggling word at the receivers to the first FIFO read
     - 7.1 to 8.1 ns in whole cycles of ROUND_TRIP (about 4 core cycles)
     - logic bench, deserializer latency 12 UI: ROUND_TRIP of the test burst less the first strobe slot's arrival, on the lines of Operation
   * - FIFO read to rx_data_o
     - a data word is valid with rx_valid_o once both pairs that it spans have been read
     - Logic reference, Receive path

ROUND_TRIP gives the whole round trip of a device in core cycles, from word 0 at the gearbox to the first FIFO read.

Power
-----

The lane bench at tt gives each supply domain's static power, at the idle operating point where both drivers hold their pads low and the bias runs, and its dynamic power, the average while the 128-bit burst runs less the static power. The DQ domains are one DQ, and the strobe path's domains serve the whole byte. The receivers' bias and comparators are continuous-time, so most of the receive power is static.

.. include:: results.rst
   :start-after: .. start of table power
   :end-before: .. end of table power

The byte's logic takes about 9.3 mW: 1.74 mW for the routed byte's top level and 0.946 mW for each of the eight bit blocks, from the power-grid analysis that the stock flow runs on each routed layout at the slow corner's Liberty (0.63 V), with OpenSTA's default switching activity and no activity from a simulation. The bit block's Liberty view, which the flow writes for the byte, holds no power tables, so the byte's figure leaves the blocks out and the two are added here. The flow has no typical corner, so no logic power at tt is given. These come from the flow bench of the run named in Results (build/flow/logs/asap7/byte/base/6_report.log and its bit block's).

Operating modes
---------------

.. list-table::
   :header-rows: 1

   * - Mode
     - Started by
     - Line
     - Receivers
   * - Idle
     - reset, or the end of a burst
     - not driven once the latches are cleared after the postamble
     - latches held clear (rx_clear_o high), dividers reset
   * - Training
     - CTRL[0]
     - training bursts, preamble of 2 core words, 16 data words in the delay sweeps and 8 in the threshold sweeps
     - trims, thresholds and delay codes swept by the sequencer
   * - Test burst
     - CTRL[2]
     - BURST[4:0] data words of PRBS7 (1 to 16), preamble of 1 core word
     - each lane's RESULT holds the errors and words compared
   * - Deskew
     - CTRL[1], or INTERVAL x 1,024 core cycles after the last deskew or INTERVAL write when INTERVAL is not 0
     - training bursts
     - delay codes swept at the trained thresholds

Every burst carries the logic's own PRBS7 data. The byte has no port for write data from a controller core.

Results
-------

Every row of the specification and of the project's own, with the figure at each corner that the last sign-off run judged and the run's status, is in the first table below, which `make results RUN=build/signoff/heath` writes from that run's folder. That run is the one of .ci/run on a clean clone of commit 3698aa0 on eight cores, beside the shared folder so that the lock was compared. It ended SIGNOFF OPEN with 57 of 60 rows met, the three missed being the read voltage margins on signoff/pending, and with its four planted faults caught. The second table shows the rows judged at one corner at all three corners, from the estimated-load runs of `make wires`, which have not been rerun since read mode. The same command also writes every figure that each bench printed at each corner of the run into per-corner tables, which the sections below include.

.. include:: results.rst
   :end-before: .. end of rows

Junction capacitance
--------------------

Every FinFET of cells/ and slice/ carries its source and drain junction areas and perimeters (asej, adej, psej, pdej) from the functions of cells/junction.inc, which take the device's total fins and its finger count. The finger count is a layout choice of each device, with at most 8 fins a finger. Most devices take the smallest divisor of their fins that allows that, and devices on the fast nodes (the predriver's gate nets, the comparator's third stage and output buffer, the RS latch) take an even count where their fins allow, so that their drains lie only between two gates. A drain strip shared by two fingers carries 68 nm of sidewall a fin against 77 nm at the end of the active, and counts once for both fingers. BSIM-CMG is given the total fins (nfin) and no finger count, so the fingers set the junctions alone. The ASAP7 cards set bulkmod = 1 and no CJS or CJSWS of their own, so BSIM-CMG applies its defaults (CJS 5e-4 F/m2, CJSWS 5e-10 F/m, CJSWGS 0). The table shows that the model's drain junction at zero bias equals CJS times the area plus CJSWS times the perimeter, and that the sidewall term carries almost all of it. A reverse bias of VDD lowers it by 16%. The table is doc/junctions.rst, written by `make junctions` (heath/junction.py) from one ngspice run at tt.

.. include:: junctions.rst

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
   * - Isolated pulse at tap 4, 0.35 V incident step from 75 ohm, against the FFT of S21
     - peak within 1.5% and 2 ps of the FFT's, and 40 to 55% of 2 Kb times the step
     - tests/test_channel.py, test_tap_pulse_matches_fft (tt models, ideal 75 ohm source)
   * - Read: a lossless step of 0.35 V incident driven at tap 4, at a matched controller port
     - 0.2077 of the step, against Kb (1 - Kb^2)^3 = 0.2060 for couplers 1 to 3 on its way
     - tests/test_channel.py, test_read_kb_at_controller_of_lossless_channel
   * - Read: pulse at the open controller pad (155 fF) from tap 4, against the FFT of the read transfer
     - 82.03 and -80.00 mV from ngspice against 82.17 and -80.19 mV, 1 ps apart
     - tests/test_channel.py, test_read_pulse_matches_fft (heath.channel.tap_pulse with read=True)

.. image:: plots/channel_loss.png

.. figure:: plots/tap_pulse.png

   The pulse at tap 4 of the victim line for a 0.35 V incident step from 75 ohm with 20 ps edges and 155 fF at the tap, from ngspice on channel/heath_channel.sp and from the FFT of the scikit-rf model's transfer, one deck and one comparison (heath.channel.tap_pulse) that tests/test_channel.py holds to its criteria (`make plot-pulse`, heath/plots.py). The peaks are 82.0 and -81.8 mV from ngspice against 82.1 and -81.9 mV from the FFT, 1 ps apart.

Transmitter
-----------

The driver's impedance codes come from the ZQ search against a 75 ohm reference, and its slew code from edges of a short pattern into the same reference, all at the corner in force. The tx bench sends a 128-bit PRBS7, with an idle word before and after it, from 1, 2 and 4 GHz bench clocks through heath_tx into the channel. The neighbours are quiet, and tap4 carries a pad and the receiver's series RC. A pad edge runs from the last 20% crossing before the mid-level crossing to the first 80% crossing after it, with the levels taken as the burst's settled medians. Jitter is the peak-to-peak spread of the mid-level crossings folded on the bit grid. The launched wave is (v + 75 i)/2 at the channel's input, which leaves out the waves that the channel sends back.

.. include:: results.rst
   :start-after: .. start of table transmitter
   :end-before: .. end of table transmitter

Each run is `signoff sim signoff/heath.toml BENCH --corner CORNER`. The tx_jitter row (at most 3 ps) judges the final serializer stage, the last mux2 at the driver input, as the plan budgets it. The pad's own crossings spread further because the channel's taps send reflections back to the pad (Design notes, Transmitter). That spread belongs to the channel, and the model and the lane count it in the eye at the receiver.

Driver codes count enabled unit legs. The pull-up bits are active low and the pull-down bits are active high. The slew code (sl0, sl1, sl2) is active high, and a higher code gives a faster edge. The impedance codes span 48.3 to 105.8 ohm at tt, and no step exceeds 3.87% at any corner (python3 -m heath.zq CORNER).

The slew code has three bits, and each condition of the ranges lands on a code with room on both sides. The table gives the codes that calibration chose at the three corners and at the five crossings of the specification's ranges, with the tx bench's pad edges. Each row is `signoff sim signoff/heath.toml tx` at its corner, with the crossing's values moved by --at as heath/crossings.py sets them (build/signoff/dev.tx2.tx and one folder a crossing), on the driver of this revision. ss takes code 5, so codes 6 and 7 are spare, and every condition keeps at least 2.17 ps under the 25 ps row and 1.22 ps over 15 ps.

.. list-table::
   :header-rows: 1

   * - Condition
     - Codes pu, pd, slew
     - Edges into the 75 ohm reference (ps)
     - Pad edge (ps)
     - Final mux2 jitter (ps)
   * - tt
     - 10, 10, 2
     - 18.6 to 19.4
     - 16.90 to 21.70
     - 0.96
   * - ss
     - 23, 21, 5
     - 19.5 to 19.9
     - 17.66 to 22.39
     - 0.79
   * - ff
     - 2, 3, 0
     - 17.8 to 19.0
     - 16.26 to 20.84
     - 1.34
   * - ss, 0 C
     - 19, 18, 4
     - 18.7 to 19.4
     - 17.01 to 21.63
     - 0.47
   * - ff, 105 C, 0.665 V
     - 5, 5, 1
     - 19.1 to 20.1
     - 16.95 to 22.83
     - 0.97
   * - tt, 105 C, 0.665 V
     - 14, 13, 3
     - 19.2 to 19.8
     - 17.27 to 22.41
     - 0.57
   * - ss, rscale and cscale 0.8
     - 16, 12, 4
     - 18.0 to 19.1
     - 16.22 to 22.12
     - 0.79
   * - ff, rscale and cscale 1.2
     - 10, 12, 0
     - 19.4 to 20.2
     - 17.92 to 21.99
     - 1.38

Receiver
--------

.. include:: results.rst
   :start-after: .. start of table receiver
   :end-before: .. end of table receiver

The offset after trim is taken with each seed trimmed to its own nearest trim code. The logic's trim search keeps the first code that reads as the high rail does, so a trained comparator can keep up to one trim step of offset, 1.611 mV at ss.

The comparator chain's small-signal gain and bandwidth come from an .ac run of the comparator alone on the bench's 20 uA bias source, and its least overdrive from pulses at the pad of a whole receiver (heath_rx) at threshold code 10, each of the given width at half height and each from a cleared latch (comparator P, the lowest overdrive of the sweep that set the latch). Every device carries its junctions, and the third stage, output buffer and RS latch are on two or more fingers to keep them small (Design notes, Receive clock path).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Run
   * - Chain gain at 1 MHz and -3 dB frequency
     - 129.6, 7.50 GHz
     - 63.2, 7.76 GHz
     - 153.1, 9.44 GHz
     - `python3 design/comparator_dev.py noise --corner CORNER`
   * - Stage three gain and -3 dB frequency
     - 8.40, 12.74 GHz
     - 6.07, 12.16 GHz
     - 8.69, 16.79 GHz
     - same runs
   * - Least overdrive for a pulse of 30, 40, 50 and 95 ps (mV)
     - 7.97, 5.95, 4.36, 1.15
     - 12.30, 9.49, 7.28, 2.47
     - not run
     - `python3 design/comparator_dev.py overdrive --corner CORNER --widths 30,40,50,95`

The model takes its own least overdrive from the block runs (Model inputs), 4.89 mV at ss for the victim's own pulse, 95.6 ps wide at half height at the comparator input. The sweep above uses pulses of its own shape, so the two figures are not of the same pulse.

The comparator bench drives its comparator from a bench source of 20 uA times vdd/0.7 over rscale, and the bias current row of the dac bench shows how far the real rxbias output lies from it. The DAC step follows VDD (Limitations).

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

The strobe latch drives the eight delay lines along a spine of minimum-width M6 (32 nm) across the byte (heath_spine in slice/strobe.sp). The strobe slice sits in the middle of the byte, between DQ3 and DQ4, and each half of the spine has its own buffer (spinebuf, 8 fins into 32) driving four taps at the 20 um slice pitch, so DQ3 and DQ4 lie 20 um and DQ0 and DQ7 80 um from their buffer. Each 20 um segment is two pi sections at the asap7 platform's routing figures for M6 (11.8619 ohm/um and 0.176146 fF/um, its setRC values), scaled by rscale and cscale. Every tap carries a 0.15 fF stub and a delay line's input inverter and spacer. The lane's DQ takes the strobe at DQ3's tap, and so does the block runs' strobe path delay.

The figures below come from `python3 -m heath.spine --corner CORNER` (the spine run that the block runs make at every corner, 0.7 to 0.9 CPU seconds), with the strobe latch set and reset once, on the cells of this revision. Delays run from the latch output's mid-rail crossing, and edges are 20 to 80% of the supply. A bit's strobe wire is its delay to the output of its delay line's input stage and spacer less DQ3's, the mean of both strobe edges. This is what the plant adds for that bit. The halves are mirror images at zero mismatch, so DQ4 to DQ7 repeat DQ3 to DQ0.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Edge at DQ3's tap (nearest), rising and falling (ps)
     - 12.4, 10.9
     - 19.6, 16.3
     - 8.3, 7.5
   * - Edge at DQ0's tap (farthest), rising and falling (ps)
     - 14.4, 13.0
     - 22.1, 19.0
     - 9.6, 8.9
   * - Delay to DQ3's tap, rising and falling (ps)
     - 16.4, 15.1
     - 23.0, 20.9
     - 12.7, 11.7
   * - Delay to DQ0's tap, rising and falling (ps)
     - 20.9, 19.6
     - 29.5, 27.2
     - 15.7, 14.7
   * - Strobe wire of DQ0, DQ1 and DQ2 against DQ3 (ps)
     - 4.8, 4.3, 2.7
     - 6.8, 6.0, 3.8
     - 3.2, 2.8, 1.8

The strobe path delays at codes 0 and 63 are in the Model inputs table (make blocks-table). They run from the output of a reference latch that drives a sampler's d, as the comparator runs load the latch, to the sampler's ck, so they hold the strobe latch's own load (both spine buffers), the spine, DQ3's delay line and the clock buffer. One buffer at the DQ0 end of the whole spine could not drive it (Design notes, Receive clock path).

`make deskew-sweep CORNER=tt` sweeps one bit's delay code from 0 to 63 on transistors: the strobe through heath_strobe, and the bit's delay line, sampler, dividers and demultiplexers of heath_deser, with 64 PRBS7 bits a code on the data input. Every code but two passed, and the passing runs were codes 0 to 1 (open-ended), 3 to 35 and 37 to 63 (open-ended). Codes 2 and 36 failed, where the sampler clock fell within 0.023 UI of a data edge, so no demultiplexer timing splits the eye. The run took 11,469 CPU seconds, and its record is doc/deskew_sweep_tt.csv with the plot doc/plots/deskew_sweep_tt.png. It was made before the lane's bench controls became behavioural sources of the same waveform, which the sweep's reset now uses, and before the strobe spine ran on transistors, and was not run again since. It was not run at ss or ff.

Model inputs
------------

The peak-distortion model is built from block runs that heath/blocks.py makes at the corner in force (heath.blocks.measure), and the model and lane benches each make their own. The record (heath.blocks.BlockRuns, written and read as JSON) holds the following runs.

- Edge responses. The calibrated driver, fed from a 50 ohm source with a 15 ps edge, sends one isolated transition of each polarity down the victim line, past both quiet aggressors, to a whole receiver at tap 4, and the same down the strobe line. A response is tap_ac less cm inside heath_rx, from the 50% crossing at the driver input, less its value there, for 1.6 ns at 1 ps. Each neighbour then switches alone through 75 ohm with a 20 ps edge, its own crossing at the source being time zero.
- Comparator and latch. The pad of a receiver at threshold code 10 is forced to the victim's own pad pulse, scaled and stretched to 0.75, 1 and 1.3 times its width. The least overdrive that sets the latch comes from five bisection rounds of one pulse a width (comparator P, bracket at most 0.375 mV, the upper end reported). Every pulse at the channel's own width that sets the latch, together with a sweep up to 40 mV, is a point of the delay from the input's threshold crossing to q at mid-rail.
- Comparator noise. A .noise run (Sparse) of each of comparators P and N inside the receiver's Cac, Rac, Cref_up and Cref_dn and the wire loads of those nets, biased by rxbias, with both threshold DACs at code 0. Each comparator's input is held at its trip point, which a loop from its own output finds first. The noise is read at o3, integrated from 1 MHz to 1 THz and divided by the gain at 1 MHz, and the model takes the noisier of the two comparators for both.
- Trim step. Trip points of comparator P at trim codes -8 and +8 with its real bias. A positive code raises comparator P's trip point, so the step is positive, and the record refuses any other sign.
- Threshold DACs. Operating points of the receiver at codes 0 and 15, at zero mismatch.
- Raw offsets. The comparator bench's ramp (heath/offset.py) at mismatch seeds 1 to 18, untrimmed. This part can be run once a corner (heath.trip_runs.raw_offsets) and handed to measure().
- Strobe and data path. One strobe latch, strobe spine (heath_strobe: both spine buffers and the M6 spine, with the seven other delay lines' input stages at their taps and DQ3's tap to the delay line) and deserializer clock path (slice/deser.sp without the demultiplexers and the 1 GHz divider) for each delay code, from the output of a reference latch that drives a sampler's d, as on the comparator runs, to the sampler's ck, so the strobe latch's own load (the two spine buffers) counts in the path, for the first rising and falling strobe edge. A data latch drives the sampler's d as the lane connects it.
- Strobe spine. The strobe latch drives heath_spine with a delay line's input stage at all eight taps, and each bit's delay to its input stage gives the plant's strobe wire of that bit (Receive clock path). The record keeps these delays, DQ0 to DQ7, as spine_rise_delay_s and spine_fall_delay_s.
- Sampler aperture. Each trial is a sampler with its own clock buffer and the divider's input stage. A capture passes when the master storage is within 10% of the supply of the intended rail 60 ps after the closing clock edge. Setup and hold of both flops and both data edges come from six bisection rounds of the data edge against the clock, measured at the sampler's pins, and the worst of each is recorded.

Figures come from `python3 -m heath.blocks --corner CORNER build/blocks/CORNER.json` (make blocks), at zero mismatch unless stated. `make blocks-table` writes the table below from the records of tt, ss and ff, and first runs make blocks at each corner whose record is missing or older than the netlists in cells/ and slice/, the three corners side by side. The figures are those of one such run that made all three records, on the cells and slice netlists of commit c510b23.

.. include:: blocks.rst

The least overdrive is the upper end of a bracket at most 0.375 mV wide. The delay row gives the least and the largest overdrive of the record and the two points nearest even steps between them on a log scale. The data path delay is zero because the lane connects the receiver's q to the deserializer's d as one net, and the run measures it between the two pins. A negative hold means that the data can change that long before the clock's mid-rail crossing and the sampler still keeps the old bit. The window of setup and hold is 4.9 ps at tt, 5.3 ps at ss and 4.4 ps at ff.

The CPU seconds are those of the same `make blocks-table` run, whose three corners ran side by side while other runs kept the machine's 8 cores loaded (a load average of 16 to 18). They took 172 to 179 seconds of wall time, and the raw offsets alone took 53 to 64 CPU seconds. Three runs of `make blocks CORNER=CORNER` side by side just before, under a load average of 13 to 18, gave every other figure of the table exactly and took 239 to 259 CPU seconds, so the CPU time of a run depends on the load.

Lane
----

The lane bench trains its codes at its own corner and in its own run. It measures the block runs of the Model inputs section, builds the model and its plant for one DQ between two neighbours with zero offsets and the spine's strobe wires (heath.plant.lane_plant), and trains the SystemVerilog byte in Icarus against that plant through the whole sequence (heath.logic.train). The lane takes DQ3's trims, thresholds and delay code and the strobe's trims and thresholds from the logic's registers, and the driver codes from the ZQ and slew calibration. It then solves the transmitters, the receivers and the deserializer alone for a starting point and runs one transient of the whole transistor lane: the DQ transmitter from 1, 2 and 4 GHz bench clocks, the strobe transmitter (the last mux stage, gated from the bench, and its driver), the channel with both aggressors switching their own PRBS7 and every other tap loaded with the series RC of a receiving pin (receiver and disabled driver), both receivers with their trim synchronisers on a 500 MHz bench clock, the strobe spine with the seven other delay lines' input stages at their taps, and one bit's deserializer on DQ3's tap. The lane starts from the tail of a read from package 4 at the minimum gap (Read mode): package 4's transmitter on its taps holds them low from the start and lets go, its receivers in transistors clamp and then receive, and the controller's transmitter enables into its low preamble. Each sending pad also carries its own receiver, clamped, as its series RC. The lane holds 1,158 FinFETs. A burst is a 16 UI low preamble from the driver's enable, one word of toggling strobe with DQ low, 128 bits of PRBS7 and a 24 UI toggling postamble. The bits are read from the deserializer's 1 GHz outputs and compared with those sent. A short run proves no low error rate: the figures count the bits simulated.

The transient runs under KLU at a 1.5 ps maximum step, which `make stepcheck` holds to a 1 ps run of the same lane: doc/stepcheck_ss.txt on the trained lane at ss of the revision before read mode, not rerun with the turnaround (sampling position 0.35 ps, tap peaks 0.23 mV, eye width 0.09 ps, same errors, 548 against 794 CPU seconds of transient). After the transient the model predicts the eye for the same DQ, strobe and aggressor bits, with the aggressors at the lane's own alignment, and the bench prints each figure beside the transistors' (definitions in the Model section). The transistors' eye height is taken on the DQ comparator input (tap_ac less cm) by the same function as the model's. The sampling position is positive when the sampler clock is late on the eye centre.

The table is written from the lane bench's printed figures at tt, ss and ff (`signoff sim signoff/heath.toml lane --corner CORNER`), including the codes that the logic chose.

.. include:: results.rst
   :start-after: .. start of table lane
   :end-before: .. end of table lane

.. figure:: plots/lane_eye_ss.png

   The DQ comparator input (tap_ac less cm) of the transistor lane at ss, its 128 bits folded on their bit windows, with the trip points of comparators P and N at the codes that the logic chose (thresholds 7 and 8, trims +1 and +1, so +21.0 and -23.9 mV by the DAC and trim steps of the same run's block runs). From the lane bench of `signoff run signoff/heath.toml` in .ci/run on a clean clone of 0754406, drawn from that run's own waveforms by `make plot-eye LANE_RUN=build/signoff/heath` (heath/plots.py).

10 Gb/s stretch lane
--------------------

The lane10g bench is the lane bench at 10 Gb/s (`signoff sim signoff/heath.toml lane10g --corner tt`, which runs `benches/lane.py --rate 10`). Its unit interval is 100 ps, and its bench clocks run at 1.25, 2.5 and 5 GHz with the phases of slice/tx.sp scaled to the unit interval. The path from ck4 to the pad is taken as a fixed 55 ps, which is 0.44 UI at 8 Gb/s and 0.55 UI at 10 Gb/s. Everything else is made in the same bench run at 10 Gb/s: the block runs (the strobe and aperture runs hold the strobe and the sampler clock high for one 100 ps unit interval), the model and its plant, and the training of the SystemVerilog byte in Icarus, whose bench clocks and line delay are whole numbers of the plant's unit interval. The burst holds the same slots as at 8 Gb/s, so it is 20% shorter in time, and the row is a stretch row at tt that gates nothing.

The table gives the lane10g bench of the sign-off run.

.. include:: results.rst
   :start-after: .. start of table stretch_lane
   :end-before: .. end of table stretch_lane

The model bench at 10 Gb/s trains its own codes on the model. On the cells of this revision (`make plot-10g`, `python3 benches/model.py --corner tt --rate 10 --save build/plots/model10g_tt.json`) it trained thresholds 9 and 9 and delay code 16, and gave margins of 16.0 mV and 0.265 UI against the specification's 6 mV and 0.15 UI at 8 Gb/s. Its block runs took 262 CPU seconds. The margins assume the noise, offset and jitter that the model states, and a run of 128 bits proves no low error rate.


.. figure:: plots/model_10g_tt.png

   Margins of the model at 10 Gb/s and tt with one code moved from its trained value at a time, from the block runs of the same run (heath.plots margins on build/plots/model10g_tt.json). The red lines mark the trained codes and the dashed lines the specification's 0.15 UI and 6 mV.

Read mode
---------

Every DQ and strobe pin is a driver and a receiver on one pad, at the controller and at each package. In a read, package k drives its coupler tap with the same transmitter as the controller's (heath_tx and heath_strobe_tx with its own calibrated driver codes) and sends its strobe edge-aligned with its data. The backward wave on the mainline runs to the controller, whose own driver is disabled, so its pad is at high impedance and the pulse doubles there. The controller's receivers, strobe spine, delay lines and deserializers are those of the package in a write. A disabled driver keeps its legs' drains on its pad, so every receiving pad carries its own end's disabled driver beside its receiver, in both modes: about 27 fF, which makes a receiving pin's series equivalent at 4 GHz 39.6 fF and 73.8 ohm at tt against 9.07 fF and 615 ohm for the receiver alone (python3 -m heath.rxload tt). While an end transmits, its own receivers are clamped and their latches held clear.

Turnaround
~~~~~~~~~~

Each receiver clamps the comparator side of its AC coupling (tap_ac) to cm while its own driver is enabled and for a hold time after, because the driver's VDD/4 swing reaches tap_ac through the coupling and no latch clear removes it (Design notes, Input clamp after turnaround). The end that ends its burst holds its pad low, disables its driver, and releases its clamp after the hold. The other end enables its driver into its low preamble, which reaches the first end's pad as a half-size falling pulse, and a falling pulse leaves a cleared latch as it is. Both lanes run this sequence at the minimum gap of one 500 MHz core cycle, the write lane after a read from package 4 and the read lane after a write, from a pad held low at DC, which is the worst case for the coupling's charge. The logic does not drive the clamp, the enables or the receive resets yet (Limitations), so the lanes drive them from bench sources through 50 ohm with the timing below, which the logic's read mode is to use.

.. list-table:: Turnaround at the minimum gap, times from the start of the run (heath/lane.py)
   :header-rows: 1

   * - Event
     - Time
     - Rule
   * - Sending end's driver disabled (oe falls)
     - 200 ps
     - TURN_OFF_S
   * - Its receivers' clamp released
     - 1,200 ps
     - CLAMP_HOLD_S = 1 ns after the turn-off
   * - Other end's driver enabled (oe rises)
     - 1,435 ps
     - its preamble reaches the first end's pad GAP_S after the turn-off, less the 700 ps to package 4 and the 65 ps from oe to the pad's half step (ENABLE_PATH_S, tt)
   * - Preamble at the first end's pad
     - 2,200 ps
     - GAP_S = 2 ns, one core cycle
   * - Receiving end's latches and dividers released
     - 3,275 ps
     - middle of the 16 UI preamble at the receiving pad
   * - First strobe edge at the sending pad
     - slot 22 of the burst
     - the first even slot at least 16 UI after the enable

The receiving end's dividers are reset in every preamble while its latches are held clear (rst with clr), so a false strobe edge costs one burst and never a lasting word slip.

Read figures
~~~~~~~~~~~~

The read pulse at the controller's pad from package 4, with its receiver and disabled driver there and both neighbours switching at their taps, was 44.5 and 47.4 mV at ss, rising and falling, against 48.4 and 49.5 mV at tap 4 in a write (pulse bench in the run of .ci/run on a clean clone of f497560). An isolated edge gives the same pulse in both directions, as reciprocity predicts, and the read's smallest pulses are lower by the echoes that come back to the open controller end (Design notes, Read margin and the open controller end). The read lane (`signoff sim signoff/heath.toml lane_read --corner CORNER`, `benches/lane.py --mode read`) is the write lane mirrored: package 4's transmitter on its taps, the aggressors as 75 ohm sources with 20 ps edges at their own taps 4, the controller's transmitter in transistors for the tail of its write, and the controller's receivers, strobe spine and one bit's deserializer. It trains its codes with the unchanged SystemVerilog byte on a plant built from read block runs of its own corner, and its energy counts the controller's receive and strobe paths, with the package's transmitter printed beside it. The table gives the read lane of the sign-off run at every corner.

.. include:: results.rst
   :start-after: .. start of table read_lane
   :end-before: .. end of table read_lane

The model gives both modes at every package, each package on the codes trained for it in its own direction, as a controller trains each rank (model bench at ss). The rows require 6 mV and 0.15 UI at each.

.. list-table:: Margins of both modes at every package on its own codes, model bench at ss
   :header-rows: 1

   * - Package
     - Write (mV, UI)
     - Read (mV, UI)
   * - 1
     - 12.75, 0.347
     - 7.27, 0.304
   * - 2
     - 14.18, 0.344
     - 8.55, 0.308
   * - 3
     - 15.75, 0.330
     - 4.07, 0.287
   * - 4
     - 12.59, 0.328
     - 1.28, 0.213

The table comes from one model bench run at ss, `signoff sim signoff/heath.toml model --corner ss` on the code of commit 654e2fc. On the codes trained at package 4 the read margins at packages 1 to 3 were -3.86, -2.58 and -2.36 mV in the run of .ci/run on a clean clone of f497560.

The read's strobe margin at package 4 is 17.96 mV (model bench at ss, build/signoff/ver.model.ss on the same netlists), so the DQ sets the read rows. The pulse bench at ss gave 48.4 and 49.5 mV at tap 4 in a write and 44.5 and 47.4 mV at the controller's pad in a read, each with the sending pin's own clamped receiver on its pad, in the same run.

Model
-----

The model (heath/model.py) is a peak-distortion analysis of one DQ between its two neighbours and of the strobe, built from the block runs of the Model inputs section at the same corner. The comparator input of the DQ is the sum of the responses of its own transitions and its neighbours', each starting at its slot's edge at the driver input. Rising and falling transitions have responses of their own, and the transition into bit k is set by bits k-1 and k, so the worst pattern of each polarity is found exactly by dynamic programming over the bits at every instant of the bit window. Each neighbour is taken at the alignment and pattern that hurt most, separately for every figure. The strobe toggles every slot, so its pattern is fixed and it has no neighbours.

A pulse sets or resets the latch when its peak passes the threshold by the least overdrive for its width at half maximum. The latch edge follows the threshold crossing by the comparator and latch delay for that overdrive, reaches the sampler after the data path delay, and is sampled by the strobe's own latch edge delayed by the strobe path at the bit's delay code. Rising and falling strobe edges take their own path delays.

Definitions
~~~~~~~~~~~

These definitions hold for the model's predictions and for the transistor lane's figures that are compared with them.

Bit window
   The unit interval centred on slot k's edge at the driver input plus the isolated pulse's delay to its peak (the mean of the rising and falling pulses' delays).

Eye height
   For each polarity, the smallest peak at the comparator input in the window of a transition of that sign, less the largest excursion of that sign in the window of a quiet bit that such an excursion would flip. For the positive sign a quiet bit is a low bit between two low bits, and for the negative sign a high bit between two high bits. The eye height is the smaller of the two polarities (heath.model.eye_height).

Eye width
   The unit interval less the peak-to-peak spread of the latch output's edges about the bit grid at the sampler input. Every edge is folded into one unit interval and the spread is the shortest arc that holds them all (heath.measure.eye_width_ui).

Sampling position
   The mean over the burst of each sampler clock edge less the eye centre, folded into half a unit interval either side. The eye centre is the middle of the widest gap between the folded latch-output edges (heath.measure.eye_centre_s).

Margins
~~~~~~~

The voltage margin is how far either threshold can move from its trained code before the worst pattern fails, the smallest of four figures. Above a threshold it is the smallest pulse less the threshold and less the least overdrive for that pulse's width. Below a threshold it is the threshold less the largest disturbance on a quiet bit. Each is reduced by the residual offset and by the noise at 1e-12, which is 7.03 times the comparator's input noise. The residual offset is the largest code-0 trip point left when each seed of the comparator bench is trimmed to its own nearest code. The logic's trim search keeps the first code past the trip point instead and can leave up to one trim step (1.611 mV at ss against 0.8134 mV), so on a trained chip each voltage margin can be up to 0.80 mV smaller than the model's.

The timing margin is how far the strobe can move from its trained position, the smaller side over both strobe edges. The earliest latch edge pairs the earliest threshold crossing with the delay of the largest pulse's overdrive, and the latest edge pairs the latest crossing with the delay of the smallest. The data eye at the sampler runs from the latest edge to the earliest one a unit interval later. The setup side is the distance from the latest edge to the sampler clock less the setup time, and the hold side is the distance from the clock to the next earliest edge less the hold time. Both are reduced by the random jitter at 1e-12 and by half a delay step, which allows for the resolution of training. The random jitter is the comparator noise over the isolated pulse's slope at the threshold, data and strobe added in quadrature. The strobe's duty error enters through the separate rising and falling path delays.

The model counts no device noise of the delay line, the buffers or the sampler, because ngspice's transient is noiseless and no run measures their jitter. Each response ends 1.6 ns after its edge, where the AC coupling's slow tail (0.8, 0.5 and 1.3 mV at tt, ss and ff) is cut off.

The codes are those that the training sequence reaches on the model. The trims null the code-0 trip point at zero mismatch, the delay is set to the centre of its window at threshold code 8, each threshold to the centre of its window, and the delay again to the centre of its window at the trained thresholds. A window is the longest run of passing codes, and a closed run beats one that touches code 0 or 63. A code passes when the worst pattern clears each threshold by five noise sigmas and the sampler's setup and hold are met with no jitter.

Every figure of the tables below is printed by the model bench, `signoff sim signoff/heath.toml model --corner CORNER`, on block runs made in the same run. The rows require at least 6 mV and 0.15 UI at ss. The lane bench gives the margins at its own trained codes at tt, ss and ff (Lane section).

.. include:: results.rst
   :start-after: .. start of table model_voltage
   :end-before: .. end of table model_voltage

.. include:: results.rst
   :start-after: .. start of table model_timing
   :end-before: .. end of table model_timing

.. include:: results.rst
   :start-after: .. start of table model_codes
   :end-before: .. end of table model_codes

.. figure:: plots/model_margins_ss.png

   Margins of the model at ss with one code moved from the model's own trained codes at a time (thresholds 9 and 9, trims 0, delay code 12, where the margins are 15.2 mV and 0.334 UI). The red lines mark the trained codes and the dashed lines the specification's 0.15 UI and 6 mV. Drawn by `make plot-margins LANE_RUN=build/signoff/heath` (heath/plots.py) on the block runs of the same lane run as the eye in the Lane section.

Drift after training
~~~~~~~~~~~~~~~~~~~~

The strobe reaches the sampler through the strobe buffer, the spine, the delay line and the clock buffer, while the data latch drives the sampler's d input directly, so the data path delay is 0 ps in every block run. Supply and temperature therefore move the strobe against the data after training. `make drift` (heath/drift.py) measures this in one run and writes doc/drift.txt, and `python3 -m heath.drift deskew` adds the logic bench's periodic deskew case to the same record. The record below is that of one such run on the cells of this revision.

Over the range from 0.735 V and 0 C to 0.665 V and 105 C the strobe path moves 56.4 ps against the data path at tt (70.4 ps at ss and 45.7 ps at ff), against 32.7 ps before the junction areas, because the junctions doubled the delay line's own delay and its drift with it. The temperature sensitivity is 0.341 ps/C and the supply sensitivity -0.280 ps/mV at tt. Codes trained cold and carried to the hot end without a deskew leave the sampler 58 ps late on the eye centre, and the transistor lane then makes 4 errors in 128 bits (model timing margin -0.113 UI). Codes carried from hot to cold compare 128 bits without an error but keep only 0.016 UI. The record's verdict is therefore FAIL, and this revision does not hold the timing margin over the range without a deskew (training_drift on signoff/pending).

The deskew (phase 4 of training) is repeated INTERVAL x 1,024 core cycles of 2 ns after the last deskew or INTERVAL write (Logic section). The logic bench's case deskew_drift trains the byte on the cold plant, turns the plant to the hot one and writes INTERVAL = 1. The deskew then started 2.05 us after the change at each end (`signoff sim signoff/heath.toml logic` on commit 33f8447), moved every bit by 11 to 13 codes, left every code within one code of a full training there, and the burst after it had no error. The least model margins of the eight bits after the deskew are 11.7 mV and 0.300 UI hot and 14.1 mV and 0.341 UI cold, against the specification's 6 mV and 0.15 UI. The interval follows the rule that DDR3 SDRAM datasheets give for the ZQ short calibration interval (section ZQ Calibration Commands), which divides the allowed drift (24.3 ps, the least own timing margin less 0.15 UI) by the sum of each sensitivity times its drift rate. The drift rates are not measured here. At the assumed 1 C/s and 15 mV/s the interval is 5.3 s, some 40 times the 134 ms of INTERVAL = 65535, so INTERVAL must be set after training to a value from 1 to 65535 and never left at 0 (off) in operation.

.. include:: drift.txt
   :literal:

Plant
~~~~~

The plant (heath/plant.py) is the model run bit by bit for the whole byte, and the logic bench trains against it. The comparator input of DQ i is the sum of its own transitions and those of DQ i-1 and DQ i+1, so DQ0 and DQ7 have one neighbour and the strobe has none. The neighbours' source edges lag the DQ's own edges by the common delay that swings the DQ's pulse peak most (11, 6 and 8 ps at tt, ss and ff). A pulse sets or resets the latch as in the model, with a new noise draw on the threshold for every pulse, and a data edge within the sampler's setup and hold of a clock edge leaves that sample to chance.

Each lane has its own parameters. The comparator offsets are the raw offsets of the comparator bench's seeds at the plant's corner, two a lane in seed order (DQ0 takes seeds 1 and 2, the strobe seeds 17 and 18). Each bit's strobe wire is the one that the block runs' spine run gives at the plant's corner (Receive clock path): its delay to its delay line's input stage less DQ3's, since the strobe path delays of the block runs are measured through DQ3's tap. The wires are zero for DQ3 and DQ4 and at most 4.8, 6.8 and 3.2 ps at tt, ss and ff for DQ0 and DQ7. Before the spine ran on transistors, the plant took them from an Elmore estimate with one buffer at the DQ0 end, 30 to 46, 51 to 73 and 18 to 29 ps at tt, ss and ff, on top of a strobe path that had no wire.

The plant files tests/cases/plant_tt.json, plant_ss.json and plant_ff.json are written by `python3 -m heath.plant write CORNER` (make plants), which makes its own block runs at that corner. The table gives each lane's parameters and windows. The model's windows are those of the worst pattern, each lane trained alone. The PRBS7 windows are those that bursts of 256 bits through the plant pass when one code of every lane moves from the centre codes of the file (`python3 -m heath.plant sweep CORNER`). The thresholds pass from lower codes under PRBS7 than under the worst pattern, because the model takes both neighbours at their worst alignment and pattern while the plant holds one alignment. The delay sweep holds two passing runs a UI apart, and the longer is kept, so a lane whose runs differ by one code can train a UI away from its neighbours, as DQ5 at ss did in the model before the spine ran on transistors. Both runs sample the same eye, and word alignment takes up the UI.

.. list-table:: Plant lanes and their windows
   :header-rows: 1

   * - Lane
     - Neighbours
     - Offsets P / N at ss (mV)
     - Strobe wire tt / ss / ff (ps)
     - Delay window tt / ss / ff, model
     - Delay window tt / ss / ff, PRBS7
     - Threshold windows P / N at ss, model
     - Threshold windows P / N at ss, PRBS7
   * - DQ0
     - DQ1
     - -1.2 / -0.6
     - 4.8 / 6.8 / 3.2
     - 1..29 / 19..39 / 9..41
     - 1..28 / 18..39 / 9..41
     - 2..15 / 3..15
     - 1..15 / 1..15
   * - DQ1
     - DQ0, DQ2
     - +0.1 / -0.6
     - 4.3 / 6.0 / 2.8
     - 2..29 / 19..39 / 10..42
     - 1..29 / 18..40 / 9..42
     - 3..15 / 3..15
     - 2..15 / 1..15
   * - DQ2
     - DQ1, DQ3
     - -1.0 / +1.4
     - 2.7 / 3.9 / 1.8
     - 2..29 / 19..40 / 10..42
     - 2..29 / 19..40 / 10..42
     - 3..15 / 3..15
     - 1..15 / 2..15
   * - DQ3
     - DQ2, DQ4
     - +2.3 / -3.0
     - 0.0 / 0.0 / 0.0
     - 3..30 / 20..41 / 11..42
     - 3..30 / 20..41 / 10..43
     - 3..15 / 3..15
     - 1..15 / 1..15
   * - DQ4
     - DQ3, DQ5
     - +4.5 / -0.7
     - -0.0 / -0.0 / -0.0
     - 3..30 / 20..40 / 11..42
     - 3..30 / 20..40 / 10..43
     - 2..15 / 4..15
     - 1..15 / 2..15
   * - DQ5
     - DQ4, DQ6
     - -0.1 / +2.2
     - 2.7 / 3.9 / 1.8
     - 2..29 / 20..40 / 10..42
     - 2..30 / 19..40 / 10..42
     - 3..15 / 3..15
     - 1..15 / 1..15
   * - DQ6
     - DQ5, DQ7
     - -3.1 / +2.4
     - 4.3 / 6.0 / 2.8
     - 2..29 / 19..40 / 10..41
     - 1..29 / 19..40 / 9..42
     - 3..15 / 3..15
     - 1..15 / 1..15
   * - DQ7
     - DQ6
     - +3.5 / +1.1
     - 4.8 / 6.8 / 3.2
     - 1..28 / 19..39 / 9..41
     - 1..28 / 18..39 / 9..41
     - 2..15 / 3..15
     - 1..15 / 1..15
   * - DQS
     - none
     - +2.1 / +4.8
     - -
     - -
     - -
     - 1..15 / 1..15
     - -

The lane bench builds its own plant at its corner with heath.plant.lane_plant: zero offsets and two neighbours for every DQ, as the transistor lane has, and the strobe wires of its own block runs, which are zero for DQ3, the lane's bit.

The plant keeps the tap waveforms and pulse candidates of the last eight bursts that it was given, because training repeats two bit patterns and only the codes and the noise draws change from one burst to the next. A training burst of 320 slots then takes about 6 ms in receive(), and about 0.1 s when its bits are new (50 repeats of heath.plant.prbs_burst(256) on each plant file). One training on tests/cases/plant_ss.json through heath.logic.train, as the lane bench runs it, took 24.0, 24.0 and 24.6 CPU seconds in three runs of ``logic.train("tests/cases/plant_ss.json", WORKDIR)`` while other runs kept 3 of the machine's 8 cores busy. For 66 fixed-seed bursts across trims, thresholds and delay codes at and just past the edges of each window, at tt, ss and ff, receive() gives exactly the bits of the record tests/cases/plant_bits.json and leaves its random generator in the same state (tests/test_plant.py).

.. include:: crossings.rst

The table above is doc/crossings.rst, written by `make crossings` from one signoff sim of every bench with corners at each crossing, on the cells of the revision before read mode (without the clamp, the receiving pads' disabled drivers and the turnarounds). It has not been rerun on this revision, which adds lane_read to the benches it runs. Every block bench met its rows at every crossing, except the DAC's largest step at ff with the passives 20% high (3.157 mV), which the specification judges at the slow corner only and which follows VDD by design. The model met both margin rows at every crossing, 13.79 to 17.07 mV and 0.329 to 0.368 UI, the least at ss with the passives 20% low. The lane compared 128 bits without an error at every crossing, with eyes of 0.862 to 0.899 UI. The pad edges lay between 16.22 and 22.83 ps, and the coupled pulses between 57.2 and 63.2 mV. The read rows print no figure (not measured), because read mode is not built yet, and for that reason and the DAC step the command exits non-zero.


.. include:: wires.rst

.. image:: plots/wires_margins.png

.. image:: plots/wires_eye_ss.png

Nothing analog is drawn on ASAP7, so the run with every wire load doubled stands in for the layout step: it shows how far each figure moves once real wiring is added. The tables above and the two plots come from one `make wires` (heath/wires.py), which ran 44 signoff sims: every bench with corners at tt, ss and ff at both loads, and the 10 Gb/s stretch lane at tt at both loads. The sign-off configuration keeps the estimated 0.15 fF. The run was made on the cells of the revision before read mode and has not been rerun on this revision, which adds lane_read to the benches it runs.

Every row that holds with the estimated wire loads holds with them doubled, at every corner, on the cells of this revision. The DAC's largest step misses its row, which is judged at ss alone, at tt and ff at both loads (3.005 and 3.15 mV), as at the crossings; the DAC is static, so wire loads leave it unmoved. The read rows print no figure, because read mode is not built yet. The figures that moved most are these (all from that run):

.. list-table::
   :header-rows: 1

   * - Figure
     - Estimated to doubled
   * - deskew step (model bench, ss)
     - 4.92 to 5.32 ps
   * - trained delay code (lane bench)
     - 32 to 25 at tt, 12 to 26 at ss, 48 to 43 at ff
   * - model's sampling position error (lane bench)
     - 0.05 to 0.57 ps at tt, 1.14 to 0.83 ps at ss, 0.10 to 1.27 ps at ff (row at most 6 ps)
   * - lane energy at tt
     - 0.356 to 0.358 pJ/bit (the deserializer's share 0.0210 to 0.0214)
   * - pulse at ss
     - 56.22 to 56.08 mV rising, 57.59 to 57.45 mV falling
   * - transmitter edges at ss
     - 17.66 to 17.83 ps smallest, 22.39 to 22.61 ps largest (row 15 to 25 ps)
   * - model bench margins at ss
     - 15.19 to 15.30 mV, 0.334 to 0.327 UI
   * - lane's timing margin at its trained codes, ss
     - 0.334 to 0.285 UI

The strobe path moves most, because the strobe buffer, the delay line's stages and the clock buffer each drive a wire load at every stage while the data path from latch to sampler has few. Training absorbs that delay with the delay code. At tt and ff the code falls by 5 to 7. At ss the model bench's window moved from codes 3 to 22 to codes 19 to 36, because the earlier run fell below code 0 and the run one UI later became the closed one, so the logic chose code 26. The lane compared 128 bits without an error at every corner with either load, and so did the 10 Gb/s stretch lane at tt (eye width 0.785 and 0.794 UI, the model's timing margin at its trained codes 0.267 and 0.275 UI).


x16 interface
-------------

doc/x16.rst, written by `make x16`, budgets an x16 interface built from two HEATH bytes, each with its own strobe, delay lines and byte logic, from the model at ss. It gives the skew between the bytes and the delay codes that each byte trains to, the strobe fan-out, the margins of all sixteen bits at the codes that the SystemVerilog byte found on a plant of each byte, the energy and device counts, and the logic's address map for the second byte. In the run recorded there, on block runs at ss of this revision, the least voltage margin of the sixteen bits is DQ13's 11.3 mV and the least timing margin DQ9's 0.297 UI (model, an estimate with the noise and jitter stated there). The bus takes 0.356 pJ a bit with a strobe for each byte, from the parts of the transistor lane at tt of the run named in Results. The page's one-strobe column comes from a transistor run of a spine with eight taps on each buffer, whose spread from the nearest to the farthest delay line is 36.3 ps against 6.8 ps for the byte as built.

Logic layout
------------

The byte's logic (doc/logic.rst) is laid out by ASAP7's stock OpenROAD flow, run as installed by `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk WORK_HOME=build/flow` from the project root. The flow bench (`signoff sim signoff/heath.toml flow`, benches/flow.py and heath/flow.py) runs it from a clean build/flow, then times the routed result and counts what the router left. Each DQ's own logic (heath_rx_bit: its PRBS7 transmit word, FIFO, check and run finder, 72% of the byte's cells) is laid out once by its own configuration (flow/heath_rx_bit) at 60% utilisation and placed eight times in the byte as a macro, in two rows of four around the byte's own logic (flow/macros.tcl), with its LEF and its Liberty views at the slow and fast corners written by the flow. Synthesis maps to the slow corner's libraries. Placement, clock tree and routing repair setup and hold at the slow and fast corners together, to 20 ps past zero for setup and hold in the byte and for hold in the block.

.. list-table:: Clocks of the byte (flow/constraint.sdc, times in ps)
   :header-rows: 1

   * - Clock
     - Port
     - Period
     - Relation
   * - core
     - clk_i
     - 2000
     - the register interface, sequencer, framer and the FIFOs' read side
   * - tx
     - clk_tx_i
     - 1000
     - the source that core is divided from; core's edges lag by the divider's 50 ps, given as source latency on core, and the gearbox takes each core word at the edge in the middle of the core cycle
   * - rx0 to rx7
     - rx_clk_i[0] to rx_clk_i[7]
     - 1000
     - each bit's word clock from its own delay line, of no fixed phase to core and tx; each FIFO crosses into core by Gray pointers through two-flop synchronisers

Every clock has 20 ps of uncertainty, and every cell and wire delay is derated by 5% (late 1.05, early 0.95). The ports outside the block take 20% of their clock's period: 400 ps for the register interface, the codes and the received words on core, 200 ps for the transmit words on tx and each bit's received word on its rx clock. The comparator inputs enter through two-flop synchronisers and are not timed. Outputs see 2 fF and inputs are driven by a BUFx2 cell. Inside the byte, the bit block's ports take 30% of the core period on each side, and its transmit word leaves 500 ps before the transmit edge (flow/heath_rx_bit/constraint.sdc).

Every path between a word clock and core or tx, the Gray pointers, the underflow flag and the FIFO's storage reads, is timed as a datapath of 0 to 1,000 ps (set_max_delay and set_min_delay with -ignore_clock_latency), one write period. The pair also bounds the skew between the bits of a Gray pointer, because OpenSTA has no bus skew check, and asynchronous clock groups are not used, since under them OpenSTA times none of these paths. The write side's reset and clear are false paths to the word clock, because the word clock is stopped while they change.

Sign-off timing runs flow/sta.tcl in OpenROAD on the routed database and its extracted parasitics (6_final.odb and 6_final.spef) of the byte and of the block, once with the slow corner's Liberty alone loaded (SS, 0.63 V, 100 C) and once with the fast corner's alone (FF, 0.77 V, 25 C), with the macro's view of the same corner, propagated clocks and the constraint files above. A constraint that names no object of the netlist stops it. The routing violations are those that the detailed router's last report lists, and an unrouted net is a signal net of two or more pins without a wire.

.. list-table:: The flow bench of the sign-off run named in Results (four cores beside the lanes)
   :header-rows: 1

   * - Figure
     - heath_byte
     - heath_rx_bit
   * - Cells after synthesis at the slow corner
     - 5,103 and eight bit blocks (2,639 um2 with the blocks)
     - 1,644 (222 um2)
   * - Die
     - 110.4 um by 71.6 um
     - 21.24 um by 21.24 um
   * - Setup slack, slow corner alone, 5% derate
     - 72.1 ps
     - 205.2 ps
   * - Setup slack, fast corner alone
     - 590.1 ps
     - 348.2 ps
   * - Hold slack, slow corner alone
     - 62.9 ps
     - 60.5 ps
   * - Hold slack, fast corner alone
     - 17.7 ps
     - 19.4 ps
   * - Routing violations, unrouted nets
     - 0, 0
     - 0, 0

The bench printed setup_slack_ns = 0.0721, hold_slack_ns = 0.0177 and violations = 0, so flow_setup_slack, flow_hold_slack and flow_violations are met. The byte's least setup slack at the slow corner is on a core path from the framer into a bit block, and rst_ni's recovery paths keep 564 ps since rst_ni enters each clock domain through its own synchroniser (Design notes, Reset recovery into the gearbox). The whole flow of both layouts took 18.9 minutes of wall time and 3,184 CPU seconds by the bench's own rusage, on the four cores beside the lanes, against the 15 minutes and 3,000 CPU seconds aimed for (doc/attempts/flow_time-1.md to flow_time-3.md). The slacks come from the clean run of the layout fault's check in the same run (heath.flow sta on the routed byte and bit block).

.. image:: plots/flow_layout.png
   :width: 60%

The picture (doc/plots/flow_layout.png, `make flow-png` on the flow bench's build of the sign-off run named in Results) shows M3 (blue) and M4 (red) of the routed byte with a 20 um scale bar, and the eight bit blocks sit among the byte's own cells.

Planted faults
--------------

Each planted fault is a patch in tests/faults/ that signoff applies with `patch -p1` to a copy of the project. The copy then reruns only the row that the fault names, at that row's corners, and the fault counts only if that row fails there. A bench that stops with an error is no catch. Both circuit faults name rows taken at ss, so the lane is never rerun for them. The layout fault names no row: its copy holds the main run's routed byte and bit block, and its check times them again with the patched constraint file, so the flow is not rerun. The check passes on a clean copy and must fail on the patched one with a negative setup slack.

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Row
     - Clean
     - With the fault
   * - thdac_dn_bit3_node
     - cells/thdac_dn.sp: bit 3's switch to ref has its drain on cm
     - margin_voltage, at least 6 mV at ss
     - 12.59 mV
     - 3.45 mV
   * - driver_pu4_resistor
     - cells/driver.sp: the 16-unit pull-up leg resistor typed 155/16 ohm for 1550/16
     - driver_pullup, 67.5 to 82.5 ohm at ss
     - 76.5 ohm at code 23
     - 91.6 ohm at code 15
   * - logic_run_end
     - rtl/heath_run_finder.sv: a run that ends on a failing code keeps that code as its last passing one
     - logic_failures, at most 0 cases
     - 0 of 25 cases
     - 10 of 25 cases
   * - flow_period_ns
     - flow/constraint.sdc: the transmit clock's period written as 1.0, in ns, where ASAP7's Liberty is read in ps
     - its own check: `python3 -m heath.flow sta` on the main run's routed byte and bit block must show no negative slack
     - all eight slacks positive (least 17.7 ps)
     - setup -751.7 ps at slow and -408.9 ps at fast in heath_byte

The figures come from the fault phase of the sign-off run named in Results, in which signoff applied each patch with `patch -p1` to a copy of the project and reran the row that the fault names, and from the same run's clean benches. All four were caught (faults 4 of 4, 200 seconds).

With bit 3 of the down DAC on cm, its eight units never pass through the reference resistor, so codes 8 to 15 give the thresholds of codes 0 to 7. The block runs take the DAC step from codes 0 and 15, so the model's down step falls to about a seventh of its value. Training then places comparator N at code 10 (13.0 mV), and after the residual offset (0.81 mV) and the noise at 1e-12 (3.33 mV) the margin below that threshold is 3.45 mV, under the 6 mV row. The timing margin stays met (0.219 UI against 0.328). The read's training stops at threshold code 8 at every package, so read_training_stopped is 1 as well. These are the fault phase's model bench at ss.

With the resistor of the pull-up's 16-unit leg a tenth of its value, that leg is stronger than its weight. At ss code 16 is then already stronger than the 75 ohm reference while code 15 is weaker, so the ZQ search, which assumes binary weights, keeps code 15, and the pull-up impedance after calibration is 91.6 ohm. The pull-down side is untouched (75.3 ohm at code 21 in both runs).

Both circuit faults name rows taken at ss, so the fault phase of CI runs one model bench and one driver bench at ss beside the logic bench and the layout fault's timing.

Limitations
-----------

Impedance calibration
   The driver's codes come from a search in the bench (heath/zq.py, a binary search of each side against a 75 ohm reference, then the slew code), and the logic has no calibration phase, so DRIVER must be written with codes found outside the byte. The codes do not follow temperature and supply, and codes found at 0 C give about 85 ohm at 105 C. At tt the codes found at 0.735 V and 0 C (9 and 9) give 86.4 ohm pulling up and 83.7 ohm pulling down at 0.665 V and 105 C, outside 67.5 to 82.5 ohm, where the search there finds 14 and 13. The other cases of the record give 80.2 to 85.1 ohm at 105 C (`make zq-carried`, doc/zq_carried.txt, on the cells of this revision). The on-die calibration loop of the architecture (ZQ pin, replicas and the logic's calibration phase) is not built.

Threshold DAC step
   The DAC step follows VDD by design, and the specification judges it at ss alone. At ff it exceeds 3 mV (3.042 mV at zero mismatch and 3.150 mV for the worst of 20 seeds), and the worst seed at tt reaches 3.005 mV (make wires, estimated loads, doc/wires.csv). The DAC is static, so capacitance leaves these figures unchanged, and the make wires run of the revision before read mode repeats them. No row judges the step at tt or ff.

Error rate
   Every transistor lane compares 128 bits of PRBS7. A run that short proves no low error rate, and the margins at 1e-12 are estimates of the model with the noise, offset and jitter that it states.

Layout
   Nothing analog is drawn. Every local net carries an estimated wire load of 0.15 fF, and the run with every wire load doubled (make wires) stands in for the layout step. The strobe spine's M6 wire is modelled from the platform's routing figures.

Periodic deskew
   INTERVAL resets to 0, which leaves the periodic deskew off, so the strobe path drifts against the data path until INTERVAL is written (Drift after training). Over the whole supply and temperature range that drift (56.4 ps at tt) is more than the timing margin, and codes trained at one end fail at the other without a deskew.

Junction capacitance
   The junction capacitances are the model's defaults for CJS and CJSWS on areas and perimeters derived from the kit's design rules (Junction capacitance). The kit gives no junction capacitance of its own.

Byte logic
   The logic holds both ends of the write direction in one design, sends only its own PRBS7 bursts and has no port for write data. It has no read direction yet: no second code bank, no round trip for each package, and no outputs for the driver enables, the clamps and the receive resets of a turnaround, which the lanes drive from bench sources with the timing of Read mode. The read lane trains its codes with the unchanged logic on a plant built from read block runs.

Read margin
   The read voltage margin at ss is under the specification's 6 mV at packages 3 and 4 on their own codes (4.07 and 1.28 mV), because the read's echoes and the neighbours' crosstalk come back to the open controller ends and double there (Results; Design notes, Read margin and the open controller end). A 75 ohm termination at VDD/2 on the idle packages' pins during a read met 6 mV and 0.15 UI at every package on the model with ideal resistors. That termination is not built.

Turnaround residue
   At the minimum gap the controller's pad has not settled when its clamp releases in a read, and the comparator input sits a few millivolts high at the latch release (4.7 mV at tt and 6.9 mV at ss in the first read lane runs, Design notes, Controller pad after a turn-off), decaying over about 8 ns. The read lane table gives its largest value between the clamp release and the preamble. The model does not count it.

