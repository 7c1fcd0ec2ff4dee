`timescale 1ps / 1ps

module heath_tx_gearbox import heath_pkg::*; (
  input  logic                         clk_i,
  input  logic                         rst_ni,
  input  logic [NumLanes-1:0][15:0]    word_i,
  input  logic                         oe_i,

  input  logic                         clk_tx_i,
  input  logic                         tx_rst_ni,
  output logic [NumLanes-1:0][7:0]     word_o,
  output logic                         oe_o
);

  // core side marks each new word by a toggle
  logic toggle_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      toggle_q <= 1'b0;
    end else begin
      toggle_q <= ~toggle_q;
    end
  end

  // The 1 GHz edge in the middle of a core cycle sees the new toggle before its own copy
  // catches up. The word is taken there, half a core cycle away from its launch edge.
  logic seen_q, oe_q;
  logic [NumLanes-1:0][7:0] high_q, out_q;
  logic middle;
  logic [NumLanes-1:0][7:0] low_byte, high_byte;

  for (genvar lane = 0; lane < NumLanes; lane++) begin : g_bytes
    assign low_byte[lane]  = word_i[lane][7:0];
    assign high_byte[lane] = word_i[lane][15:8];
  end

  assign middle = toggle_q ^ seen_q;

  always_ff @(posedge clk_tx_i or negedge tx_rst_ni) begin
    if (!tx_rst_ni) begin
      seen_q <= 1'b0;
      oe_q   <= 1'b0;
      high_q <= '0;
      out_q  <= '0;
    end else begin
      seen_q <= toggle_q;
      if (middle) begin
        oe_q   <= oe_i;
        out_q  <= low_byte;
        high_q <= high_byte;
      end else begin
        out_q <= high_q;
      end
    end
  end

  assign word_o = out_q;
  assign oe_o   = oe_q;

endmodule
