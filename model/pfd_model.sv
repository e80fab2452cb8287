`timescale 1ns / 1fs

// tri-state pfd; both outputs clear one reset delay after the later edge
module pfd_model (
  input  logic ref_clk,
  input  logic fb,
  output logic up,
  output logic dn
);

  real reset_ns = 0.2;

  initial begin
    up = 1'b0;
    dn = 1'b0;
  end

  always @(posedge ref_clk) up = 1'b1;
  always @(posedge fb)      dn = 1'b1;

  always @(posedge up or posedge dn) begin
    if (up && dn) begin
      up <= #(reset_ns) 1'b0;
      dn <= #(reset_ns) 1'b0;
    end
  end

endmodule
