`timescale 1ps / 1ps

module heath_sequencer import heath_pkg::*; (
  input  logic                          clk_i,
  input  logic                          rst_ni,

  input  logic                          train_i,
  input  logic                          deskew_i,
  input  logic                          burst_i,
  input  logic [15:0]                   interval_i,
  input  logic [4:0]                    burst_words_i,

  input  logic [NumComparators-1:0]     comparator_i,

  output logic                          frame_start_o,
  output logic                          frame_training_o,
  output logic [4:0]                    frame_words_o,
  input  logic                          frame_busy_i,
  input  logic                          frame_done_i,
  input  logic [NumDq-1:0]              lane_pass_i,

  output logic                          trim_we_o,
  output logic [4:0]                    trim_index_o,
  output logic [4:0]                    trim_o,
  output logic [NumLanes-1:0]           up_we_o,
  output logic [NumLanes-1:0]           dn_we_o,
  output logic [NumLanes-1:0][3:0]      threshold_o,
  output logic [NumDq-1:0]              delay_we_o,
  output logic [NumDq-1:0][5:0]         delay_o,

  input  logic [NumLanes-1:0][3:0]      up_reg_i,
  input  logic [NumLanes-1:0][3:0]      dn_reg_i,
  input  logic [NumDq-1:0][5:0]         delay_reg_i,
  output logic [NumLanes-1:0][3:0]      up_pin_o,
  output logic [NumLanes-1:0][3:0]      dn_pin_o,
  output logic [NumDq-1:0][5:0]         delay_pin_o,

  output logic                          busy_o,
  output logic                          done_o,
  output logic                          fail_o,
  output phase_e                        phase_o,
  output logic [3:0]                    phase_fail_o,
  output logic [3:0]                    phase_timeout_o,
  output logic [NumComparators-1:0]     trim_fail_o,
  output logic [NumLanes-1:0]           up_fail_o,
  output logic [NumLanes-1:0]           dn_fail_o,
  output logic [NumLanes-1:0]           up_open_o,
  output logic [NumLanes-1:0]           dn_open_o,
  output logic [NumDq-1:0]              delay_fail_o,
  output logic [NumDq-1:0]              delay_open_o
);

  typedef enum logic [3:0] {
    SeqIdle,
    SeqTrim,
    SeqSweepBurst,
    SeqSweepWait,
    SeqSweepApply,
    SeqDone,
    SeqFail,
    SeqTestBurst,
    SeqTestWait
  } seq_e;

  typedef enum logic [2:0] {
    SweepCoarse,
    SweepUpDq,
    SweepDnDq,
    SweepUpStrobe,
    SweepDnStrobe,
    SweepDeskew
  } sweep_e;

  // phase flag bits
  localparam int unsigned FlagTrim = 0;
  localparam int unsigned FlagCoarse = 1;
  localparam int unsigned FlagThreshold = 2;
  localparam int unsigned FlagDeskew = 3;

  seq_e state_q, state_d, resume_q, resume_d;
  sweep_e sweep_q, sweep_d;
  phase_e phase_q, phase_d;
  logic [5:0] code_q, code_d;
  logic [15:0] timer_q, timer_d;
  logic [9:0] prescale_q, prescale_d;
  logic [15:0] interval_q, interval_d;
  logic [3:0] phase_fail_q, phase_fail_d, phase_timeout_q, phase_timeout_d;
  logic [NumLanes-1:0] up_fail_q, up_fail_d, dn_fail_q, dn_fail_d;
  logic [NumLanes-1:0] up_open_q, up_open_d, dn_open_q, dn_open_d;
  logic [NumDq-1:0] delay_fail_q, delay_fail_d, delay_open_q, delay_open_d;

  logic trim_start, trim_abort, trim_done;
  logic [NumComparators-1:0] trim_fail;
  logic finder_clear, finder_valid, finder_open_loses;
  logic [5:0] finder_last;
  logic [NumLanes-1:0] finder_found, finder_open;
  logic [NumLanes-1:0][5:0] finder_centre;
  logic delay_sweep, timed, sweeping;
  logic [15:0] timeout;

  heath_trim_search u_trim (
    .clk_i        (clk_i),
    .rst_ni       (rst_ni),
    .start_i      (trim_start),
    .abort_i      (trim_abort),
    .comparator_i (comparator_i),
    .trim_we_o    (trim_we_o),
    .trim_index_o (trim_index_o),
    .trim_o       (trim_o),
    .done_o       (trim_done),
    .fail_o       (trim_fail)
  );

  // One finder a DQ lane. The strobe's sweeps come after the DQ sweeps, so DQ0's finder
  // serves them against all eight bits.
  logic strobe_sweep;
  logic [NumDq-1:0] dq_pass, dq_found, dq_open;
  logic [NumDq-1:0][5:0] dq_centre;

  assign strobe_sweep = sweep_q == SweepUpStrobe || sweep_q == SweepDnStrobe;
  assign dq_pass      = {lane_pass_i[NumDq-1:1], strobe_sweep ? &lane_pass_i : lane_pass_i[0]};

  for (genvar lane = 0; lane < NumDq; lane++) begin : g_finder
    heath_run_finder #(.Width(6)) u_finder (
      .clk_i        (clk_i),
      .rst_ni       (rst_ni),
      .clear_i      (finder_clear),
      .valid_i      (finder_valid),
      .pass_i       (dq_pass[lane]),
      .code_i       (code_q),
      .last_i       (finder_last),
      .open_loses_i (finder_open_loses),
      .found_o      (dq_found[lane]),
      .centre_o     (dq_centre[lane]),
      .open_o       (dq_open[lane])
    );
  end

  assign finder_found  = {dq_found[0], dq_found};
  assign finder_open   = {dq_open[0], dq_open};
  assign finder_centre = {dq_centre[0], dq_centre};

  assign delay_sweep       = sweep_q == SweepCoarse || sweep_q == SweepDeskew;
  assign finder_last       = delay_sweep ? DelayLast : {2'd0, ThresholdLast};
  assign finder_open_loses = delay_sweep;
  assign finder_valid      = state_q == SeqSweepWait && frame_done_i;
  assign sweeping          = state_q == SeqSweepBurst || state_q == SeqSweepWait;
  assign timed             = state_q == SeqTrim || sweeping || state_q == SeqSweepApply;
  assign timeout           = phase_q == PhaseTrim ? TrimTimeout : SweepTimeout;

  always_comb begin
    state_d         = state_q;
    resume_d        = resume_q;
    sweep_d         = sweep_q;
    phase_d         = phase_q;
    code_d          = code_q;
    timer_d         = timed ? timer_q + 16'd1 : '0;
    prescale_d      = '0;
    interval_d      = '0;
    phase_fail_d    = phase_fail_q;
    phase_timeout_d = phase_timeout_q;
    up_fail_d       = up_fail_q;
    dn_fail_d       = dn_fail_q;
    up_open_d       = up_open_q;
    dn_open_d       = dn_open_q;
    delay_fail_d    = delay_fail_q;
    delay_open_d    = delay_open_q;
    trim_start      = 1'b0;
    trim_abort      = 1'b0;
    finder_clear    = 1'b0;
    frame_start_o   = 1'b0;
    frame_training_o = 1'b1;
    // a threshold burst holds one whole PRBS7 period, a deskew burst two
    frame_words_o   = delay_sweep ? 5'(TrainingWords) : 5'(ThresholdWords);
    up_we_o         = '0;
    dn_we_o         = '0;
    delay_we_o      = '0;

    unique case (state_q)
      SeqIdle, SeqDone, SeqFail: begin
        if (state_q == SeqDone) begin
          prescale_d = prescale_q + 10'd1;
          interval_d = interval_q + {15'd0, &prescale_q};
        end
        if (train_i) begin
          state_d         = SeqTrim;
          phase_d         = PhaseTrim;
          trim_start      = 1'b1;
          phase_fail_d    = '0;
          phase_timeout_d = '0;
          up_fail_d       = '0;
          dn_fail_d       = '0;
          up_open_d       = '0;
          dn_open_d       = '0;
          delay_fail_d    = '0;
          delay_open_d    = '0;
        end else if ((deskew_i && state_q != SeqFail) || (state_q == SeqDone && interval_i != '0 && interval_q == interval_i)) begin
          state_d      = SeqSweepBurst;
          sweep_d      = SweepDeskew;
          phase_d      = PhaseDeskew;
          code_d       = '0;
          finder_clear = 1'b1;
        end else if (burst_i) begin
          state_d  = SeqTestBurst;
          resume_d = state_q;
        end
      end

      SeqTrim: begin
        if (trim_done) begin
          if (trim_fail != '0) begin
            state_d                = SeqFail;
            phase_fail_d[FlagTrim] = 1'b1;
          end else begin
            state_d      = SeqSweepBurst;
            sweep_d      = SweepCoarse;
            phase_d      = PhaseCoarse;
            code_d       = '0;
            finder_clear = 1'b1;
          end
        end
      end

      SeqSweepBurst: begin
        if (!frame_busy_i) begin
          frame_start_o = 1'b1;
          state_d       = SeqSweepWait;
        end
      end

      SeqSweepWait: begin
        if (frame_done_i) begin
          if (code_q == finder_last) begin
            state_d = SeqSweepApply;
          end else begin
            code_d  = code_q + 6'd1;
            state_d = SeqSweepBurst;
          end
        end
      end

      SeqSweepApply: begin
        state_d      = SeqSweepBurst;
        code_d       = '0;
        finder_clear = 1'b1;

        unique case (sweep_q)
          SweepCoarse, SweepDeskew: begin
            delay_we_o   = finder_found[NumDq-1:0];
            delay_fail_d = ~finder_found[NumDq-1:0];
            delay_open_d = finder_open[NumDq-1:0];
            if (finder_found[NumDq-1:0] != '1) begin
              state_d = SeqFail;
              phase_fail_d[sweep_q == SweepCoarse ? FlagCoarse : FlagDeskew] = 1'b1;
            end else if (sweep_q == SweepCoarse) begin
              sweep_d = SweepUpDq;
              phase_d = PhaseThreshold;
            end else begin
              state_d = SeqDone;
              phase_d = PhaseDone;
            end
          end

          SweepUpDq, SweepDnDq: begin
            if (sweep_q == SweepUpDq) begin
              up_we_o[NumDq-1:0]   = finder_found[NumDq-1:0];
              up_fail_d[NumDq-1:0] = ~finder_found[NumDq-1:0];
              up_open_d[NumDq-1:0] = finder_open[NumDq-1:0];
            end else begin
              dn_we_o[NumDq-1:0]   = finder_found[NumDq-1:0];
              dn_fail_d[NumDq-1:0] = ~finder_found[NumDq-1:0];
              dn_open_d[NumDq-1:0] = finder_open[NumDq-1:0];
            end
            if (sweep_q == SweepUpDq) begin
              sweep_d = SweepDnDq;
            end else begin
              sweep_d = SweepUpStrobe;
            end
            if (finder_found[NumDq-1:0] != '1) begin
              state_d                     = SeqFail;
              phase_fail_d[FlagThreshold] = 1'b1;
            end
          end

          default: begin
            if (sweep_q == SweepUpStrobe) begin
              up_we_o[StrobeLane]   = finder_found[StrobeLane];
              up_fail_d[StrobeLane] = ~finder_found[StrobeLane];
              up_open_d[StrobeLane] = finder_open[StrobeLane];
              sweep_d               = SweepDnStrobe;
            end else begin
              dn_we_o[StrobeLane]   = finder_found[StrobeLane];
              dn_fail_d[StrobeLane] = ~finder_found[StrobeLane];
              dn_open_d[StrobeLane] = finder_open[StrobeLane];
              sweep_d               = SweepDeskew;
              phase_d               = PhaseDeskew;
            end
            if (!finder_found[StrobeLane]) begin
              state_d                     = SeqFail;
              phase_fail_d[FlagThreshold] = 1'b1;
            end
          end
        endcase
      end

      SeqTestBurst: begin
        frame_training_o = 1'b0;
        frame_words_o    = burst_words_i;
        if (!frame_busy_i) begin
          frame_start_o = 1'b1;
          state_d       = SeqTestWait;
        end
      end

      SeqTestWait: begin
        frame_training_o = 1'b0;
        frame_words_o    = burst_words_i;
        if (frame_done_i) begin
          state_d = resume_q;
        end
      end

      default: state_d = SeqIdle;
    endcase

    // phase time-outs
    if (phase_d != phase_q) begin
      timer_d = '0;
    end else if (timed && timer_q == timeout) begin
      state_d    = SeqFail;
      trim_abort = 1'b1;
      unique case (phase_q)
        PhaseTrim:      phase_timeout_d[FlagTrim] = 1'b1;
        PhaseCoarse:    phase_timeout_d[FlagCoarse] = 1'b1;
        PhaseThreshold: phase_timeout_d[FlagThreshold] = 1'b1;
        default:        phase_timeout_d[FlagDeskew] = 1'b1;
      endcase
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q         <= SeqIdle;
      resume_q        <= SeqIdle;
      sweep_q         <= SweepCoarse;
      phase_q         <= PhaseIdle;
      code_q          <= '0;
      timer_q         <= '0;
      prescale_q      <= '0;
      interval_q      <= '0;
      phase_fail_q    <= '0;
      phase_timeout_q <= '0;
      up_fail_q       <= '0;
      dn_fail_q       <= '0;
      up_open_q       <= '0;
      dn_open_q       <= '0;
      delay_fail_q    <= '0;
      delay_open_q    <= '0;
    end else begin
      state_q         <= state_d;
      resume_q        <= resume_d;
      sweep_q         <= sweep_d;
      phase_q         <= phase_d;
      code_q          <= code_d;
      timer_q         <= timer_d;
      prescale_q      <= prescale_d;
      interval_q      <= interval_d;
      phase_fail_q    <= phase_fail_d;
      phase_timeout_q <= phase_timeout_d;
      up_fail_q       <= up_fail_d;
      dn_fail_q       <= dn_fail_d;
      up_open_q       <= up_open_d;
      dn_open_q       <= dn_open_d;
      delay_fail_q    <= delay_fail_d;
      delay_open_q    <= delay_open_d;
    end
  end

  // results written at the end of each sweep
  for (genvar lane = 0; lane < NumLanes; lane++) begin : g_threshold
    assign threshold_o[lane] = finder_centre[lane][3:0];
  end
  for (genvar lane = 0; lane < NumDq; lane++) begin : g_delay
    assign delay_o[lane] = finder_centre[lane];
  end

  // codes on the pins: registers, or the code that the phase in progress holds
  always_comb begin
    up_pin_o    = up_reg_i;
    dn_pin_o    = dn_reg_i;
    delay_pin_o = delay_reg_i;

    if (state_q == SeqTrim) begin
      up_pin_o = '0;
      dn_pin_o = '0;
    end else if (sweeping) begin
      unique case (sweep_q)
        SweepCoarse: begin
          up_pin_o = {NumLanes{ThresholdMiddle}};
          dn_pin_o = {NumLanes{ThresholdMiddle}};
        end
        SweepUpDq, SweepDnDq: begin
          up_pin_o = {NumLanes{ThresholdMiddle}};
          dn_pin_o = {NumLanes{ThresholdMiddle}};
          for (int lane = 0; lane < NumDq; lane++) begin
            if (sweep_q == SweepUpDq) begin
              up_pin_o[lane] = code_q[3:0];
            end else begin
              dn_pin_o[lane] = code_q[3:0];
            end
          end
        end
        SweepUpStrobe: begin
          up_pin_o[StrobeLane] = code_q[3:0];
          dn_pin_o[StrobeLane] = ThresholdMiddle;
        end
        SweepDnStrobe: begin
          up_pin_o[StrobeLane] = ThresholdMiddle;
          dn_pin_o[StrobeLane] = code_q[3:0];
        end
        default: ;
      endcase
      if (delay_sweep) begin
        delay_pin_o = {NumDq{code_q}};
      end
    end
  end

  assign busy_o          = state_q != SeqIdle && state_q != SeqDone && state_q != SeqFail;
  assign done_o          = state_q == SeqDone;
  assign fail_o          = state_q == SeqFail;
  assign phase_o         = phase_q;
  assign phase_fail_o    = phase_fail_q;
  assign phase_timeout_o = phase_timeout_q;
  assign trim_fail_o     = trim_fail;
  assign up_fail_o       = up_fail_q;
  assign dn_fail_o       = dn_fail_q;
  assign up_open_o       = up_open_q;
  assign dn_open_o       = dn_open_q;
  assign delay_fail_o    = delay_fail_q;
  assign delay_open_o    = delay_open_q;

endmodule
