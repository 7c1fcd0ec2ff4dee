`timescale 1ps / 1ps

module heath_run_finder #(
  parameter int unsigned Width = 6
) (
  input  logic             clk_i,
  input  logic             rst_ni,
  input  logic             clear_i,
  input  logic             valid_i,
  input  logic             pass_i,
  input  logic [Width-1:0] code_i,
  input  logic [Width-1:0] last_i,
  input  logic             open_loses_i,

  output logic             found_o,
  output logic [Width-1:0] centre_o,
  output logic             open_o
);

  logic in_run_q, in_run_d;
  logic [Width-1:0] start_q, start_d;
  logic found_q, found_d;
  logic open_q, open_d;
  logic [Width-1:0] best_start_q, best_start_d, best_end_q, best_end_d;

  logic close;
  logic [Width-1:0] run_start, run_end;
  logic run_open, better;
  logic [Width:0] centre_sum;

  always_comb begin
    in_run_d     = in_run_q;
    start_d      = start_q;
    found_d      = found_q;
    open_d       = open_q;
    best_start_d = best_start_q;
    best_end_d   = best_end_q;
    close        = 1'b0;
    run_start    = in_run_q ? start_q : code_i;
    run_end      = code_i;

    if (valid_i) begin
      if (pass_i) begin
        in_run_d = 1'b1;
        start_d  = run_start;
        if (code_i == last_i) begin
          close = 1'b1;
        end
      end else if (in_run_q) begin
        close   = 1'b1;
        run_end = code_i - 1'b1;
      end
      if (close) begin
        in_run_d = 1'b0;
      end
    end

    // a run that touches either end of the sweep is open-ended
    run_open = run_start == '0 || run_end == last_i;
    if (!found_q) begin
      better = 1'b1;
    end else if (open_loses_i && run_open != open_q) begin
      better = open_q;
    end else begin
      better = (run_end - run_start) > (best_end_q - best_start_q);
    end

    if (close && better) begin
      found_d      = 1'b1;
      open_d       = run_open;
      best_start_d = run_start;
      best_end_d   = run_end;
    end

    if (clear_i) begin
      in_run_d = 1'b0;
      found_d  = 1'b0;
      open_d   = 1'b0;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      in_run_q     <= 1'b0;
      start_q      <= '0;
      found_q      <= 1'b0;
      open_q       <= 1'b0;
      best_start_q <= '0;
      best_end_q   <= '0;
    end else begin
      in_run_q     <= in_run_d;
      start_q      <= start_d;
      found_q      <= found_d;
      open_q       <= open_d;
      best_start_q <= best_start_d;
      best_end_q   <= best_end_d;
    end
  end

  assign centre_sum = {1'b0, best_start_q} + {1'b0, best_end_q};

  logic unused_centre;
  assign unused_centre = centre_sum[0];

  assign found_o    = found_q;
  assign centre_o   = centre_sum[Width:1];
  assign open_o     = open_q;

endmodule
