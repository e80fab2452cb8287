`timescale 1ns / 1fs

// johnson /8 of the /16, clocked once every four vco cycles (after the cml /2 and the toggle stage)
module div16_model (
  input  logic       clk,
  input  logic       stop,
  output logic [3:0] fb_phase,
  output logic       fb
);

  real        tcq_ns  = 0.0;
  real        skew_ns = 0.0;
  bit         correct = 1'b1;
  logic [3:0] state   = 4'b0000;

  // self-correcting first stage: leaves every illegal state within three clocks
  function automatic logic first_stage(logic [3:0] q, bit correcting);
    if (!correcting) return ~q[3];
    return ~q[3] & ((~q[1] & ~q[2]) | (q[0] & q[1]));
  endfunction

  initial fb_phase = state;

  always @(posedge clk) begin
    if (!stop) begin
      state = {state[2:0], first_stage(state, correct)};
      for (int i = 0; i < 4; i++) fb_phase[i] <= #(tcq_ns + i * skew_ns) state[i];
    end
  end

  assign fb = fb_phase[3];

endmodule
