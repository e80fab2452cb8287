module regs (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic [2:0]  addr_i,
  input  logic [7:0]  wdata_i,
  input  logic        we_i,
  output logic [7:0]  rdata_o,
  // control and overrides
  output logic        enable_o,
  output logic        restart_o,
  output logic        manual_o,
  output logic        dcc_hold_o,
  output logic [3:0]  band_o,
  output logic [4:0]  trim_o,
  // status and results
  input  logic        lock_i,
  input  logic        loss_of_lock_i,
  input  logic        cal_fail_i,
  input  logic        ref_stopped_i,
  input  logic        dcc_ready_i,
  input  logic [3:0]  cause_i,
  input  logic [1:0]  restarts_i,
  input  logic [3:0]  state_i,
  input  logic [3:0]  band_i,
  input  logic [4:0]  trim_i,
  input  logic [11:0] count_i
);

  localparam logic [2:0] AddrControl  = 3'd0;
  localparam logic [2:0] AddrBand     = 3'd1;
  localparam logic [2:0] AddrTrim     = 3'd2;
  localparam logic [2:0] AddrStatus   = 3'd3;
  localparam logic [2:0] AddrBandOut  = 3'd4;
  localparam logic [2:0] AddrTrimOut  = 3'd5;
  localparam logic [2:0] AddrCountLow = 3'd6;
  localparam logic [2:0] AddrCountHi  = 3'd7;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      enable_o   <= 1'b1;
      restart_o  <= 1'b0;
      manual_o   <= 1'b0;
      dcc_hold_o <= 1'b0;
      band_o     <= 4'd8;
      trim_o     <= 5'd12;
    end else begin
      restart_o <= 1'b0;
      if (we_i) begin
        unique case (addr_i)
          AddrControl: begin
            enable_o   <= wdata_i[0];
            restart_o  <= wdata_i[1];
            manual_o   <= wdata_i[2];
            dcc_hold_o <= wdata_i[3];
          end
          AddrBand: band_o <= wdata_i[3:0];
          AddrTrim: trim_o <= wdata_i[4:0];
          default: ;
        endcase
      end
    end
  end

  logic       unused_wdata;
  logic [7:0] rdata;

  assign unused_wdata = ^wdata_i[7:5];

  always_comb begin
    unique case (addr_i)
      AddrControl:  rdata = {4'd0, dcc_hold_o, manual_o, 1'b0, enable_o};
      AddrBand:     rdata = {4'd0, band_o};
      AddrTrim:     rdata = {3'd0, trim_o};
      AddrStatus:   rdata = {1'b0, cause_i, cal_fail_i, loss_of_lock_i, lock_i};
      AddrBandOut:  rdata = {state_i, band_i};
      AddrTrimOut:  rdata = {ref_stopped_i, dcc_ready_i, 1'b0, trim_i};
      AddrCountLow: rdata = count_i[7:0];
      AddrCountHi:  rdata = {2'd0, restarts_i, count_i[11:8]};
      default:      rdata = '0;
    endcase
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) rdata_o <= '0;
    else         rdata_o <= rdata;
  end

endmodule
