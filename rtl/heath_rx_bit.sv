`timescale 1ps / 1ps

// One bit's receive side: its FIFO from the word clock into the core and its PRBS check.
// The byte holds eight of them, laid out once and placed eight times.
module heath_rx_bit (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic [6:0]  seed_i,
  input  logic        clear_i,
  input  logic        start_i,
  input  logic [4:0]  pairs_i,
  input  logic [4:0]  words_i,

  input  logic        wr_clk_i,
  input  logic [7:0]  wr_data_i,

  output logic        seen_o,
  output logic        done_o,
  output logic        overflow_o,
  output logic        underflow_o,
  output logic        word_valid_o,
  output logic [15:0] word_o,
  output logic [8:0]  errors_o,
  output logic [4:0]  compared_o,
  output logic [3:0]  slip_o,
  output logic        pass_o
);

  logic valid;
  logic [15:0] data;

  heath_rx_fifo u_fifo (
    .clk_i       (clk_i),
    .rst_ni      (rst_ni),
    .clear_i     (clear_i),
    .start_i     (start_i),
    .pairs_i     (pairs_i),
    .wr_clk_i    (wr_clk_i),
    .wr_data_i   (wr_data_i),
    .valid_o     (valid),
    .data_o      (data),
    .seen_o      (seen_o),
    .done_o      (done_o),
    .overflow_o  (overflow_o),
    .underflow_o (underflow_o)
  );

  heath_rx_lane u_lane (
    .clk_i        (clk_i),
    .rst_ni       (rst_ni),
    .seed_i       (seed_i),
    .start_i      (start_i),
    .words_i      (words_i),
    .valid_i      (valid),
    .pair_i       (data),
    .word_valid_o (word_valid_o),
    .word_o       (word_o),
    .errors_o     (errors_o),
    .compared_o   (compared_o),
    .slip_o       (slip_o),
    .pass_o       (pass_o)
  );

endmodule
