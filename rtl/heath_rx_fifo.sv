`timescale 1ps / 1ps

module heath_rx_fifo (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        clear_i,
  input  logic        start_i,
  input  logic [4:0]  pairs_i,

  input  logic        wr_clk_i,
  input  logic [7:0]  wr_data_i,

  output logic        valid_o,
  output logic [15:0] data_o,
  output logic        seen_o,
  output logic        done_o,
  output logic        overflow_o,
  output logic        underflow_o
);

  localparam logic [1:0] SettleCycles = 2'd3;

  // pointers of up to five bits; the read pointer counts pairs in four
  function automatic logic [4:0] gray(logic [4:0] bin);
    return bin ^ (bin >> 1);
  endfunction

  function automatic logic [4:0] binary(logic [4:0] code);
    logic [4:0] bin;
    bin[4] = code[4];
    for (int i = 3; i >= 0; i--) begin
      bin[i] = bin[i+1] ^ code[i];
    end
    return bin;
  endfunction

  logic [3:0] rd_gray_q;

  // write side
  // The word clock runs only inside a burst, so the pointers are reset asynchronously
  // from the core between bursts while that clock is stopped.
  logic wr_rst_n;
  logic [4:0] wr_count_q, wr_gray_q;
  logic [3:0] rd_gray_wr;
  logic [3:0] rd_pairs_wr;
  logic [3:0] wr_ahead;
  logic wr_underflow_q;
  logic [7:0] mem_q [0:7];

  assign wr_rst_n = rst_ni & ~clear_i;

  heath_sync #(.Width(4)) u_rd_sync (
    .clk_i  (wr_clk_i),
    .rst_ni (wr_rst_n),
    .d_i    (rd_gray_q),
    .q_o    (rd_gray_wr)
  );

  assign rd_pairs_wr = 4'(binary({1'b0, rd_gray_wr}));
  assign wr_ahead    = rd_pairs_wr - wr_count_q[4:1];

  always_ff @(posedge wr_clk_i or negedge wr_rst_n) begin
    if (!wr_rst_n) begin
      wr_count_q     <= '0;
      wr_gray_q      <= '0;
      wr_underflow_q <= 1'b0;
    end else begin
      wr_count_q <= wr_count_q + 5'd1;
      wr_gray_q  <= gray(wr_count_q + 5'd1);
      // a pair that the reader has already passed is being written
      if (!wr_ahead[3] && wr_ahead != 4'd0) begin
        wr_underflow_q <= 1'b1;
      end
    end
  end

  always_ff @(posedge wr_clk_i) begin
    mem_q[wr_count_q[2:0]] <= wr_data_i;
  end

  // read side
  typedef enum logic [2:0] {
    ReadIdle,
    ReadWait,
    ReadPairs,
    ReadSettle,
    ReadDone
  } read_e;

  read_e state_q, state_d;
  logic [4:0] wr_gray_rd, wr_count_rd;
  logic underflow_rd;
  logic [4:0] rd_count_q, rd_count_d;
  logic [1:0] settle_q, settle_d;
  logic valid_q;
  logic [15:0] data_q;
  logic overflow_q, overflow_d, underflow_q, underflow_d;
  logic read;
  logic [4:0] lead, surplus;

  heath_sync #(.Width(5)) u_wr_sync (
    .clk_i  (clk_i),
    .rst_ni (rst_ni),
    .d_i    (wr_gray_q),
    .q_o    (wr_gray_rd)
  );

  heath_sync #(.Width(1)) u_underflow_sync (
    .clk_i  (clk_i),
    .rst_ni (rst_ni),
    .d_i    (wr_underflow_q),
    .q_o    (underflow_rd)
  );

  assign wr_count_rd = binary(wr_gray_rd);
  assign lead        = wr_count_rd - {rd_count_q[3:0], 1'b0};
  assign surplus     = wr_count_rd - {pairs_i[3:0], 1'b0};

  always_comb begin
    state_d     = state_q;
    rd_count_d  = rd_count_q;
    settle_d    = settle_q;
    overflow_d  = overflow_q;
    underflow_d = underflow_q;
    read        = 1'b0;

    unique case (state_q)
      ReadIdle, ReadDone: ;

      // reading starts on the first write seen, whatever the burst length
      ReadWait: begin
        if (wr_count_rd != 5'd0) begin
          state_d = ReadPairs;
          read    = 1'b1;
        end
      end

      ReadPairs: begin
        read = 1'b1;
      end

      ReadSettle: begin
        settle_d = settle_q - 2'd1;
        if (settle_q == 2'd0) begin
          state_d     = ReadDone;
          underflow_d = underflow_q | underflow_rd | surplus[4];
          overflow_d  = overflow_q | (!surplus[4] && surplus != 5'd0);
        end
      end

      default: state_d = ReadIdle;
    endcase

    if (read) begin
      rd_count_d = rd_count_q + 5'd1;
      // the writer has passed the pair being read
      if (!lead[4] && lead > 5'd8) begin
        overflow_d = 1'b1;
      end
      if (rd_count_d == pairs_i) begin
        state_d  = ReadSettle;
        settle_d = SettleCycles;
      end
    end

    // a burst that timed out leaves its reads unfinished
    if (clear_i) begin
      rd_count_d = '0;
      if (state_q != ReadDone) begin
        state_d = ReadIdle;
      end
    end

    if (start_i) begin
      state_d     = ReadWait;
      rd_count_d  = '0;
      overflow_d  = 1'b0;
      underflow_d = 1'b0;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q     <= ReadIdle;
      rd_count_q  <= '0;
      rd_gray_q   <= '0;
      settle_q    <= '0;
      overflow_q  <= 1'b0;
      underflow_q <= 1'b0;
      valid_q     <= 1'b0;
      data_q      <= '0;
    end else begin
      state_q     <= state_d;
      rd_count_q  <= rd_count_d;
      rd_gray_q   <= 4'(gray({1'b0, rd_count_d[3:0]}));
      settle_q    <= settle_d;
      overflow_q  <= overflow_d;
      underflow_q <= underflow_d;
      valid_q     <= read;
      if (read) begin
        data_q <= {mem_q[{rd_count_q[1:0], 1'b1}], mem_q[{rd_count_q[1:0], 1'b0}]};
      end
    end
  end

  assign valid_o     = valid_q;
  assign data_o      = data_q;
  assign seen_o      = state_q != ReadWait && state_q != ReadIdle;
  assign done_o      = state_q == ReadDone;
  assign overflow_o  = overflow_q;
  assign underflow_o = underflow_q;

endmodule
