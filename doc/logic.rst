Logic
=====

The byte logic (rtl/, top module ``heath_byte``) trains and runs one byte of eight DQ and the strobe. The core runs on 16-bit words at 500 MHz. A 2:1 gearbox turns each core word into two 8-bit words at 1 GHz for the serializer tree, and on the receive side each bit delivers 8-bit words on its own 1 GHz word clock, taken from that bit's own delayed strobe. Each bit's words cross into the core through a FIFO of eight 8-bit entries, so the 2:1 stage on the receive side is the FIFO's read of two entries a core cycle. Everything that belongs to one DQ sits in that DQ's bit block: its PRBS7 transmit word, its FIFO, word aligner and PRBS7 checker, and the run finder of its sweeps. The layout places one bit block eight times. The rest of the core holds the burst framer, the transmit gearbox, the training sequencer and the registers behind an APB interface.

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
     - commands, training phases, time-outs, sweeps, codes on the pins while a phase holds them, periodic deskew
   * - heath_trim_search
     - binary search of the 18 comparator trims over synchronised reads
   * - heath_framer
     - burst layout, data slot of each core word, strobe toggle, line enable, latch clear and FIFO clear, burst time-out
   * - heath_tx_gearbox
     - core words to 1 GHz words
   * - heath_rx_bit
     - one DQ's bit block, with the seed as a port so that the layout places one design eight times
   * - heath_tx_lane
     - one DQ's PRBS7 transmit word, from the framer's data slot
   * - heath_rx_fifo
     - one bit's FIFO: eight 8-bit entries, Gray pointers, read start, overflow and underflow flags
   * - heath_rx_lane
     - one bit's word alignment and PRBS7 check
   * - heath_run_finder
     - longest passing run of a code sweep and its centre, one in each bit block
   * - heath_sync
     - two-flop synchroniser

Clocks and reset
----------------

``clk_i`` is the 500 MHz core clock and ``clk_tx_i`` the 1 GHz transmit clock. Both come from one source, and the core clock is taken from a divider on the 1 GHz clock, so its edges lag the 1 GHz edges slightly. Each bit block drives its DQ's core word, and the framer the strobe's word and the line enable, from flip-flops. The gearbox marks each core word by a toggle and takes the words on the 1 GHz edge in the middle of the core cycle. ``rx_clk_i[i]`` is bit i's word clock. It runs only while a burst arrives and has any phase against the core clock. ``rst_ni`` is an asynchronous active-low reset of every flip-flop except the FIFO storage. It enters the core and the 1 GHz side of the gearbox each through its own two-flop synchroniser, so every flip-flop is reset at once and leaves reset on the second rising edge of its own clock after rst_ni rises. The first register access may therefore begin two core cycles after rst_ni rises. The FIFO write pointers are also held reset between bursts by the core's FIFO clear, while the word clocks are stopped.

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
   * - P + N + 2 until every lane has read its last pair
     - low
     - low, line still driven

The strobe starts each toggle high, so every UI boundary of the burst carries a strobe edge. The receive latches are released R + 1 core cycles after word 0 enters the gearbox, where R is the release delay register. They are cleared again in the cycle after every lane has read the burst's last pair, or after 255 cycles if a lane never does, and the line enable falls in the same cycle. The clear therefore follows the postamble's arrival and comes before the end of the line enable reaches the receivers on a line of any length, and no setting of R can cut a burst short.

The low preamble leaves a cleared latch as it is, so the release may land anywhere after the last burst's line release has passed the receivers and before the first strobe slot arrives. R resets to 0, which releases the latches before the preamble of the first burst reaches a receiver on every line, so the first test burst after reset reads the line's round trip. ROUND_TRIP reports the cycles from word 0 to the first word seen in a FIFO, and R is then set from it (datasheet, Operation) so that the release comes about one preamble before the first strobe slot and after the last burst has left the line. Every DQ carries its own PRBS7 (x^7 + x^6 + 1) from a seed whose first bit is a one, so the first one after the low preamble and toggling word marks data bit 0. A training burst holds N = 16 data words (256 bits) in the delay sweeps and 8 words (128 bits, a whole PRBS7 period) in the threshold sweeps. A test burst holds the number of words in BURST.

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

Training is started by CTRL.TRAIN and runs five phases. The cycles taken are those of the logic bench, case train_ss, on tests/cases/plant_ss.json, in the run named under Testbench, where a burst and its gap take about 58 cycles because the bench's line delays every slot by 45 ns. Each of the first four phases has its own failure flag and time-out, and a failure ends training in the fail state with the phase and the failing lanes in the registers.

.. list-table::
   :header-rows: 1
   :widths: 16 52 16 16

   * - Phase
     - Operation
     - Time-out at reset (core cycles)
     - Taken at ss (core cycles)
   * - Trim
     - line idle, every threshold at code 0; each of the 18 comparators in turn (DQ0 p, DQ0 n, ... DQS n) is read 64 times at trim -15 and at +15, then a binary search over -14..15 finds the first code that reads on the +15 side of 50%; equal readings at both rails fail that comparator
     - 16,384
     - 8,699
   * - Coarse deskew
     - every threshold at code 8; every DQ's delay swept 0 to 63 together, one training burst a code
     - 32,768
     - 3,756
   * - Threshold
     - thresholds swept 0 to 15 under training bursts: all eight DQ up comparators together with their down comparators at 8, then the down comparators with the up ones at 8, then the strobe's up and down comparators with the DQ at their trained codes
     - 32,768
     - 3,204
   * - Deskew
     - the coarse sweep repeated at the trained thresholds
     - 32,768
     - 3,756
   * - Done
     - codes and status held; the deskew is repeated on request and by INTERVAL
     - none
     -

Every sweep keeps the longest run of passing codes and its centre, (first + last) / 2 rounded down. A run that touches either end of the sweep is open-ended. In the delay sweeps a closed run beats an open-ended one whatever their lengths, so of two passing runs the one cut at code 0 or 63 loses. In the threshold sweeps the longest run is kept and an open-ended window is reported in the lane's flags. A sweep with no passing code fails its lane. In the strobe's threshold sweeps a code passes only if all eight DQ pass, and every bit block's finder sweeps that common result, of which DQ0's is used.

The registers take only finished results: a comparator's trim when its search ends, the eight delay codes at the end of a delay sweep, and the codes of each threshold sweep at its end. While a phase runs, the sequencer drives the codes under test on the pins in place of the registers. A lane that finds no run keeps its old code and sets its flag.

Periodic deskew
---------------

After Done, CTRL.DESKEW repeats the deskew phase, and so does INTERVAL when it is not zero. A deskew can also be requested from Idle on codes written through the registers. Without the periodic deskew the strobe path's drift after training takes the timing margin under the specification's 0.15 UI, so INTERVAL must be set to a non-zero value after training (datasheet, Drift after training).

INTERVAL gives the period in units of 1,024 core cycles. A down-counter is loaded from INTERVAL on every entry into Done and on every write of INTERVAL, and it counts while the sequencer's phase is Done, through any test bursts. The deskew falls due when the count reaches zero and starts at once from Done. A deskew that falls due during a test burst starts when the burst ends. Its first code is on the pins N x 1,024 + 2 cycles after the edge that takes an INTERVAL write of N, or N x 1,024 + 1 cycles after the entry into Done, so successive deskews are N x 1,024 cycles apart plus the deskew's own length. A write of INTERVAL restarts the count from the new value, and a write of 0 stops the count and drops a deskew that is due but not yet started.

Commands
--------

CTRL can be written at any time. Each command bit written as 1 is held, and shown in STATUS, until the sequencer takes it. The sequencer takes commands only in Idle, Done or Fail and only while the framer is idle, because a time-out can leave a burst on the line. Of the commands held, a training is taken first, then a deskew (requested, or due by INTERVAL), then a test burst. A training also takes a held deskew, since it ends with a deskew phase. A test burst returns to the state that it was taken from. The trainings counter of STATUS counts the trainings that reached Done, so a training that failed or was never taken can be told from a completed one.

A deskew is never run from Fail, where the codes are those of a failed phase. A CTRL write that asks for a deskew without a training while the sequencer is in Fail answers with pslverr and holds nothing, and a deskew that is still held when the sequencer is in Fail (written during a test burst sent from Fail, or during a training or deskew that then fails) is dropped there.

Time-outs
---------

Each phase from Trim to Deskew has its own time-out of 2^n core cycles, with n from the phase's field of TIMEOUT. The reset values of 16,384 cycles for the trim and 32,768 for each sweep phase are about twice the longest phase at ss, and a test can shorten them. The phase timer starts from zero when the phase begins, and the sequencer is in Fail 2^n + 1 cycles later, with the phase in STATUS and its time-out flag set. A trim in progress is abandoned, and a burst in progress is finished by the framer before the next command is taken.

Because the registers take only finished results, a time-out leaves no code half-written. Every result finished before the time-out stays in its register, every other code keeps its value from before the phase, and the pins show the registers again. After a time-out partway through training the codes therefore mix the new results with older ones, and the training must be repeated.

Registers
---------

Registers are 32 bits wide at byte addresses. Code, driver, burst and TIMEOUT registers can be written only while the sequencer is not busy, and such a write while busy, a write to a read-only register, a refused CTRL write (see Commands) or an access outside the map answers with pslverr and changes nothing. CTRL and INTERVAL can be written at any time.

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
     - [0] start training, [1] start a deskew, [2] send a test burst, each held until taken; reads 0
   * - 0x04
     - STATUS
     - R
     - [0] busy, [1] done, [2] fail, [6:4] phase (0 idle, 1 trim, 2 coarse, 3 threshold, 4 deskew, 5 done), [11:8] phase failed and [15:12] phase timed out (bit order trim, coarse, threshold, deskew), [18:16] commands held (training, deskew, test burst), [31:24] trainings completed since reset, modulo 256
   * - 0x08
     - DRIVER
     - RW
     - [4:0] pull-up code, [12:8] pull-down code, [18:16] slew code; reset 16, 16, 2
   * - 0x0C
     - BURST
     - RW
     - [4:0] data words of a test burst (1 to 16, reset 16), [13:8] release delay R in core cycles (reset 0)
   * - 0x10
     - INTERVAL
     - RW
     - [15:0] deskew interval in units of 1,024 core cycles, 0 off
   * - 0x14
     - ROUND_TRIP
     - R
     - [7:0] core cycles from word 0 to the first word seen, [8] the last burst timed out
   * - 0x18
     - TIMEOUT
     - RW
     - phase time-outs of 2^n core cycles: [3:0] trim, [7:4] coarse, [11:8] threshold, [15:12] deskew; reset 14, 15, 15, 15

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

``make logic-cells`` synthesises the byte with Yosys (read_slang) and maps it on the ASAP7 RVT typical libraries with the flow's excluded cells left out (flow/synth.tcl). It gives 15,093 cells and 2,208 um2 on the code of commit 7998c0e, of which 2,465 are flip-flops: 512 hold the FIFO entries and 1,953 carry an asynchronous reset. The FIFO entries are 8-bit words on the 1 GHz side, which halves their flip-flops against 16-bit entries on the core side.

The same script with the hierarchy kept (read_slang --keep-hierarchy, synth without -flatten), as the flow sees the byte, gives the split below, 16,208 cells in all on the same code. The bit block is laid out once, so the top level that the flow places and routes around the eight copies holds 4,475 cells.

.. list-table::
   :header-rows: 1
   :widths: 40 20

   * - Block
     - Cells
   * - bit blocks, eight: each about 1,466, of which receive lane 615, FIFO 485 to 488 and its synchronisers 40, run finder 196, transmit lane 125
     - 11,733
   * - registers
     - 1,992
   * - sequencer
     - 1,174
   * - trim search
     - 380
   * - gearbox
     - 441
   * - framer
     - 281
   * - comparator synchronisers
     - 72
   * - reset synchronisers
     - 8
   * - top level glue
     - 127

Testbench
---------

The bench (tests/logic/byte_bench.py, run by benches/logic.py) closes both loops around the plant of heath.plant in Icarus under cocotb. It serializes the transmit words, delays every slot by a line of 45 ns from its 1 GHz transmit word to the receive latches, hands the slots after the latch release to the plant with the codes on the pins, and turns each bit's samples into words on that bit's own word clock through a deserializer with its own power-on word phase. The bench sets R to 22 cycles to match that line. The plant takes whole bursts, while on a short line the first slots reach the receivers before the burst has left the transmitter, so the line carries the burst that the framer announces at its first word (its preamble, its length and each DQ's PRBS7 from the bit block's seed), and every burst fails whose words sent differ from it. A latch released after the first strobe slot, or before the last burst's line release has reached the receivers, is a failure, and a late release loses the slots before it. Training checks each trained code against that bit's own model windows (plant.windows()) and each trim against its comparator's 50% point within one code. Test bursts compare every received word with the data sent. Every burst is checked for its layout and for the release and clear of the latches at the receivers.

The logic takes a word only on the rising edge of its word clock. Each bit's word clock therefore falls, and its next word is set, at the next rise of another bit's word clock, or half a word clock after its own rise when no other rise comes first (heath.logic.word_clock_changes). This halves the changes that the bench drives and leaves every rising edge where the bit's samples put it. Both clocks of the logic are toggled by the simulator itself, and the bench reads STATUS at each rise of done_o or fail_o while training or deskewing. The start of a deskew is taken from the delay pins, which all go to code 0 in the cycle that it starts, and the start of each phase from the sequencer's phase register, which STATUS reports.

The interval, command and time-out cases run on the tt plant from the bench's centre codes rather than from a training, and cut every time-out that they need to 1,024 cycles, so that they add little CPU time. They check cycle counts exactly: the first code of a deskew N x 1,024 + 2 cycles after the INTERVAL write, or N x 1,024 + 1 after the entry into Done, and Fail 2^n + 1 cycles after a phase with a time-out of 2^n cycles began. The time-out cases write codes far from every trained code before the command (trims +9 and -9, thresholds 12 and 4, delays 5), so that a result finished before the time-out, a code kept from before and a code half-written can be told apart.

The cases and their results below come from one run of ``signoff sim signoff/heath.toml logic`` on the code of commit 7998c0e on tests/cases/plant_tt.json, plant_ss.json and plant_ff.json, and on plant_drift_cold.json and plant_drift_hot.json for deskew_drift. It reported 0 failures in 25 cases and 0 unknown outputs, and took 144.7 CPU seconds. Every case also fails on a burst whose layout or latch timing is wrong. The trained codes and the cycles of each phase in train_tt, train_ss and train_ff are the same as those of the logic before the burst's end followed the lanes' last reads (`python3 benches/logic.py` on both). With tests/faults/logic_run_end.patch applied to a copy of the tree, the same bench reports 10 failures in 25 cases (fault phase of .ci/run on a clean clone of 3698aa0) (train_tt, train_ss, train_ff, deskew_two_runs, the four sequence cases, deskew_repeat and timeout_threshold).

.. list-table::
   :header-rows: 1
   :widths: 18 62 8 12

   * - Case
     - Check
     - Result
     - CPU s
   * - reset_outputs
     - every bit of the 18 top-level outputs is 0 or 1 during reset and for 20 cycles after it (9,849 bit samples)
     - pass
     - under 1
   * - train_tt, train_ss, train_ff
     - training ends in Done with no flag and STATUS counts one completed training; each trim within one code of its comparator's 50% point, each DQ threshold inside that bit's model window, each strobe threshold inside every bit's strobe window, each delay equal to the centre of the bench's own longest run and inside a passing run of that bit's model
     - pass
     - 10, 10, 10
   * - deskew_two_runs
     - a deskew on the ff plant with every strobe wire 60 ps longer, where every bit passes a run cut at code 0, a closed run and a run cut at code 63, keeps the centre of the closed run for every bit
     - pass
     - 4
   * - fifo_phase_sweep
     - 16 bursts of 16 words with every word clock stepped by 125 ps over the core cycle; every word of every bit received and no FIFO flag
     - pass
     - 1
   * - burst_first_last
     - bursts of 16, 5 and 2 words: first and last word of every bit, exact word count, no FIFO flag
     - pass
     - under 1
   * - burst_one_word
     - two bursts of one word: the word of every bit, no FIFO flag
     - pass
     - under 1
   * - sequence_package1, sequence_package4, sequence_4ns, sequence_long_line
     - the datasheet's programming sequence from reset on lines of 1,025 ps, 1,325 ps, 4 ns and 45 ns from the 1 GHz transmit word to the latches: DRIVER, one test burst, R = ROUND_TRIP - P - 5 (0 where negative), training, and a test burst of 16 words; the first burst's round trip read without a time-out, every check of train_tt, and every word of every bit received with no FIFO flag (ROUND_TRIP 6, 6, 7 and 28, R 0, 0, 1 and 22)
     - pass
     - 9, 9, 9, 11
   * - dead_dq, dead_strobe
     - DQ3 held low, or the strobe held low, in the line: training ends failed at the coarse deskew, with no time-out, with the delay flag of exactly the dead bits and no completed training counted
     - pass
     - 5, 4
   * - trim_out_of_range
     - DQ2's comparator p offset at 1.5 times the trim reach (31.8 mV against 21.2 mV at tt): training ends failed in the trim phase with that comparator's flag alone; the bench saw it 16.7 us after the start, against a time-out of 32.8 us
     - pass
     - 2
   * - deskew_repeat
     - a deskew on request, then every strobe wire made 40 ps longer and a deskew started by INTERVAL = 1 exactly 1,026 cycles after the write; both keep the centre of the bench's own longest run (the codes moved by 10 to 11 at tt); with INTERVAL left at 1 the next deskew starts 1,025 cycles after the entry into Done
     - pass
     - 6
   * - deskew_drift
     - training on plant_drift_cold.json (tt at 0.735 V, 0 C), then the plant turned to plant_drift_hot.json (0.665 V, 105 C) with INTERVAL = 1; the deskew must start within two intervals and leave every bit's delay code within one code of a full training on the hot plant, and a burst of 16 words after it must arrive without an error; then the same from hot to cold against the first training; STATUS counts one and then two completed trainings (the codes moved by 12 to 13, and each deskew started 2.05 us after the change)
     - pass
     - 29
   * - interval_late_write
     - INTERVAL = 1 written 3,000 cycles after Done: the deskew starts 1,026 cycles after the write
     - pass
     - 4
   * - interval_change
     - INTERVAL = 1, then 0 after 500 cycles: no deskew in the following 2,048 cycles; then INTERVAL = 3, cut to 1 after 1,000 cycles: the deskew starts 1,026 cycles after the second write
     - pass
     - 4
   * - interval_bursts
     - INTERVAL = 2 with test bursts 300, 1,200 and 2,028 cycles after the write: the count runs through them, the deskew falls due during the third burst and starts 1 cycle after the sequencer is back in Done (39 cycles after it fell due)
     - pass
     - 4
   * - ctrl_while_busy
     - with the trim and deskew time-outs at 1,024 cycles, from Idle: CTRL.DESKEW during a test burst is held and shown, and the deskew starts after the burst; CTRL.TRAIN and CTRL.BURST during that deskew are held and shown; the deskew times out, the training starts within one burst and times out in the trim, then the test burst is sent; STATUS ends in Fail, phase trim, trim time-out, nothing held and no completed training; in Fail a deskew alone answers pslverr and is not held, and a deskew written during a test burst from Fail is dropped when the burst ends
     - pass
     - 1
   * - timeout_trim
     - trim time-out at 1,024 cycles: Fail 1,025 cycles after the phase began, phase trim, the trim time-out flag alone; the 2 comparators searched in that time hold their trims, the other 16 and every other code hold the codes from before, and the pins show the registers
     - pass
     - under 1
   * - timeout_coarse
     - coarse time-out at 1,024 cycles: Fail 1,025 cycles after the phase began, phase coarse, that flag alone; all 18 trims trained, thresholds and delays as before, pins as the registers
     - pass
     - 2
   * - timeout_threshold
     - threshold time-out at 1,024 cycles: Fail 1,025 cycles after the phase began, phase threshold, that flag alone; trims trained, delays equal to the centres of the bench's own runs in the coarse sweep, the DQ up thresholds of the one finished sweep inside the model windows and the other three sweeps' thresholds as before, pins as the registers
     - pass
     - 5
   * - timeout_deskew
     - deskew time-out at 1,024 cycles from the centre codes: Fail 1,025 cycles after the phase began, phase deskew, that flag alone, every code as before, pins as the registers
     - pass
     - 1
The trained codes against each bit's windows from the model (plant.windows()) are:

.. list-table::
   :header-rows: 1
   :widths: 10 45 45

   * - Corner
     - Delay code, DQ0 to DQ7
     - Model delay window, DQ0 to DQ7
   * - tt
     - 31 31 32 32 32 31 31 31
     - 19..44, 19..44, 20..44, 21..45, 21..45, 20..44, 20..44, 19..44
   * - ss
     - 10 11 11 12 12 11 10 10
     - 1..20, 2..21, 2..21, 3..22, 3..22, 2..21, 2..21, 1..20
   * - ff
     - 47 48 48 48 48 48 48 48
     - 33..63, 34..63, 34..63, 35..63, 0..28, 34..63, 34..63, 33..63

The bits' delay codes differ by at most two. The delay sweep spans more than one UI, so a bit can have two passing runs a UI apart. At ff the model reports DQ4's run 0..28, while its trained code 48 lies in the later run, which the model also passes, and word alignment takes up the UI. Every DQ threshold trained to code 7 or 8 inside model windows that start at code 2 to 4 and reach code 15, so every threshold window is reported open-ended, and the strobe's thresholds trained to 7 inside 1..15.

.. figure:: plots/training_ss.png

   Trims, up thresholds and delay codes against time in the logic bench's case train_ss, on tests/cases/plant_ss.json, drawn from the bench's own record by ``make logic-trace``.
