`timescale 1ps / 1ps

module heath_byte import heath_pkg::*; (
  input  logic                       clk_i,
  input  logic                       rst_ni,

  // register interface
  input  logic                       psel_i,
  input  logic                       penable_i,
  input  logic                       pwrite_i,
  input  logic [8:0]                 paddr_i,
  input  logic [31:0]                pwdata_i,
  output logic [31:0]                prdata_o,
  output logic                       pready_o,
  output logic                       pslverr_o,

  // transmit words into the serializers, 1 GHz
  input  logic                       clk_tx_i,
  output logic [NumLanes-1:0][7:0]   tx_word_o,
  output logic                       tx_oe_o,

  // receive words, each bit on its own word clock
  input  logic [NumDq-1:0]           rx_clk_i,
  input  logic [NumDq-1:0][7:0]      rx_word_i,
  output logic                       rx_clear_o,

  // comparator outputs for the trim loop
  input  logic [NumLanes-1:0]        cmp_p_i,
  input  logic [NumLanes-1:0]        cmp_n_i,

  // codes
  output logic [4:0]                 drv_pu_o,
  output logic [4:0]                 drv_pd_o,
  output logic [2:0]                 drv_slew_o,
  output logic [NumLanes-1:0][4:0]   trim_p_o,
  output logic [NumLanes-1:0][4:0]   trim_n_o,
  output logic [NumLanes-1:0][3:0]   threshold_up_o,
  output logic [NumLanes-1:0][3:0]   threshold_dn_o,
  output logic [NumDq-1:0][5:0]      delay_o,

  // received data words
  output logic [NumDq-1:0]           rx_valid_o,
  output logic [NumDq-1:0][15:0]     rx_data_o,

  output logic                       done_o,
  output logic                       fail_o
);

  logic [2:0] command, taken;
  logic [4:0] burst_words;
  logic [5:0] release_cycles;
  logic [15:0] interval;
  logic interval_load;
  logic [3:0][3:0] timeout;
  logic [NumLanes-1:0][4:0] trim_p, trim_n, trim_p_pin, trim_n_pin;
  logic [NumLanes-1:0][3:0] up_reg, dn_reg;
  logic [NumDq-1:0][5:0] delay_reg;

  logic trim_we;
  logic [4:0] trim_index, trim_value;
  logic [NumLanes-1:0] up_we, dn_we;
  logic [NumLanes-1:0][3:0] threshold_value;
  logic [NumDq-1:0] delay_we;
  logic [NumDq-1:0][5:0] delay_value;

  logic busy, done, fail;
  phase_e phase;
  logic [3:0] phase_fail, phase_timeout;
  logic [7:0] trainings;
  logic [NumComparators-1:0] trim_fail;
  logic [NumLanes-1:0] up_fail, dn_fail, up_open, dn_open;
  logic [NumDq-1:0] delay_fail, delay_open;

  logic frame_start, frame_training, frame_busy, frame_done, frame_timeout;
  logic [4:0] frame_words, burst_length, pairs;
  tx_slot_e tx_slot;
  logic [NumLanes-1:0][15:0] tx_word;
  logic frame_oe, fifo_clear, lane_start;
  logic [7:0] round_trip;

  logic [NumComparators-1:0] comparator_raw, comparator;
  logic [NumDq-1:0] fifo_seen, fifo_done, fifo_overflow, fifo_underflow;
  logic [NumDq-1:0][8:0] errors;
  logic [NumDq-1:0][4:0] compared;
  logic [NumDq-1:0][3:0] slip;
  logic [NumDq-1:0] lane_pass;

  logic finder_clear, finder_valid, finder_open_loses, strobe_sweep, strobe_pass;
  logic [5:0] finder_code, finder_last;
  logic [NumDq-1:0] finder_found, finder_open;
  logic [NumDq-1:0][5:0] finder_centre;

  // Each domain leaves reset on its own edge two cycles after rst_ni rises, so rst_ni's
  // recovery is timed into these flip-flops alone and not across the whole reset tree.
  logic core_rst_n, tx_rst_n;

  heath_sync u_core_reset (
    .clk_i  (clk_i),
    .rst_ni (rst_ni),
    .d_i    (1'b1),
    .q_o    (core_rst_n)
  );

  heath_sync u_tx_reset (
    .clk_i  (clk_tx_i),
    .rst_ni (rst_ni),
    .d_i    (1'b1),
    .q_o    (tx_rst_n)
  );

  heath_regs u_regs (
    .clk_i           (clk_i),
    .rst_ni          (core_rst_n),
    .psel_i          (psel_i),
    .penable_i       (penable_i),
    .pwrite_i        (pwrite_i),
    .paddr_i         (paddr_i),
    .pwdata_i        (pwdata_i),
    .prdata_o        (prdata_o),
    .pready_o        (pready_o),
    .pslverr_o       (pslverr_o),
    .command_o       (command),
    .taken_i         (taken),
    .pu_o            (drv_pu_o),
    .pd_o            (drv_pd_o),
    .slew_o          (drv_slew_o),
    .burst_words_o   (burst_words),
    .release_o       (release_cycles),
    .interval_o      (interval),
    .interval_load_o (interval_load),
    .timeout_o       (timeout),
    .trim_p_o        (trim_p),
    .trim_n_o        (trim_n),
    .up_o            (up_reg),
    .dn_o            (dn_reg),
    .delay_o         (delay_reg),
    .trim_we_i       (trim_we),
    .trim_index_i    (trim_index),
    .trim_i          (trim_value),
    .up_we_i         (up_we),
    .dn_we_i         (dn_we),
    .threshold_i     (threshold_value),
    .delay_we_i      (delay_we),
    .delay_i         (delay_value),
    .busy_i          (busy),
    .done_i          (done),
    .fail_i          (fail),
    .phase_i         (phase),
    .phase_fail_i    (phase_fail),
    .phase_timeout_i (phase_timeout),
    .trainings_i     (trainings),
    .trim_fail_i     (trim_fail),
    .up_fail_i       (up_fail),
    .dn_fail_i       (dn_fail),
    .up_open_i       (up_open),
    .dn_open_i       (dn_open),
    .delay_fail_i    (delay_fail),
    .delay_open_i    (delay_open),
    .errors_i        (errors),
    .compared_i      (compared),
    .slip_i          (slip),
    .pass_i          (lane_pass),
    .overflow_i      (fifo_overflow),
    .underflow_i     (fifo_underflow),
    .round_trip_i    (round_trip),
    .timeout_i       (frame_timeout)
  );

  // comparator k is lane k/2, p before n
  for (genvar lane = 0; lane < NumLanes; lane++) begin : g_comparator
    assign comparator_raw[2 * lane]     = cmp_p_i[lane];
    assign comparator_raw[2 * lane + 1] = cmp_n_i[lane];
  end

  heath_sync #(.Width(NumComparators)) u_comparator_sync (
    .clk_i  (clk_i),
    .rst_ni (core_rst_n),
    .d_i    (comparator_raw),
    .q_o    (comparator)
  );

  heath_sequencer u_sequencer (
    .clk_i               (clk_i),
    .rst_ni              (core_rst_n),
    .command_i           (command),
    .taken_o             (taken),
    .interval_i          (interval),
    .interval_load_i     (interval_load),
    .timeout_i           (timeout),
    .burst_words_i       (burst_words),
    .comparator_i        (comparator),
    .frame_start_o       (frame_start),
    .frame_training_o    (frame_training),
    .frame_words_o       (frame_words),
    .frame_busy_i        (frame_busy),
    .frame_done_i        (frame_done),
    .finder_clear_o      (finder_clear),
    .finder_valid_o      (finder_valid),
    .finder_code_o       (finder_code),
    .finder_last_o       (finder_last),
    .finder_open_loses_o (finder_open_loses),
    .strobe_sweep_o      (strobe_sweep),
    .finder_found_i      (finder_found),
    .finder_centre_i     (finder_centre),
    .finder_open_i       (finder_open),
    .trim_we_o           (trim_we),
    .trim_index_o        (trim_index),
    .trim_o              (trim_value),
    .up_we_o             (up_we),
    .dn_we_o             (dn_we),
    .threshold_o         (threshold_value),
    .delay_we_o          (delay_we),
    .delay_o             (delay_value),
    .trim_p_reg_i        (trim_p),
    .trim_n_reg_i        (trim_n),
    .up_reg_i            (up_reg),
    .dn_reg_i            (dn_reg),
    .delay_reg_i         (delay_reg),
    .trim_p_pin_o        (trim_p_pin),
    .trim_n_pin_o        (trim_n_pin),
    .up_pin_o            (threshold_up_o),
    .dn_pin_o            (threshold_dn_o),
    .delay_pin_o         (delay_o),
    .busy_o              (busy),
    .done_o              (done),
    .fail_o              (fail),
    .phase_o             (phase),
    .phase_fail_o        (phase_fail),
    .phase_timeout_o     (phase_timeout),
    .trainings_o         (trainings),
    .trim_fail_o         (trim_fail),
    .up_fail_o           (up_fail),
    .dn_fail_o           (dn_fail),
    .up_open_o           (up_open),
    .dn_open_o           (dn_open),
    .delay_fail_o        (delay_fail),
    .delay_open_o        (delay_open)
  );

  heath_framer u_framer (
    .clk_i         (clk_i),
    .rst_ni        (core_rst_n),
    .start_i       (frame_start),
    .training_i    (frame_training),
    .words_i       (frame_words),
    .release_i     (release_cycles),
    .lane_seen_i   (fifo_seen),
    .lane_done_i   (fifo_done),
    .slot_o        (tx_slot),
    .strobe_word_o (tx_word[StrobeLane]),
    .oe_o          (frame_oe),
    .rx_clear_o    (rx_clear_o),
    .fifo_clear_o  (fifo_clear),
    .lane_start_o  (lane_start),
    .busy_o        (frame_busy),
    .done_o        (frame_done),
    .timeout_o     (frame_timeout),
    .round_trip_o  (round_trip),
    .words_o       (burst_length)
  );

  heath_tx_gearbox u_gearbox (
    .clk_i     (clk_i),
    .rst_ni    (core_rst_n),
    .tx_rst_ni (tx_rst_n),
    .word_i    (tx_word),
    .oe_i      (frame_oe),
    .clk_tx_i  (clk_tx_i),
    .word_o    (tx_word_o),
    .oe_o      (tx_oe_o)
  );

  // a burst of N data words arrives as N + 2 pairs: toggling byte, data, postamble
  assign pairs       = burst_length + 5'd2;
  assign strobe_pass = &lane_pass;

  for (genvar lane = 0; lane < NumDq; lane++) begin : g_lane
    localparam logic [6:0] Seed = prbs_seed(lane);

    heath_rx_bit u_bit (
      .clk_i               (clk_i),
      .rst_ni              (core_rst_n),
      .seed_i              (Seed),
      .tx_slot_i           (tx_slot),
      .tx_word_o           (tx_word[lane]),
      .clear_i             (fifo_clear),
      .start_i             (lane_start),
      .pairs_i             (pairs),
      .words_i             (burst_length),
      .wr_clk_i            (rx_clk_i[lane]),
      .wr_data_i           (rx_word_i[lane]),
      .seen_o              (fifo_seen[lane]),
      .done_o              (fifo_done[lane]),
      .overflow_o          (fifo_overflow[lane]),
      .underflow_o         (fifo_underflow[lane]),
      .word_valid_o        (rx_valid_o[lane]),
      .word_o              (rx_data_o[lane]),
      .errors_o            (errors[lane]),
      .compared_o          (compared[lane]),
      .slip_o              (slip[lane]),
      .pass_o              (lane_pass[lane]),
      .finder_clear_i      (finder_clear),
      .finder_valid_i      (finder_valid),
      .finder_code_i       (finder_code),
      .finder_last_i       (finder_last),
      .finder_open_loses_i (finder_open_loses),
      .strobe_select_i     (strobe_sweep),
      .strobe_pass_i       (strobe_pass),
      .found_o             (finder_found[lane]),
      .centre_o            (finder_centre[lane]),
      .open_o              (finder_open[lane])
    );
  end

  for (genvar lane = 0; lane < NumLanes; lane++) begin : g_trim_pins
    assign trim_p_o[lane] = trim_pins(trim_p_pin[lane]);
    assign trim_n_o[lane] = trim_pins(trim_n_pin[lane]);
  end

  assign done_o = done;
  assign fail_o = fail;

endmodule
