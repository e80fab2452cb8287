module lock_detect #(
  parameter int unsigned Target   = 512,
  parameter int unsigned Patience = 64
) (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        run_i,
  output logic        meas_start_o,
  input  logic        meas_done_i,
  input  logic [11:0] count_i,
  input  logic        illegal_i,
  input  logic        stopped_i,
  input  logic        settled_i,
  input  logic        slipped_i,
  output logic        lock_o,
  output logic        lost_o,
  output logic        invalid_o,
  output logic        timeout_o,
  output logic        kept_o
);

  typedef enum logic [1:0] {
    Idle, Measuring, Judge
  } state_e;

  state_e      state_q;
  logic [1:0]  good_q;
  logic [6:0]  windows_q, held_q;
  logic [11:0] count_q;
  logic        bad_q, settled_q, slipped_q;

  logic [11:0] offset;
  logic        near, far;
  assign offset = count_q > 12'(Target) ? count_q - 12'(Target) : 12'(Target) - count_q;
  assign near   = offset <= 12'd1;
  assign far    = offset > 12'd2;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q      <= Idle;
      good_q       <= '0;
      windows_q    <= '0;
      held_q       <= '0;
      count_q      <= '0;
      bad_q        <= 1'b0;
      settled_q    <= 1'b0;
      slipped_q    <= 1'b0;
      lock_o       <= 1'b0;
      lost_o       <= 1'b0;
      invalid_o    <= 1'b0;
      timeout_o    <= 1'b0;
      kept_o       <= 1'b0;
      meas_start_o <= 1'b0;
    end else begin
      meas_start_o <= 1'b0;
      lost_o       <= 1'b0;
      invalid_o    <= 1'b0;
      timeout_o    <= 1'b0;
      kept_o       <= 1'b0;
      if (!run_i) begin
        state_q   <= Idle;
        good_q    <= '0;
        windows_q <= '0;
        held_q    <= '0;
        lock_o    <= 1'b0;
      end else begin
        unique case (state_q)
          Idle: begin
            meas_start_o <= 1'b1;
            state_q      <= Measuring;
          end

          Measuring: begin
            if (meas_done_i) begin
              count_q   <= count_i;
              bad_q     <= illegal_i | stopped_i;
              settled_q <= settled_i;
              slipped_q <= slipped_i;
              state_q   <= Judge;
            end
          end

          // lock needs the phase held beside the fb edge as well as the count, because a loop whose
          // vco cannot reach the target still counts 511 or 512 while it slips a cycle every few us
          Judge: begin
            meas_start_o <= 1'b1;
            state_q      <= Measuring;
            if (bad_q) begin
              invalid_o <= 1'b1;
              lost_o    <= lock_o;
              lock_o    <= 1'b0;
              good_q    <= '0;
            end else if (near && !slipped_q) begin
              good_q <= good_q == 2'd2 ? good_q : good_q + 2'd1;
              if (good_q != '0 && settled_q) lock_o <= 1'b1;
            end else begin
              good_q <= '0;
              if (far || slipped_q) begin
                lost_o <= lock_o;
                lock_o <= 1'b0;
              end
            end
            if (!lock_o && windows_q != 7'(Patience)) begin
              windows_q <= windows_q + 7'd1;
              timeout_o <= windows_q == 7'(Patience - 1);
            end

            // lock held for Patience windows in a row
            if (!lock_o || bad_q || far || slipped_q) begin
              held_q <= '0;
            end else if (held_q != 7'(Patience)) begin
              held_q <= held_q + 7'd1;
              kept_o <= held_q == 7'(Patience - 1);
            end
          end

          default: state_q <= Idle;
        endcase
      end
    end
  end

endmodule
