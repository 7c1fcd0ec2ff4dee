`timescale 1ps / 1ps

module heath_rx_lane import heath_pkg::*; (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic [6:0]  seed_i,
  input  logic        start_i,
  input  logic [4:0]  words_i,

  input  logic        valid_i,
  input  logic [15:0] pair_i,

  output logic        word_valid_o,
  output logic [15:0] word_o,
  output logic [8:0]  errors_o,
  output logic [4:0]  compared_o,
  output logic [3:0]  slip_o,
  output logic        pass_o
);

  logic [15:0] previous_q;
  logic found_q, found_d;
  logic [4:0] shift_q, shift_d;
  logic [3:0] slip_q, slip_d;
  logic [6:0] expect_q, expect_d;
  logic [8:0] errors_q, errors_d;
  logic [4:0] mismatch_q, mismatch_d;
  logic pending_q, pending_d;
  logic [4:0] compared_q, compared_d;
  logic any_one_q, any_one_d, any_zero_q, any_zero_d;

  logic [3:0] first_one;
  logic [31:0] window;
  logic [15:0] word, expected;
  logic check;

  // lowest set bit of the pair, the earliest one in time
  always_comb begin
    first_one = 4'd0;
    for (int i = 15; i >= 0; i--) begin
      if (pair_i[i]) begin
        first_one = i[3:0];
      end
    end
  end

  assign window   = {pair_i, previous_q};
  assign expected = prbs7_bits(expect_q);

  always_comb begin
    found_d    = found_q;
    shift_d    = shift_q;
    slip_d     = slip_q;
    expect_d   = expect_q;
    errors_d   = errors_q;
    mismatch_d = mismatch_q;
    pending_d  = 1'b0;
    compared_d = compared_q;
    any_one_d  = any_one_q;
    any_zero_d = any_zero_q;
    check      = 1'b0;
    word       = window[31:16];

    // a word's bit errors are counted in the cycle after its comparison
    if (pending_q) begin
      errors_d = errors_q + {4'd0, mismatch_q};
    end

    if (valid_i) begin
      // word alignment: data bit 0 is the first one after the preamble and the toggling word
      if (found_q) begin
        check = 1'b1;
        word  = 16'(window >> shift_q);
      end else if (pair_i != 16'd0) begin
        found_d = 1'b1;
        slip_d  = first_one;
        if (first_one == 4'd0) begin
          shift_d = 5'd16;
          check   = 1'b1;
        end else begin
          shift_d = {1'b0, first_one};
        end
      end

      if (check && compared_q != words_i) begin
        compared_d = compared_q + 5'd1;
        mismatch_d = count_ones(word ^ expected);
        pending_d  = 1'b1;
        expect_d   = prbs7_advance(expect_q, 1'b1);
        any_one_d  = any_one_q | (word != 16'h0000);
        any_zero_d = any_zero_q | (word != 16'hffff);
      end
    end

    if (start_i) begin
      found_d    = 1'b0;
      shift_d    = 5'd16;
      slip_d     = '0;
      expect_d   = seed_i;
      errors_d   = '0;
      pending_d  = 1'b0;
      compared_d = '0;
      any_one_d  = 1'b0;
      any_zero_d = 1'b0;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      previous_q <= '0;
      found_q    <= 1'b0;
      shift_q    <= 5'd16;
      slip_q     <= '0;
      expect_q   <= '0;
      errors_q   <= '0;
      mismatch_q <= '0;
      pending_q  <= 1'b0;
      compared_q <= '0;
      any_one_q  <= 1'b0;
      any_zero_q <= 1'b0;
    end else begin
      if (valid_i) begin
        previous_q <= pair_i;
      end
      found_q    <= found_d;
      shift_q    <= shift_d;
      slip_q     <= slip_d;
      expect_q   <= expect_d;
      errors_q   <= errors_d;
      mismatch_q <= mismatch_d;
      pending_q  <= pending_d;
      compared_q <= compared_d;
      any_one_q  <= any_one_d;
      any_zero_q <= any_zero_d;
    end
  end

  assign word_valid_o = valid_i && check && compared_q != words_i;
  assign word_o       = word;
  assign errors_o     = errors_q;
  assign compared_o   = compared_q;
  assign slip_o       = slip_q;
  assign pass_o       = compared_q == words_i && !pending_q && errors_q == 9'd0 && any_one_q && any_zero_q;

endmodule
