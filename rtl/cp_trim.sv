module cp_trim #(
  // icp x kvco of 600 uA x 220 MHz/V in 20 uA steps times counts over the 0.44 V forced span
  parameter int unsigned TargetProduct = 929,
  // the products that give a 4 and a 6 MHz loop on the design's filter
  parameter int unsigned ProductLow    = 727,
  parameter int unsigned ProductHigh   = 1117,
  parameter int unsigned Settle        = 15
) (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        run_i,
  output logic        meas_start_o,
  input  logic        meas_done_i,
  input  logic [11:0] count_i,
  input  logic        illegal_i,
  input  logic        stopped_i,
  output logic [1:0]  force_sel_o,
  output logic [4:0]  trim_o,
  output logic [7:0]  gain_o,
  output logic        done_o,
  output logic        saturated_o,
  output logic        invalid_o
);

  localparam logic [1:0] ForceLo = 2'b00;
  localparam logic [1:0] ForceHi = 2'b10;

  typedef enum logic [2:0] {
    Idle, SettleLo, MeasureLo, SettleHi, MeasureHi, Search, Round, Done
  } state_e;

  state_e      state_q;
  logic [4:0]  settle_q;
  logic [11:0] count_lo_q, count_hi_q;

  // largest code whose current times the gain stays under the target, one bit a cycle
  logic [12:0] gain;
  logic [4:0]  code_q, bit_q;
  logic [4:0]  trial;
  logic [17:0] below, above, trial_product;

  assign gain          = {1'b0, count_hi_q} - {1'b0, count_lo_q};
  assign trial         = code_q | bit_q;
  assign trial_product = 18'(gain) * 18'(8 + 32'(trial));
  assign below         = 18'(TargetProduct) - 18'(gain) * 18'(8 + 32'(code_q));
  assign above         = 18'(gain) * 18'(9 + 32'(code_q)) - 18'(TargetProduct);

  logic unusable;
  assign unusable = gain[12] || gain == '0 || gain > 13'd255;

  // code_q leaves the target above or on it, unless even code 0 overshoots
  logic [4:0]  chosen;
  logic [17:0] end_product;

  always_comb begin
    if (18'(gain) * 18'd8 > 18'(TargetProduct)) chosen = '0;
    else if (code_q != 5'd31 && above < below)  chosen = code_q + 5'd1;
    else                                        chosen = code_q;
  end

  assign end_product = 18'(gain) * 18'(8 + 32'(chosen));

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q      <= Idle;
      settle_q     <= '0;
      count_lo_q   <= '0;
      count_hi_q   <= '0;
      code_q       <= '0;
      bit_q        <= '0;
      force_sel_o  <= ForceLo;
      trim_o       <= 5'd12;
      gain_o       <= '0;
      meas_start_o <= 1'b0;
      done_o       <= 1'b0;
      saturated_o  <= 1'b0;
      invalid_o    <= 1'b0;
    end else begin
      meas_start_o <= 1'b0;
      invalid_o    <= 1'b0;
      if (!run_i) begin
        state_q     <= Idle;
        done_o      <= 1'b0;
        saturated_o <= 1'b0;
      end else begin
        unique case (state_q)
          Idle: begin
            force_sel_o <= ForceLo;
            settle_q    <= 5'(Settle);
            state_q     <= SettleLo;
          end

          SettleLo, SettleHi: begin
            if (settle_q == '0) begin
              meas_start_o <= 1'b1;
              if (state_q == SettleLo) state_q <= MeasureLo;
              else                     state_q <= MeasureHi;
            end else begin
              settle_q <= settle_q - 5'd1;
            end
          end

          MeasureLo: begin
            if (meas_done_i) begin
              if (illegal_i || stopped_i) begin
                invalid_o <= 1'b1;
                state_q   <= Idle;
              end else begin
                count_lo_q  <= count_i;
                force_sel_o <= ForceHi;
                settle_q    <= 5'(Settle);
                state_q     <= SettleHi;
              end
            end
          end

          MeasureHi: begin
            if (meas_done_i) begin
              if (illegal_i || stopped_i) begin
                invalid_o <= 1'b1;
                state_q   <= Idle;
              end else begin
                count_hi_q <= count_i;
                code_q     <= '0;
                bit_q      <= 5'd16;
                state_q    <= Search;
              end
            end
          end

          Search: begin
            if (unusable) begin
              saturated_o <= 1'b1;
              done_o      <= 1'b1;
              state_q     <= Done;
            end else begin
              if (trial_product <= 18'(TargetProduct)) code_q <= trial;
              bit_q <= bit_q >> 1;
              if (bit_q == 5'd1) state_q <= Round;
            end
          end

          // an end code saturates only where it leaves the loop outside 4 to 6 MHz
          Round: begin
            gain_o      <= gain[7:0];
            done_o      <= 1'b1;
            state_q     <= Done;
            trim_o      <= chosen;
            saturated_o <= end_product < 18'(ProductLow) || end_product > 18'(ProductHigh);
          end

          Done: ;

          default: state_q <= Idle;
        endcase
      end
    end
  end

endmodule
