`timescale 1ps / 1ps

module heath_regs import heath_pkg::*; (
  input  logic                          clk_i,
  input  logic                          rst_ni,

  input  logic                          psel_i,
  input  logic                          penable_i,
  input  logic                          pwrite_i,
  input  logic [8:0]                    paddr_i,
  input  logic [31:0]                   pwdata_i,
  output logic [31:0]                   prdata_o,
  output logic                          pready_o,
  output logic                          pslverr_o,

  output logic [2:0]                    command_o,
  input  logic [2:0]                    taken_i,
  output logic [4:0]                    pu_o,
  output logic [4:0]                    pd_o,
  output logic [2:0]                    slew_o,
  output logic [4:0]                    burst_words_o,
  output logic [5:0]                    release_o,
  output logic [15:0]                   interval_o,
  output logic                          interval_load_o,
  output logic [3:0][3:0]               timeout_o,
  output logic [NumLanes-1:0][4:0]      trim_p_o,
  output logic [NumLanes-1:0][4:0]      trim_n_o,
  output logic [NumLanes-1:0][3:0]      up_o,
  output logic [NumLanes-1:0][3:0]      dn_o,
  output logic [NumDq-1:0][5:0]         delay_o,

  input  logic                          trim_we_i,
  input  logic [4:0]                    trim_index_i,
  input  logic [4:0]                    trim_i,
  input  logic [NumLanes-1:0]           up_we_i,
  input  logic [NumLanes-1:0]           dn_we_i,
  input  logic [NumLanes-1:0][3:0]      threshold_i,
  input  logic [NumDq-1:0]              delay_we_i,
  input  logic [NumDq-1:0][5:0]         delay_i,

  input  logic                          busy_i,
  input  logic                          done_i,
  input  logic                          fail_i,
  input  phase_e                        phase_i,
  input  logic [3:0]                    phase_fail_i,
  input  logic [3:0]                    phase_timeout_i,
  input  logic [7:0]                    trainings_i,
  input  logic [NumComparators-1:0]     trim_fail_i,
  input  logic [NumLanes-1:0]           up_fail_i,
  input  logic [NumLanes-1:0]           dn_fail_i,
  input  logic [NumLanes-1:0]           up_open_i,
  input  logic [NumLanes-1:0]           dn_open_i,
  input  logic [NumDq-1:0]              delay_fail_i,
  input  logic [NumDq-1:0]              delay_open_i,
  input  logic [NumDq-1:0][8:0]         errors_i,
  input  logic [NumDq-1:0][4:0]         compared_i,
  input  logic [NumDq-1:0][3:0]         slip_i,
  input  logic [NumDq-1:0]              pass_i,
  input  logic [NumDq-1:0]              overflow_i,
  input  logic [NumDq-1:0]              underflow_i,
  input  logic [7:0]                    round_trip_i,
  input  logic                          timeout_i
);

  // register offsets in words; lane registers sit at 0x20 * (lane + 1)
  localparam logic [2:0] RegCtrl = 3'd0;
  localparam logic [2:0] RegStatus = 3'd1;
  localparam logic [2:0] RegDriver = 3'd2;
  localparam logic [2:0] RegBurst = 3'd3;
  localparam logic [2:0] RegInterval = 3'd4;
  localparam logic [2:0] RegRoundTrip = 3'd5;
  localparam logic [2:0] RegTimeout = 3'd6;
  localparam logic [2:0] RegTrim = 3'd0;
  localparam logic [2:0] RegThreshold = 3'd1;
  localparam logic [2:0] RegDelay = 3'd2;
  localparam logic [2:0] RegResult = 3'd3;
  localparam logic [2:0] RegFlags = 3'd4;

  logic [4:0] pu_q, pd_q, words_q;
  logic [2:0] slew_q;
  logic [5:0] release_q;
  logic [15:0] interval_q;
  logic [3:0][3:0] timeout_q;
  logic [2:0] command_q;
  logic interval_load_q;
  logic [NumLanes-1:0][4:0] trim_p_q, trim_n_q;
  logic [NumLanes-1:0][3:0] up_q, dn_q;
  logic [NumDq-1:0][5:0] delay_q;

  logic write, global_access, lane_valid, dq_lane, code_write, ctrl_write, ctrl_refused;
  logic [31:0] read_data, prdata_q;
  logic [2:0] offset;
  logic [3:0] lane;
  logic [4:0] trim_p_wdata, trim_n_wdata;

  assign write      = psel_i && penable_i && pwrite_i;
  assign offset     = paddr_i[4:2];
  assign global_access     = paddr_i[8:5] == 4'd0;
  assign lane       = paddr_i[8:5] - 4'd1;
  assign lane_valid = !global_access && lane < 4'(NumLanes);
  assign dq_lane    = !global_access && lane < 4'(NumDq);
  assign code_write = write && !busy_i;
  assign ctrl_write = write && global_access && offset == RegCtrl;

  // A deskew alone is refused in Fail, where the codes are those of a failed phase; a
  // training that comes with it serves it.
  assign ctrl_refused = fail_i && pwdata_i[CmdDeskew] && !pwdata_i[CmdTrain];

  // -16 has no sign-magnitude code, so it is held at -15
  assign trim_p_wdata = pwdata_i[4:0] == 5'b10000 ? 5'b10001 : pwdata_i[4:0];
  assign trim_n_wdata = pwdata_i[12:8] == 5'b10000 ? 5'b10001 : pwdata_i[12:8];

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      pu_q       <= 5'd16;
      pd_q       <= 5'd16;
      slew_q     <= 3'd2;
      words_q    <= 5'd16;
      release_q  <= 6'd0;
      interval_q <= '0;
      timeout_q  <= TimeoutReset;
      trim_p_q   <= '0;
      trim_n_q   <= '0;
      up_q       <= {NumLanes{ThresholdMiddle}};
      dn_q       <= {NumLanes{ThresholdMiddle}};
      delay_q    <= '0;
    end else begin
      if (code_write && global_access) begin
        unique case (offset)
          RegDriver: begin
            pu_q   <= pwdata_i[4:0];
            pd_q   <= pwdata_i[12:8];
            slew_q <= pwdata_i[18:16];
          end
          RegBurst: begin
            words_q   <= pwdata_i[4:0] > 5'd16 ? 5'd16 : pwdata_i[4:0];
            release_q <= pwdata_i[13:8];
          end
          RegTimeout: timeout_q <= pwdata_i[15:0];
          default: ;
        endcase
      end

      // the interval may change while a deskew runs
      if (write && global_access && offset == RegInterval) begin
        interval_q <= pwdata_i[15:0];
      end

      if (code_write && lane_valid) begin
        unique case (offset)
          RegTrim: begin
            trim_p_q[lane] <= trim_p_wdata;
            trim_n_q[lane] <= trim_n_wdata;
          end
          RegThreshold: begin
            up_q[lane] <= pwdata_i[3:0];
            dn_q[lane] <= pwdata_i[11:8];
          end
          RegDelay: begin
            if (dq_lane) begin
              delay_q[lane[2:0]] <= pwdata_i[5:0];
            end
          end
          default: ;
        endcase
      end

      // results of the sequencer
      if (trim_we_i) begin
        if (trim_index_i[0]) begin
          trim_n_q[trim_index_i[4:1]] <= trim_i;
        end else begin
          trim_p_q[trim_index_i[4:1]] <= trim_i;
        end
      end
      for (int index = 0; index < NumLanes; index++) begin
        if (up_we_i[index]) begin
          up_q[index] <= threshold_i[index];
        end
        if (dn_we_i[index]) begin
          dn_q[index] <= threshold_i[index];
        end
      end
      for (int index = 0; index < NumDq; index++) begin
        if (delay_we_i[index]) begin
          delay_q[index] <= delay_i[index];
        end
      end
    end
  end

  // commands are held until the sequencer takes them
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      command_q       <= '0;
      interval_load_q <= 1'b0;
    end else begin
      command_q       <= (command_q & ~taken_i) | (ctrl_write && !ctrl_refused ? pwdata_i[2:0] : 3'b000);
      interval_load_q <= write && global_access && offset == RegInterval;
    end
  end

  // read data, taken in the setup phase so that the access phase drives it from flip-flops
  always_comb begin
    read_data = '0;
    if (global_access) begin
      unique case (offset)
        RegStatus: begin
          read_data[0]     = busy_i;
          read_data[1]     = done_i;
          read_data[2]     = fail_i;
          read_data[6:4]   = phase_i;
          read_data[11:8]  = phase_fail_i;
          read_data[15:12] = phase_timeout_i;
          read_data[18:16] = command_q;
          read_data[31:24] = trainings_i;
        end
        RegDriver: begin
          read_data[4:0]   = pu_q;
          read_data[12:8]  = pd_q;
          read_data[18:16] = slew_q;
        end
        RegBurst: begin
          read_data[4:0]  = words_q;
          read_data[13:8] = release_q;
        end
        RegInterval:  read_data[15:0] = interval_q;
        RegRoundTrip: begin
          read_data[7:0] = round_trip_i;
          read_data[8]   = timeout_i;
        end
        RegTimeout: read_data[15:0] = timeout_q;
        default: ;
      endcase
    end else if (lane_valid) begin
      unique case (offset)
        RegTrim: begin
          read_data[4:0]  = trim_p_q[lane];
          read_data[12:8] = trim_n_q[lane];
        end
        RegThreshold: begin
          read_data[3:0]  = up_q[lane];
          read_data[11:8] = dn_q[lane];
        end
        RegDelay: begin
          if (dq_lane) begin
            read_data[5:0] = delay_q[lane[2:0]];
          end
        end
        RegResult: begin
          if (dq_lane) begin
            read_data[8:0]   = errors_i[lane[2:0]];
            read_data[20:16] = compared_i[lane[2:0]];
            read_data[27:24] = slip_i[lane[2:0]];
            read_data[28]    = pass_i[lane[2:0]];
          end
        end
        RegFlags: begin
          read_data[0] = trim_fail_i[2 * lane];
          read_data[1] = trim_fail_i[2 * lane + 1];
          read_data[2] = up_fail_i[lane];
          read_data[3] = dn_fail_i[lane];
          read_data[4] = up_open_i[lane];
          read_data[5] = dn_open_i[lane];
          if (dq_lane) begin
            read_data[6] = delay_fail_i[lane[2:0]];
            read_data[7] = delay_open_i[lane[2:0]];
            read_data[8] = overflow_i[lane[2:0]];
            read_data[9] = underflow_i[lane[2:0]];
          end
        end
        default: ;
      endcase
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      prdata_q <= '0;
    end else if (psel_i && !penable_i) begin
      prdata_q <= read_data;
    end
  end

  logic unused_bus;
  assign unused_bus = ^{paddr_i[1:0], pwdata_i[31:18]};

  assign prdata_o  = prdata_q;
  assign pready_o  = 1'b1;
  assign pslverr_o = psel_i && penable_i && (
                       (!global_access && !lane_valid) ||
                       (pwrite_i && busy_i && !(global_access && (offset == RegCtrl || offset == RegInterval))) ||
                       (pwrite_i && global_access && (offset == RegStatus || offset == RegRoundTrip)) ||
                       (pwrite_i && global_access && offset == RegCtrl && ctrl_refused));

  assign pu_o            = pu_q;
  assign pd_o            = pd_q;
  assign slew_o          = slew_q;
  assign burst_words_o   = words_q;
  assign release_o       = release_q;
  assign interval_o      = interval_q;
  assign interval_load_o = interval_load_q;
  assign timeout_o       = timeout_q;
  assign command_o       = command_q;
  assign trim_p_o        = trim_p_q;
  assign trim_n_o        = trim_n_q;
  assign up_o            = up_q;
  assign dn_o            = dn_q;
  assign delay_o         = delay_q;

endmodule
