module floqtx_logic (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       fb,
  input  logic [3:0] fb_phase,
  output logic       en,
  output logic [3:0] band,
  output logic [4:0] trim,
  output logic       force_en,
  output logic [1:0] force_sel,
  output logic       dcc_on,
  output logic       lock,
  output logic       cfg_clk,
  input  logic [2:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  output logic [7:0] reg_rdata
);

  localparam logic [1:0] ForceMid = 2'b01;
  localparam logic [4:0] DccReadyCycles = 5'd16;

  // reset asserted at once, released on the reference clock
  logic rst_meta_q, rst_q;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      rst_meta_q <= 1'b0;
      rst_q      <= 1'b0;
    end else begin
      rst_meta_q <= 1'b1;
      rst_q      <= rst_meta_q;
    end
  end

  // fb side reset, asserted with the reference side's and released on fb
  logic fb_rst_meta_q, fb_rst_q;

  always_ff @(posedge fb or negedge rst_q) begin
    if (!rst_q) begin
      fb_rst_meta_q <= 1'b0;
      fb_rst_q      <= 1'b0;
    end else begin
      fb_rst_meta_q <= 1'b1;
      fb_rst_q      <= fb_rst_meta_q;
    end
  end

  // 50 MHz logic clock
  logic [1:0] div_q;

  always_ff @(posedge ref_clk or negedge rst_q) begin
    if (!rst_q) div_q <= '0;
    else        div_q <= div_q + 2'd1;
  end

  // the layout flow takes the divided clock through a named kit buffer, where the sdc creates cfg_clk,
  // because a generated clock on the register's own output stops the tree builder
`ifdef KIT_CELLS
  sg13g2_buf_2 u_cfg_clk_root (
    .A (div_q[1]),
    .X (cfg_clk)
  );
`else
  assign cfg_clk = div_q[1];
`endif

  // reference watchdog on fb
  logic lock_held, ref_missing, stop_toggle;

  ref_watchdog u_ref_watchdog (
    .ref_clk       (ref_clk),
    .rst_ni        (rst_q),
    .fb            (fb),
    .fb_rst_ni     (fb_rst_q),
    .lock_i        (lock_held),
    .stopped_o     (ref_missing),
    .stop_toggle_o (stop_toggle)
  );

  // frequency meter, shared by the search, the trim and the lock detector
  logic        meas_start, meas_done, illegal, stopped, off_rate, settled, slipped, ref_return;
  logic        gray_clear, gray_off, invalid;
  logic [1:0]  meas_length;
  logic [11:0] count;

  freq_meter u_freq_meter (
    .ref_clk       (ref_clk),
    .cfg_clk       (cfg_clk),
    .rst_ni        (rst_q),
    .publish_ok_i  (div_q != 2'd1),
    .lock_i        (lock_held),
    .fb            (fb),
    .fb_rst_ni     (fb_rst_q),
    .fb_phase      (fb_phase),
    .stop_toggle_i (stop_toggle),
    .start_i       (meas_start),
    .length_i      (meas_length),
    .done_o        (meas_done),
    .count_o       (count),
    .illegal_o     (illegal),
    .stopped_o     (stopped),
    .off_rate_o    (off_rate),
    .lock_clear_o  (gray_clear),
    .gray_off_o    (gray_off),
    .settled_o     (settled),
    .slipped_o     (slipped),
    .ref_return_o  (ref_return)
  );

  // calibrations and lock detection
  logic       search_run, search_start, search_done, edge_fail, search_invalid;
  logic       trim_run, trim_start, trim_done, saturated, trim_invalid;
  logic       lock_run, lock_start, locked, lost, lock_invalid, timeout, lock_kept;
  logic [3:0] search_band;
  logic [4:0] trim_code;
  logic [1:0] trim_force_sel;
  logic [7:0] unused_gain;

  band_search u_band_search (
    .clk_i        (cfg_clk),
    .rst_ni       (rst_q),
    .run_i        (search_run),
    .meas_start_o (search_start),
    .meas_done_i  (meas_done),
    .count_i      (count),
    .illegal_i    (illegal),
    .stopped_i    (invalid),
    .band_o       (search_band),
    .done_o       (search_done),
    .edge_fail_o  (edge_fail),
    .invalid_o    (search_invalid)
  );

  cp_trim u_cp_trim (
    .clk_i        (cfg_clk),
    .rst_ni       (rst_q),
    .run_i        (trim_run),
    .meas_start_o (trim_start),
    .meas_done_i  (meas_done),
    .count_i      (count),
    .illegal_i    (illegal),
    .stopped_i    (invalid),
    .force_sel_o  (trim_force_sel),
    .trim_o       (trim_code),
    .gain_o       (unused_gain),
    .done_o       (trim_done),
    .saturated_o  (saturated),
    .invalid_o    (trim_invalid)
  );

  lock_detect u_lock_detect (
    .clk_i        (cfg_clk),
    .rst_ni       (rst_q),
    .run_i        (lock_run),
    .meas_start_o (lock_start),
    .meas_done_i  (meas_done),
    .count_i      (count),
    .illegal_i    (illegal),
    .stopped_i    (invalid),
    .settled_i    (settled),
    .slipped_i    (slipped),
    .lock_o       (locked),
    .lost_o       (lost),
    .invalid_o    (lock_invalid),
    .timeout_o    (timeout),
    .kept_o       (lock_kept)
  );

  // a window at a wrong rate is invalid like a stopped one, with a cause of its own
  assign invalid = stopped | off_rate;

  assign meas_start  = search_start | trim_start | lock_start;
  assign meas_length = search_run ? 2'd1 : trim_run ? 2'd2 : 2'd0;

  // sequencer and registers
  logic       enable, restart, manual, manual_mode, force_mid, cal_fail, loss_of_lock, ref_stopped;
  logic       dcc_hold, dcc_ready;
  logic [3:0] band_override, state;
  logic [4:0] trim_override;
  logic [3:0] cause;
  logic [1:0] restarts;

  startup_seq u_startup_seq (
    .clk_i              (cfg_clk),
    .rst_ni             (rst_q),
    .enable_i           (enable),
    .restart_i          (restart),
    .manual_i           (manual),
    .search_run_o       (search_run),
    .search_done_i      (search_done),
    .search_edge_fail_i (edge_fail),
    .search_invalid_i   (search_invalid),
    .trim_run_o         (trim_run),
    .trim_done_i        (trim_done),
    .trim_saturated_i   (saturated),
    .trim_invalid_i     (trim_invalid),
    .lock_run_o         (lock_run),
    .lock_i             (locked),
    .lost_i             (lost),
    .lock_invalid_i     (lock_invalid),
    .timeout_i          (timeout),
    .lock_kept_i        (lock_kept),
    .illegal_i          (illegal),
    .off_rate_i         (off_rate),
    .gray_off_i         (gray_off),
    .ref_return_i       (ref_return),
    .en_o               (en),
    .force_o            (force_en),
    .force_mid_o        (force_mid),
    .manual_o           (manual_mode),
    .lock_o             (lock_held),
    .cal_fail_o         (cal_fail),
    .loss_of_lock_o     (loss_of_lock),
    .ref_stopped_o      (ref_stopped),
    .cause_o            (cause),
    .restarts_o         (restarts),
    .state_o            (state)
  );

  regs u_regs (
    .clk_i          (cfg_clk),
    .rst_ni         (rst_q),
    .addr_i         (reg_addr),
    .wdata_i        (reg_wdata),
    .we_i           (reg_we),
    .rdata_o        (reg_rdata),
    .enable_o       (enable),
    .restart_o      (restart),
    .manual_o       (manual),
    .dcc_hold_o     (dcc_hold),
    .band_o         (band_override),
    .trim_o         (trim_override),
    .lock_i         (lock_held),
    .loss_of_lock_i (loss_of_lock),
    .cal_fail_i     (cal_fail),
    .ref_stopped_i  (ref_stopped),
    .dcc_ready_i    (dcc_ready),
    .cause_i        (cause),
    .restarts_i     (restarts),
    .state_i        (state),
    .band_i         (search_band),
    .trim_i         (trim_code),
    .count_i        (count)
  );

  // duty-cycle correctors of the output buffers, held at their centre while the oscillator is off
  logic [4:0] dcc_count_q;

  assign dcc_on = en && !dcc_hold;

  always_ff @(posedge cfg_clk or negedge rst_q) begin
    if (!rst_q)                             dcc_count_q <= '0;
    else if (!dcc_on)                       dcc_count_q <= '0;
    else if (dcc_count_q != DccReadyCycles) dcc_count_q <= dcc_count_q + 5'd1;
  end

  // ready is a count of control cycles with dcc_on high, and no duty is sensed behind it
  assign dcc_ready = dcc_on && dcc_count_q == DccReadyCycles;

  // lock pin, cleared at once by the watchdog, because the 50 MHz logic stops with the reference, and
  // by the gray count stalled or fast. Both clears release only once lock_held is low, so D is 0 then.
  logic lock_clear_n;

  assign lock_clear_n = rst_q && !ref_missing && !gray_clear;

  always_ff @(posedge cfg_clk or negedge lock_clear_n) begin
    if (!lock_clear_n) lock <= 1'b0;
    else               lock <= lock_held;
  end

  assign band      = manual_mode ? band_override : search_band;
  assign trim      = manual_mode ? trim_override : trim_code;
  assign force_sel = force_mid ? ForceMid : trim_force_sel;

endmodule
