module startup_seq #(
  parameter int unsigned StartCycles = 20,
  parameter int unsigned ForceCycles = 15
) (
  input  logic       clk_i,
  input  logic       rst_ni,
  input  logic       enable_i,
  input  logic       restart_i,
  input  logic       manual_i,
  // band search
  output logic       search_run_o,
  input  logic       search_done_i,
  input  logic       search_edge_fail_i,
  input  logic       search_invalid_i,
  // pump trim
  output logic       trim_run_o,
  input  logic       trim_done_i,
  input  logic       trim_saturated_i,
  input  logic       trim_invalid_i,
  // lock detector
  output logic       lock_run_o,
  input  logic       lock_i,
  input  logic       lost_i,
  input  logic       lock_invalid_i,
  input  logic       timeout_i,
  input  logic       lock_kept_i,
  // window flags of the last answer
  input  logic       illegal_i,
  // the reference watchdog
  input  logic       ref_return_i,
  // analog controls
  output logic       en_o,
  output logic       force_o,
  output logic       force_mid_o,
  output logic       manual_o,
  output logic       lock_o,
  output logic       cal_fail_o,
  output logic       loss_of_lock_o,
  output logic       ref_stopped_o,
  output logic [2:0] cause_o,
  output logic [1:0] restarts_o,
  output logic [3:0] state_o
);

  typedef enum logic [3:0] {
    Idle, Start, ForceMid, Search, Trim, Track, Manual, Fail
  } state_e;

  // cause of a restart or of cal_fail
  localparam logic [2:0] CauseNone      = 3'd0;
  localparam logic [2:0] CauseEdgeBand  = 3'd1;
  localparam logic [2:0] CauseTrim      = 3'd2;
  localparam logic [2:0] CauseNoLock    = 3'd3;
  localparam logic [2:0] CauseLossLock  = 3'd4;
  localparam logic [2:0] CauseStopped   = 3'd5;
  localparam logic [2:0] CauseIllegal   = 3'd6;
  localparam logic [2:0] CauseReference = 3'd7;

  state_e     state_q;
  logic [4:0] wait_q;

  // restart requests of this cycle, one cause each
  logic       restart;
  logic [2:0] cause;

  always_comb begin
    restart = 1'b0;
    cause   = CauseNone;
    unique case (state_q)
      Search: if (search_invalid_i) begin
        restart = 1'b1;
        cause   = illegal_i ? CauseIllegal : CauseStopped;
      end
      Trim: if (trim_invalid_i) begin
        restart = 1'b1;
        cause   = illegal_i ? CauseIllegal : CauseStopped;
      end
      Track: begin
        if (lock_invalid_i) begin
          restart = 1'b1;
          cause   = illegal_i ? CauseIllegal : CauseStopped;
        end else if (lost_i) begin
          restart = 1'b1;
          cause   = CauseLossLock;
        end else if (timeout_i) begin
          restart = 1'b1;
          cause   = CauseNoLock;
        end
      end
      default: ;
    endcase
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q        <= Idle;
      wait_q         <= '0;
      cal_fail_o     <= 1'b0;
      loss_of_lock_o <= 1'b0;
      cause_o        <= CauseNone;
      restarts_o     <= '0;
    end else if (!enable_i) begin
      state_q <= Idle;
    end else if (manual_i) begin
      state_q <= Manual;
    end else if (restart_i) begin
      cal_fail_o     <= 1'b0;
      loss_of_lock_o <= 1'b0;
      cause_o        <= CauseNone;
      restarts_o     <= '0;
      wait_q         <= 5'(StartCycles);
      state_q        <= Start;
    end else if (ref_return_i) begin
      // a reference stop restarts the calibration without counting, and waits out a start or a failure
      if (state_q == ForceMid || state_q == Search || state_q == Trim || state_q == Track) begin
        cause_o        <= CauseReference;
        loss_of_lock_o <= loss_of_lock_o | lock_o;
        wait_q         <= 5'(ForceCycles);
        state_q        <= ForceMid;
      end
    end else if (restart) begin
      cause_o        <= cause;
      loss_of_lock_o <= loss_of_lock_o | lost_i;
      if (restarts_o == 2'd2) begin
        restarts_o <= 2'd3;
        cal_fail_o <= 1'b1;
        state_q    <= Fail;
      end else begin
        restarts_o <= restarts_o + 2'd1;
        wait_q     <= 5'(ForceCycles);
        state_q    <= ForceMid;
      end
    end else begin
      unique case (state_q)
        Idle, Manual: begin
          wait_q  <= 5'(StartCycles);
          state_q <= Start;
        end

        Start: begin
          if (wait_q == '0) begin
            wait_q  <= 5'(ForceCycles);
            state_q <= ForceMid;
          end else begin
            wait_q <= wait_q - 5'd1;
          end
        end

        ForceMid: begin
          if (wait_q == '0) state_q <= Search;
          else              wait_q  <= wait_q - 5'd1;
        end

        Search: begin
          if (search_done_i) begin
            if (search_edge_fail_i) begin
              cal_fail_o <= 1'b1;
              cause_o    <= CauseEdgeBand;
              state_q    <= Fail;
            end else begin
              state_q <= Trim;
            end
          end
        end

        Trim: begin
          if (trim_done_i) begin
            if (trim_saturated_i) begin
              cal_fail_o <= 1'b1;
              cause_o    <= CauseTrim;
              state_q    <= Fail;
            end else begin
              state_q <= Track;
            end
          end
        end

        Track: if (lock_kept_i) restarts_o <= '0;

        Fail: ;

        default: state_q <= Idle;
      endcase
    end
  end

  // stop flag, kept until a restart from the register
  logic rearm_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      ref_stopped_o <= 1'b0;
      rearm_q       <= 1'b0;
    end else begin
      rearm_q <= ref_return_i;
      if (ref_return_i)                            ref_stopped_o <= 1'b1;
      else if (enable_i && !manual_i && restart_i) ref_stopped_o <= 1'b0;
    end
  end

  assign en_o         = state_q != Idle;
  assign force_o      = state_q == ForceMid || state_q == Search || state_q == Trim;
  assign force_mid_o  = state_q == ForceMid || state_q == Search;
  assign search_run_o = state_q == Search;
  assign trim_run_o   = state_q == Trim;
  // a manual loop starts its lock detection again after a reference stop
  assign lock_run_o   = (state_q == Track || state_q == Manual) && !rearm_q;
  assign manual_o     = state_q == Manual;
  assign lock_o       = lock_i && lock_run_o && !cal_fail_o;
  assign state_o      = state_q;

endmodule
