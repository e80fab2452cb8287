`timescale 1ns / 1ps

module reset_test;

  logic       ref_clk = 1'b0;
  logic       rst_n;
  logic       fb      = 1'b0;
  logic [3:0] fb_phase = 4'b0000;
  logic [2:0] reg_addr = 3'd3;
  logic [7:0] reg_wdata = 8'd0;
  logic       reg_we = 1'b0;

  logic       en, force_en, dcc_on, lock, cfg_clk;
  logic [3:0] band;
  logic [4:0] trim;
  logic [1:0] force_sel;
  logic [7:0] reg_rdata;

  floqtx_logic dut (
    .ref_clk   (ref_clk),
    .rst_n     (rst_n),
    .fb        (fb),
    .fb_phase  (fb_phase),
    .en        (en),
    .band      (band),
    .trim      (trim),
    .force_en  (force_en),
    .force_sel (force_sel),
    .dcc_on    (dcc_on),
    .lock      (lock),
    .cfg_clk   (cfg_clk),
    .reg_addr  (reg_addr),
    .reg_wdata (reg_wdata),
    .reg_we    (reg_we),
    .reg_rdata (reg_rdata)
  );

  always #2.5 ref_clk = ~ref_clk;

  logic [23:0] outputs;
  assign outputs = {en, band, trim, force_en, force_sel, dcc_on, lock, cfg_clk, reg_rdata};

  function automatic int unknown_bits(logic [23:0] value);
    int count = 0;
    foreach (value[i]) if (value[i] !== 1'b0 && value[i] !== 1'b1) count++;
    return count;
  endfunction

  // outputs read in reset, before any clock edge and after some, then after the release
  int during_reset, after_clocks, after_release;

  // reset asserted before the first clock edge, from the unknown power-up level
  initial begin
    #0.5;
    rst_n = 1'b0;
    #0.5;
    during_reset = unknown_bits(outputs);
    #40;
    after_clocks = unknown_bits(outputs);
    @(negedge ref_clk);
    rst_n = 1'b1;
    repeat (40) @(negedge ref_clk);
    after_release = unknown_bits(outputs);
    $display("unknown_in_reset = %0d", during_reset);
    $display("unknown_after_clocks = %0d", after_clocks);
    $display("unknown_after_release = %0d", after_release);
    $display("unknown_outputs = %0d", during_reset + after_clocks + after_release);
    $finish;
  end

endmodule
