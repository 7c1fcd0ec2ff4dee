Logic
=====

The byte logic (rtl/, top module ``heath_byte``) trains and runs one byte of eight DQ and the strobe. The core runs on 16-bit words at 500 MHz. A 2:1 gearbox turns each core word into two 8-bit words at 1 GHz for the serializer tree, and on the receive side each bit delivers 8-bit words on its own 1 GHz word clock, taken from that bit's own delayed strobe. Each bit's words cross into the core through a FIFO of eight 8-bit entries, so the 2:1 stage on the receive side is the FIFO's read of two entries a core cycle. The core holds the burst framer with a PRBS7 generator for each DQ, a word aligner and PRBS7 checker for each DQ, the training sequencer and the registers behind an APB interface.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Module
     - Function
   * - heath_byte
     - top level
   * - heath_regs
     - APB registers: every code, control, status and the results of the last burst
   * - heath_sequencer
     - training phases, time-outs, sweeps, codes on the pins while a phase holds them, repeated deskew
   * - heath_trim_search
     - binary search of the 18 comparator trims over synchronised reads
   * - heath_run_finder
     - longest passing run of a code sweep and its centre (one for each DQ and one for the strobe)
   * - heath_framer
     - burst layout, PRBS7 data, line enable, latch clear and FIFO clear, burst time-out
   * - heath_tx_gearbox
     - core words to 1 GHz words
   * - heath_rx_fifo
     - one bit's FIFO: eight 8-bit entries, Gray pointers, read start, overflow and underflow flags
   * - heath_rx_lane
     - one bit's word alignment and PRBS7 check
   * - heath_rx_bit
     - one bit's FIFO and PRBS7 check together, with the seed as a port, so that the layout places one design eight times
   * - heath_sync
     - two-flop synchroniser

Clocks and reset
----------------

``clk_i`` is the 500 MHz core clock and ``clk_tx_i`` the 1 GHz transmit clock. Both come from one source, and the core clock is taken from a divider on the 1 GHz clock, so its edges lag the 1 GHz edges slightly. The framer drives each core word and the line enable from flip-flops, and the gearbox marks each core word by a toggle and takes the word on the 1 GHz edge in the middle of the core cycle. ``rx_clk_i[i]`` is bit i's word clock. It runs only while a burst arrives and has any phase against the core clock. ``rst_ni`` is an asynchronous active-low reset of every flip-flop except the FIFO storage. The FIFO write pointers are also held reset between bursts by the core's FIFO clear, while the word clocks are stopped.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 24 10 10 56

   * - Port
     - Dir
     - Bits
     - Function
   * - clk_i, rst_ni
     - in
     - 1, 1
     - core clock, asynchronous reset
   * - psel_i, penable_i, pwrite_i, paddr_i, pwdata_i
     - in
     - 1, 1, 1, 9, 32
     - APB request, byte address
   * - prdata_o, pready_o, pslverr_o
     - out
     - 32, 1, 1
     - APB response; the read data is taken in the setup phase and driven from flip-flops in the access phase, and pready is always high
   * - clk_tx_i
     - in
     - 1
     - 1 GHz transmit clock
   * - tx_word_o
     - out
     - 9 x 8
     - transmit words, DQ0 to DQ7 then the strobe, bit 0 sent first
   * - tx_oe_o
     - out
     - 1
     - driver enable of the nine transmitters, aligned with the words
   * - rx_clk_i, rx_word_i
     - in
     - 8, 8 x 8
     - each bit's word clock and its words, bit 0 received first
   * - rx_clear_o
     - out
     - 1
     - clear of the receive RS latches, high while the line is idle
   * - cmp_p_i, cmp_n_i
     - in
     - 9, 9
     - comparator outputs, through two-flop synchronisers for the trim loop
   * - drv_pu_o, drv_pd_o, drv_slew_o
     - out
     - 5, 5, 3
     - driver pull-up, pull-down and slew codes
   * - trim_p_o, trim_n_o
     - out
     - 9 x 5
     - comparator trims in sign-magnitude (bit 4 set for a negative trim)
   * - threshold_up_o, threshold_dn_o
     - out
     - 9 x 4
     - threshold DAC codes
   * - delay_o
     - out
     - 8 x 6
     - strobe delay code of each DQ
   * - rx_valid_o, rx_data_o
     - out
     - 8, 8 x 16
     - aligned received data words of each DQ, one per valid cycle
   * - done_o, fail_o
     - out
     - 1, 1
     - training finished, training failed

Bursts
------

Every burst is made of whole core words, counted from the first word that enters the gearbox:

.. list-table::
   :header-rows: 1
   :widths: 26 22 52

   * - Core words
     - Strobe
     - DQ
   * - 0 to P - 1
     - low
     - low (preamble; P = 2 while training, 1 for a test burst)
   * - P
     - toggling
     - low byte low (toggling word), high byte data bits 0 to 7
   * - P + 1 to P + N - 1
     - toggling
     - data
   * - P + N
     - toggling
     - low byte the last 8 data bits, high byte low
   * - P + N + 1
     - toggling
     - low (postamble, 24 UI in all)
   * - P + N + 2 to R + P + N + 1
     - low
     - low, line still driven

The strobe starts each toggle high, so every UI boundary of the burst carries a strobe edge. The line enable is high from word 0 to word R + P + N + 1, where R is the release delay register. The receive latches are released R + 1 core cycles after word 0 enters the gearbox and cleared again P + N + 2 cycles later. R must be set so that the release lands inside the preamble at the receivers. The clear then follows the postamble's arrival and comes before the end of the line enable reaches the receivers. ROUND_TRIP reports the cycles from word 0 to the first word seen in a FIFO, from which R is set. Every DQ carries its own PRBS7 (x^7 + x^6 + 1) from a seed whose first bit is a one, so the first one after the low preamble and toggling word marks data bit 0. A training burst holds N = 16 data words (256 bits) in the delay sweeps and 8 words (128 bits, a whole PRBS7 period) in the threshold sweeps. A test burst holds the number of words in BURST.

Receive path
------------

A burst of N data words arrives as N + 2 pairs of 8-bit words: the toggling word, the data and the postamble. A FIFO starts reading on the first core cycle in which its synchronised write pointer shows a word, whatever the burst length, and then reads one pair a cycle until N + 2 pairs have been read. It has no full or empty check inside a burst. Its pointers are reset only after the burst's last pair has been read, by the FIFO clear that the framer asserts once every FIFO has finished (or the burst has timed out after 255 cycles), and they stay reset for at least four cycles before the next burst.

Writes run at one word a nanosecond and reads at two, so the FIFO holds at most six words. Reading starts four to six nanoseconds after the first write, so a pair is read at least three nanoseconds after its second word was written, and a slot is rewritten at least two nanoseconds after it was read. The flags are set only when a fault is certain, because each side sees the other's pointer late:

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Flag
     - Set when
   * - overflow
     - a pair is read while the synchronised write pointer is more than eight words ahead of it, or more words than N + 2 pairs were written when the reads are done
   * - underflow
     - a word is written into a pair that the synchronised read pointer shows as already read (checked on the word clock), or fewer words than N + 2 pairs were written when the reads are done

The aligner finds the first one in a burst's pairs and takes each data word from that bit position across two pairs, so the toggling word and any bits left over in the deserializer are dropped. The checker compares each aligned word with the lane's own PRBS7 from its seed and counts its bit errors, which are added to the lane's total in the next cycle. A lane passes a burst only if exactly 16 N bits were compared, they held both ones and zeros, and no error was found, so a dead DQ or a missing strobe fails.

Training
--------

Training is started by CTRL.TRAIN and runs five phases. The cycles taken are those of the logic bench, case train_ss, on tests/cases/plant_ss.json (``python3 benches/logic.py``), where a burst and its gap take about 58 cycles because the bench's line delays every slot by 45 ns. Each of the first four has its own failure flag and time-out, and a failure ends training in the fail state with the phase and the failing lanes in the registers.

.. list-table::
   :header-rows: 1
   :widths: 16 52 16 16

   * - Phase
     - Operation
     - Time-out (core cycles)
     - Taken at ss (core cycles)
   * - Trim
     - line idle, every threshold at code 0; each of the 18 comparators in turn (DQ0 p, DQ0 n, ... DQS n) is read 64 times at trim -15 and at +15, then a binary search over -14..15 finds the first code that reads on the +15 side of 50%; equal readings at both rails fail that comparator
     - 16,384
     - 8,600
   * - Coarse deskew
     - every threshold at code 8; every DQ's delay swept 0 to 63 together, one training burst a code
     - 32,768
     - 3,750
   * - Threshold
     - thresholds swept 0 to 15 under training bursts: all eight DQ up comparators together with their down comparators at 8, then the down comparators with the up ones at 8, then the strobe's up and down comparators with the DQ at their trained codes
     - 32,768
     - 3,300
   * - Deskew
     - the coarse sweep repeated at the trained thresholds
     - 32,768
     - 3,650
   * - Done
     - codes and status held; a deskew can be repeated
     - none
     -

Every sweep keeps the longest run of passing codes and its centre, (first + last) / 2 rounded down. A run that touches either end of the sweep is open-ended. In the delay sweeps a closed run beats an open-ended one whatever their lengths, so of two passing runs the one cut at code 0 or 63 loses. In the threshold sweeps the longest run is kept and an open-ended window is reported in the lane's flags. A sweep with no passing code fails its lane. In the strobe's threshold sweeps a code passes only if all eight DQ pass.

After Done, CTRL.DESKEW repeats the deskew phase, and so does INTERVAL when it is not zero, every INTERVAL x 1,024 core cycles counted from the entry into Done. Without it the strobe path's drift after training takes the timing margin under the specification's 0.15 UI, so INTERVAL must be set to a non-zero value after training (datasheet, Drift after training). A deskew can also be requested from the idle state on codes written through the registers. A lane that finds no run keeps its old code and sets its flag.

Registers
---------

Registers are 32 bits wide at byte addresses. Code, driver and burst registers can be written only while the sequencer is not busy, and such a write while busy, a write to a read-only register or an access outside the map answers with pslverr. CTRL and INTERVAL can be written at any time.

.. list-table::
   :header-rows: 1
   :widths: 10 16 8 66

   * - Address
     - Register
     - Access
     - Fields
   * - 0x00
     - CTRL
     - W
     - [0] start training, [1] start a deskew, [2] send a test burst; reads 0
   * - 0x04
     - STATUS
     - R
     - [0] busy, [1] done, [2] fail, [6:4] phase (0 idle, 1 trim, 2 coarse, 3 threshold, 4 deskew, 5 done), [11:8] phase failed and [15:12] phase timed out (bit order trim, coarse, threshold, deskew)
   * - 0x08
     - DRIVER
     - RW
     - [4:0] pull-up code, [12:8] pull-down code, [18:16] slew code; reset 16, 16, 2
   * - 0x0C
     - BURST
     - RW
     - [4:0] data words of a test burst (1 to 16, reset 16), [13:8] release delay R in core cycles (reset 4)
   * - 0x10
     - INTERVAL
     - RW
     - [15:0] deskew interval in units of 1,024 core cycles, 0 off
   * - 0x14
     - ROUND_TRIP
     - R
     - [7:0] core cycles from word 0 to the first word seen, [8] the last burst timed out

Each lane has five registers at 0x20 x (lane + 1), where lanes 0 to 7 are DQ0 to DQ7 and lane 8 is the strobe.

.. list-table::
   :header-rows: 1
   :widths: 10 16 8 66

   * - Offset
     - Register
     - Access
     - Fields
   * - +0x00
     - TRIM
     - RW
     - [4:0] comparator p trim, [12:8] comparator n trim, two's complement -15..15 (-16 is written as -15); reset 0
   * - +0x04
     - THRESHOLD
     - RW
     - [3:0] up code, [11:8] down code; reset 8
   * - +0x08
     - DELAY
     - RW
     - [5:0] strobe delay code (DQ only); reset 0
   * - +0x0C
     - RESULT
     - R
     - last burst (DQ only): [8:0] bit errors, [20:16] words compared, [27:24] bit of the first one in its pair, [28] pass
   * - +0x10
     - FLAGS
     - R
     - [0] trim p failed, [1] trim n failed, [2] no up window, [3] no down window, [4] up window open-ended, [5] down window open-ended, [6] no delay run, [7] delay run open-ended, [8] FIFO overflow, [9] FIFO underflow (bits 6 to 9 DQ only)

Size
----

``make logic-cells`` synthesises the byte with Yosys (read_slang) and maps it on the ASAP7 RVT typical libraries with the flow's excluded cells left out (flow/synth.tcl). It gives 14,284 cells and 2,047 um2, of which 2,233 are flip-flops: 512 hold the FIFO entries and 1,721 carry an asynchronous reset. The eight receive lanes (FIFO, aligner and checker) take about 9,000 of the cells, the sequencer with its trim search and eight run finders about 2,600, the registers about 1,800, the framer about 900 and the gearbox about 440, each synthesised alone the same way. The FIFO entries are 8-bit words on the 1 GHz side, which halves their flip-flops against 16-bit entries on the core side.

Testbench
---------

The bench (tests/logic/byte_bench.py, run by benches/logic.py) closes both loops around the plant of heath.plant in Icarus under cocotb. It serializes the transmit words, delays every slot by 45 ns of line, hands the slots after the latch release to the plant with the codes on the pins, and turns each bit's samples into words on that bit's own word clock through a deserializer with its own power-on word phase. The 45 ns delay lets a whole burst leave the transmitter before its first toggling slot arrives, because the plant takes whole bursts, and the bench sets R to 22 cycles to match. Training checks each trained code against that bit's own model windows (plant.windows()) and each trim against its comparator's 50% point within one code. Test bursts compare every received word with the data sent. Every burst is checked for its layout and for the release and clear of the latches at the receivers.

The logic takes a word only on the rising edge of its word clock. Each bit's word clock therefore falls, and its next word is set, at the next rise of another bit's word clock, or half a word clock after its own rise when no other rise comes first (heath.logic.word_clock_changes). This halves the changes that the bench drives and leaves every rising edge where the bit's samples put it. Both clocks of the logic are toggled by the simulator itself, and the bench reads STATUS at each rise of done_o or fail_o while training or deskewing.

The cases and their results below come from one run of ``signoff sim signoff/heath.toml logic`` on tests/cases/plant_tt.json, plant_ss.json and plant_ff.json, which took 176.1 CPU seconds while other runs kept most of the machine's 8 cores busy (plant files of the block runs with the strobe spine). Before the spine ran on transistors, the same command took 106 CPU seconds under a load of about 3. In a perf record of ``heath.logic.train`` on plant_ss.json, Icarus (vvp and the C++ runtime that it calls) took about 60% of the CPU time, and the plant's receive() takes about 6 ms a burst once the burst's waveforms are kept. Every case also fails on a burst whose layout or latch timing is wrong. The row of deskew_drift, which also reads tests/cases/plant_drift_cold.json and plant_drift_hot.json, comes from a run of that case alone by ``python3 -m heath.drift deskew`` on the plant files that ``make drift-plants`` wrote from block runs with the spine (datasheet, Periodic deskew).

.. list-table::
   :header-rows: 1
   :widths: 18 62 8 12

   * - Case
     - Check
     - Result
     - CPU s
   * - reset_outputs
     - every bit of the 18 top-level outputs is 0 or 1 during reset and for 20 cycles after it (9,828 bit samples)
     - pass
     - under 1
   * - train_tt, train_ss, train_ff
     - training ends in Done with no flag; each trim within one code of its comparator's 50% point, each DQ threshold inside that bit's model window, each strobe threshold inside every bit's strobe window, each delay equal to the centre of the bench's own longest run and inside a passing run of that bit's model
     - pass
     - 27, 32, 34
   * - deskew_two_runs
     - a deskew on the ff plant with every strobe wire 60 ps longer, where every bit passes a run cut at code 0, a closed run and a run cut at code 63, keeps the centre of the closed run for every bit
     - pass
     - 12
   * - fifo_phase_sweep
     - 16 bursts of 16 words with every word clock stepped by 125 ps over the core cycle; every word of every bit received and no FIFO flag
     - pass
     - 4
   * - burst_first_last
     - bursts of 16, 5 and 2 words: first and last word of every bit, exact word count, no FIFO flag
     - pass
     - 1
   * - burst_one_word
     - two bursts of one word: the word of every bit, no FIFO flag
     - pass
     - under 1
   * - dead_dq, dead_strobe
     - DQ3 held low, or the strobe held low, in the line: training ends failed at the coarse deskew, with no time-out and with the delay flag of exactly the dead bits
     - pass
     - 16, 12
   * - trim_out_of_range
     - DQ2's comparator p offset at 1.5 times the trim reach (34.9 mV against 23.3 mV at tt): training ends failed in the trim phase with that comparator's flag alone; the bench saw it 16.6 us after the start, against a time-out of 32.8 us
     - pass
     - 4
   * - deskew_repeat
     - a deskew on request, then every strobe wire made 40 ps longer and a deskew started by INTERVAL = 1; both keep the centre of the bench's own longest run (the codes moved by 23 to 24 at tt)
     - pass
     - 24
   * - deskew_drift
     - training on tests/cases/plant_drift_cold.json (tt at 0.735 V, 0 C), then the plant turned to plant_drift_hot.json (0.665 V, 105 C) with INTERVAL = 1; the deskew must start within one interval and leave every bit's delay code within one code of a full training on the hot plant, and a burst of 16 words after it must arrive without an error; then the same from hot to cold against the first training (the codes moved by 22 to 24 and the deskew started 0.88 us after each change)
     - pass
     - 82

The trained codes against each bit's windows from the model (plant.windows()) are:

.. list-table::
   :header-rows: 1
   :widths: 10 45 45

   * - Corner
     - Delay code, DQ0 to DQ7
     - Model delay window, DQ0 to DQ7
   * - tt
     - 14 15 15 16 16 15 15 15
     - 1..29, 2..29, 2..29, 3..30, 3..30, 2..29, 2..29, 1..28
   * - ss
     - 28 29 29 30 30 29 29 28
     - 19..39, 19..39, 19..40, 20..41, 20..40, 20..40, 19..40, 19..39
   * - ff
     - 25 25 26 26 26 26 25 25
     - 9..41, 10..42, 10..42, 11..42, 11..42, 10..42, 10..41, 9..41

The bits' delay codes differ by at most two, because their strobe wires along the spine differ by at most 6.8 ps at ss, about one and a half codes. The delay sweep spans more than one UI, so a bit whose two passing runs differ by one code can train to the later run, a UI away from the other bits, and word alignment then takes up the UI. Every DQ threshold trained to code 7 or 8 inside model windows that start at code 2 to 4 and reach code 15, so every threshold window is reported open-ended, and the strobe's thresholds trained to 7 inside 1..15.

.. figure:: plots/training_ss.png

   Trims, up thresholds and delay codes against time in the logic bench's case train_ss, on tests/cases/plant_ss.json, drawn from the bench's own record by ``make logic-trace``.
