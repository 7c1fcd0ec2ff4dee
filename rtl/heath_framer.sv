`timescale 1ps / 1ps

module heath_framer import heath_pkg::*; (
  input  logic                      clk_i,
  input  logic                      rst_ni,
  input  logic                      start_i,
  input  logic                      training_i,
  input  logic [4:0]                words_i,
  input  logic [5:0]                release_i,
  input  logic [NumDq-1:0]          lane_seen_i,
  input  logic [NumDq-1:0]          lane_done_i,

  output tx_slot_e                  slot_o,
  output logic [15:0]               strobe_word_o,
  output logic                      oe_o,
  output logic                      rx_clear_o,
  output logic                      fifo_clear_o,
  output logic                      lane_start_o,
  output logic                      busy_o,
  output logic                      done_o,
  output logic                      timeout_o,
  output logic [7:0]                round_trip_o,
  output logic [4:0]                words_o
);

  localparam logic [2:0] GapCycles = 3'd4;

  typedef enum logic [1:0] {
    FrameIdle,
    FrameSend,
    FrameGap
  } frame_e;

  frame_e state_q, state_d;
  logic [7:0] cycle_q, cycle_d;
  logic [2:0] gap_q, gap_d;
  tx_slot_e slot_q, slot_d;
  logic toggle_q, toggle_d;
  logic oe_q, oe_d, rx_clear_q, rx_clear_d, fifo_clear_q, fifo_clear_d;
  logic start_q, done_q, done_d, timeout_q, timeout_d;
  logic seen_q, seen_d;
  logic [7:0] round_trip_q, round_trip_d;
  logic [1:0] preamble_q, preamble_d;
  logic [4:0] words_q, words_d;

  // burst layout in core words: preamble, toggling byte and data byte, data, last data byte
  // and postamble byte, postamble word
  logic [7:0] first_data, last_data, frame_end;
  logic [7:0] first_data_d, last_data_d, strobe_end_d, slot_cycle;
  logic received;

  assign first_data  = {6'd0, preamble_q};
  assign last_data   = first_data + {3'd0, words_q};
  assign frame_end   = last_data + 8'd2;

  assign first_data_d  = {6'd0, preamble_d};
  assign last_data_d   = first_data_d + {3'd0, words_d};
  assign strobe_end_d  = last_data_d + 8'd1;

  // The burst ends when every lane has read its last pair, whatever the line's length, so the
  // round trip that sets the release is never needed to end it. The lanes still show the
  // previous burst in its first cycles, so the postamble must have left first.
  assign received = cycle_q >= frame_end && (&lane_done_i || cycle_q == BurstTimeout);

  always_comb begin
    state_d      = state_q;
    cycle_d      = cycle_q;
    gap_d        = gap_q;
    rx_clear_d   = 1'b1;
    fifo_clear_d = fifo_clear_q;
    done_d       = 1'b0;
    timeout_d    = timeout_q;
    seen_d       = seen_q;
    round_trip_d = round_trip_q;
    preamble_d   = preamble_q;
    words_d      = words_q;

    unique case (state_q)
      FrameIdle: begin
        if (start_i) begin
          state_d      = FrameSend;
          cycle_d      = '0;
          fifo_clear_d = 1'b0;
          timeout_d    = 1'b0;
          seen_d       = 1'b0;
          round_trip_d = '0;
          preamble_d   = training_i ? 2'd2 : 2'd1;
          words_d      = words_i == 5'd0 ? 5'd1 : words_i;
        end
      end

      FrameSend: begin
        cycle_d = cycle_q + 8'd1;

        rx_clear_d = cycle_q < {2'd0, release_i} || received;

        // lanes still show the previous burst for the first cycles
        if (!seen_q && cycle_q > 8'd1 && lane_seen_i != '0) begin
          seen_d       = 1'b1;
          round_trip_d = cycle_q;
        end

        if (received) begin
          state_d      = FrameGap;
          gap_d        = GapCycles;
          fifo_clear_d = 1'b1;
          timeout_d    = !(&lane_done_i);
        end
      end

      // the word clocks' pointers stay cleared for a few cycles before the next burst
      FrameGap: begin
        gap_d = gap_q - 3'd1;
        if (gap_q == 3'd0) begin
          state_d = FrameIdle;
          done_d  = 1'b1;
        end
      end

      default: state_d = FrameIdle;
    endcase
  end

  // The gearbox takes the words in the middle of the core cycle, so they and oe leave flip-flops.
  // They are computed from the next state, which keeps them in the cycle that they belong to. The
  // bit blocks build their data words from the registered slot, so it runs one cycle ahead.
  assign slot_cycle = cycle_d + 8'd1;

  always_comb begin
    slot_d   = SlotNone;
    toggle_d = 1'b0;
    oe_d     = 1'b0;
    if (state_d == FrameSend) begin
      if (slot_cycle == first_data_d) begin
        slot_d = SlotFirst;
      end else if (slot_cycle == last_data_d) begin
        slot_d = SlotLast;
      end else if (slot_cycle > first_data_d && slot_cycle < last_data_d) begin
        slot_d = SlotMiddle;
      end
      toggle_d = cycle_d >= first_data_d && cycle_d <= strobe_end_d;

      // the line is driven from the first preamble word until the latches are cleared again
      oe_d = 1'b1;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      slot_q       <= SlotNone;
      toggle_q     <= 1'b0;
      oe_q         <= 1'b0;
      state_q      <= FrameIdle;
      cycle_q      <= '0;
      gap_q        <= '0;
      rx_clear_q   <= 1'b1;
      fifo_clear_q <= 1'b1;
      start_q      <= 1'b0;
      done_q       <= 1'b0;
      timeout_q    <= 1'b0;
      seen_q       <= 1'b0;
      round_trip_q <= '0;
      preamble_q   <= 2'd2;
      words_q      <= 5'd1;
    end else begin
      slot_q       <= slot_d;
      toggle_q     <= toggle_d;
      oe_q         <= oe_d;
      state_q      <= state_d;
      cycle_q      <= cycle_d;
      gap_q        <= gap_d;
      rx_clear_q   <= rx_clear_d;
      fifo_clear_q <= fifo_clear_d;
      start_q      <= start_i && state_q == FrameIdle;
      done_q       <= done_d;
      timeout_q    <= timeout_d;
      seen_q       <= seen_d;
      round_trip_q <= round_trip_d;
      preamble_q   <= preamble_d;
      words_q      <= words_d;
    end
  end

  assign slot_o        = slot_q;
  assign strobe_word_o = toggle_q ? StrobeToggle : '0;
  assign oe_o         = oe_q;
  assign rx_clear_o   = rx_clear_q;
  assign fifo_clear_o = fifo_clear_q;
  assign lane_start_o = start_q;
  assign busy_o       = state_q != FrameIdle;
  assign done_o       = done_q;
  assign timeout_o    = timeout_q;
  assign round_trip_o = round_trip_q;
  assign words_o      = words_q;

endmodule
