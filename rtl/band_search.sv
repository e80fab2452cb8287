module band_search #(
  parameter int unsigned Target     = 1024,
  parameter int unsigned EdgeMargin = 4,
  parameter int unsigned Settle     = 2
) (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        run_i,
  output logic        meas_start_o,
  input  logic        meas_done_i,
  input  logic [11:0] count_i,
  input  logic        illegal_i,
  input  logic        stopped_i,
  output logic [3:0]  band_o,
  output logic        done_o,
  output logic        edge_fail_o,
  output logic        invalid_o
);

  typedef enum logic [2:0] {
    Idle, Settling, Measuring, Step, Pick, Done
  } state_e;

  state_e      state_q;
  logic [3:0]  result_q, bit_q;
  logic        extra_q;
  logic [15:0] measured_q;
  logic [11:0] counts_q [16];
  logic [1:0]  settle_q;

  function automatic logic [11:0] distance(logic [11:0] count);
    return count > 12'(Target) ? count - 12'(Target) : 12'(Target) - count;
  endfunction

  logic [3:0]  neighbour;
  logic [3:0]  kept;
  assign neighbour = result_q + 4'd1;
  assign kept      = counts_q[band_o] > 12'(Target) ? band_o : result_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q      <= Idle;
      result_q     <= '0;
      bit_q        <= '0;
      extra_q      <= 1'b0;
      measured_q   <= '0;
      settle_q     <= '0;
      band_o       <= 4'd8;
      meas_start_o <= 1'b0;
      done_o       <= 1'b0;
      edge_fail_o  <= 1'b0;
      invalid_o    <= 1'b0;
      for (int i = 0; i < 16; i++) counts_q[i] <= '0;
    end else begin
      meas_start_o <= 1'b0;
      invalid_o    <= 1'b0;
      if (!run_i) begin
        state_q     <= Idle;
        done_o      <= 1'b0;
        edge_fail_o <= 1'b0;
      end else begin
        unique case (state_q)
          Idle: begin
            result_q   <= '0;
            bit_q      <= 4'd8;
            extra_q    <= 1'b0;
            measured_q <= '0;
            band_o     <= 4'd8;
            settle_q   <= 2'(Settle);
            state_q    <= Settling;
          end

          Settling: begin
            if (settle_q == '0) begin
              meas_start_o <= 1'b1;
              state_q      <= Measuring;
            end else begin
              settle_q <= settle_q - 2'd1;
            end
          end

          Measuring: begin
            if (meas_done_i) begin
              if (illegal_i || stopped_i) begin
                invalid_o <= 1'b1;
                state_q   <= Idle;
              end else begin
                counts_q[band_o]   <= count_i;
                measured_q[band_o] <= 1'b1;
                state_q            <= Step;
              end
            end
          end

          // successive approximation: keep a bit while the band still counts above the target
          Step: begin
            if (extra_q) begin
              state_q <= Pick;
            end else begin
              result_q <= kept;
              if (bit_q == 4'd1) begin
                state_q <= Pick;
              end else begin
                bit_q    <= bit_q >> 1;
                band_o   <= kept | (bit_q >> 1);
                settle_q <= 2'(Settle);
                state_q  <= Settling;
              end
            end
          end

          // the nearer of the last band above the target and its neighbour below
          Pick: begin
            if (!measured_q[result_q]) begin
              band_o   <= result_q;
              extra_q  <= 1'b1;
              settle_q <= 2'(Settle);
              state_q  <= Settling;
            end else if (counts_q[result_q] <= 12'(Target)) begin
              band_o      <= result_q;
              edge_fail_o <= distance(counts_q[result_q]) > 12'(EdgeMargin);
              done_o      <= 1'b1;
              state_q     <= Done;
            end else if (result_q == 4'd15) begin
              band_o      <= result_q;
              edge_fail_o <= distance(counts_q[result_q]) > 12'(EdgeMargin);
              done_o      <= 1'b1;
              state_q     <= Done;
            end else if (!measured_q[neighbour]) begin
              band_o   <= neighbour;
              extra_q  <= 1'b1;
              settle_q <= 2'(Settle);
              state_q  <= Settling;
            end else begin
              band_o  <= distance(counts_q[neighbour]) < distance(counts_q[result_q]) ? neighbour
                                                                                     : result_q;
              done_o  <= 1'b1;
              state_q <= Done;
            end
          end

          Done: ;

          default: state_q <= Idle;
        endcase
      end
    end
  end

endmodule
