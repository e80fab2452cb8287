`timescale 1ns / 1fs

module dcc_test;

  floqtx_model u_model ();

  localparam logic [2:0] AddrControl = 3'd0;
  localparam logic [2:0] AddrTrimOut = 3'd5;
  localparam logic [7:0] ControlRun  = 8'h01;
  localparam logic [7:0] ControlHold = 8'h09;
  localparam logic [7:0] ControlOff  = 8'h00;
  localparam int         ReadyBit    = 6;
  localparam int         Cycles      = 32;

  function automatic int level(logic value);
    return value === 1'b1 ? 1 : value === 1'b0 ? 0 : -1;
  endfunction

  // dcc_on high while the oscillator is off, over the whole run
  int on_without_en = 0;

  always @(posedge u_model.dcc_on) if (u_model.en !== 1'b1) on_without_en++;
  always @(negedge u_model.en) #0.001 if (u_model.dcc_on !== 1'b0) on_without_en++;

  // levels in each cfg_clk cycle from a control write, cycle 0 being the one after the write edge
  localparam int On    = 0;
  localparam int En    = 1;
  localparam int Ready = 2;

  int levels [3][Cycles];

  // the write returns in cycle 0 with the trim result register addressed
  task automatic write_control(logic [7:0] data);
    @(negedge u_model.cfg_clk);
    u_model.reg_addr  = AddrControl;
    u_model.reg_wdata = data;
    u_model.reg_we    = 1'b1;
    @(negedge u_model.cfg_clk);
    u_model.reg_we   = 1'b0;
    u_model.reg_addr = AddrTrimOut;
  endtask

  // the read port shows a cycle's dcc_ready one cycle later
  task automatic sample();
    for (int n = 0; n < Cycles; n++) begin
      levels[On][n] = level(u_model.dcc_on);
      levels[En][n] = level(u_model.en);
      @(negedge u_model.cfg_clk);
      levels[Ready][n] = level(u_model.reg_rdata[ReadyBit]);
    end
  endtask

  function automatic int first(int signal, int value);
    for (int n = 0; n < Cycles; n++) if (levels[signal][n] == value) return n;
    return -1;
  endfunction

  // a start of -1 (the change never came) counts every cycle
  function automatic int count_not(int signal, int value, int from);
    int count = 0;
    if (from < 0) return Cycles;
    for (int n = from; n < Cycles; n++) if (levels[signal][n] != value) count++;
    return count;
  endfunction

  initial begin
    int rise, fall;

    wait (u_model.t_lock >= 0);
    repeat (8) @(negedge u_model.cfg_clk);
    u_model.reg_addr = AddrTrimOut;
    repeat (2) @(negedge u_model.cfg_clk);
    $display("dcc_locked_on = %0d", level(u_model.dcc_on));
    $display("dcc_locked_ready = %0d", level(u_model.reg_rdata[ReadyBit]));

    // held
    write_control(ControlHold);
    sample();
    $display("dcc_hold_on_high = %0d", count_not(On, 0, 0));
    $display("dcc_hold_ready_high = %0d", count_not(Ready, 0, 0));

    // released
    write_control(ControlRun);
    sample();
    rise = first(On, 1);
    $display("dcc_release_on_cycles = %0d", rise);
    $display("dcc_release_on_drops = %0d", count_not(On, 1, rise));
    rise = first(Ready, 1);
    $display("dcc_release_ready_cycles = %0d", rise);
    $display("dcc_release_ready_drops = %0d", count_not(Ready, 1, rise));

    // oscillator off with the corrector not held
    write_control(ControlOff);
    sample();
    fall = first(En, 0);
    $display("dcc_off_en_cycles = %0d", fall);
    $display("dcc_off_on_high = %0d", count_not(On, 0, fall));
    $display("dcc_off_ready_high = %0d", count_not(Ready, 0, fall));
    $display("dcc_on_without_en = %0d", on_without_en);
    $display("dcc_done = 1");
  end

endmodule
