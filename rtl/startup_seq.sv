module startup_seq #(
  parameter int unsigned StartCycles = 20,
  parameter int unsigned ForceCycles = 15,
  parameter int unsigned PersistCycles = 100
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
  // window flags of the last answer, and the gray count stalled or fast now
  input  logic       illegal_i,
  input  logic       off_rate_i,
  input  logic       gray_off_i,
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
  output logic [3:0] cause_o,
  output logic [1:0] restarts_o,
  output logic [3:0] state_o
);

  typedef enum logic [3:0] {
    Idle, Start, ForceMid, Search, Trim, Track, Manual, Fail
  } state_e;

  // cause of a restart or of cal_fail
  localparam logic [3:0] CauseNone      = 4'd0;
  localparam logic [3:0] CauseEdgeBand  = 4'd1;
  localparam logic [3:0] CauseTrim      = 4'd2;
  localparam logic [3:0] CauseNoLock    = 4'd3;
  localparam logic [3:0] CauseLossLock  = 4'd4;
  localparam logic [3:0] CauseStopped   = 4'd5;
  localparam logic [3:0] CauseIllegal   = 4'd6;
  localparam logic [3:0] CauseReference = 4'd7;
  localparam logic [3:0] CauseRate      = 4'd8;

  state_e     state_q;
  logic [4:0] wait_q;

  // After a restart for a stopped divider or a wrong rate the sequencer holds at the mid level until the
  // gray count has run at the reference's rate for ForceCycles, so that one event counts once. A hold
  // of PersistCycles counts as the next restart, so a part that never runs still reaches cal_fail.
  // The flag is not steady at 2x, since a vco slightly below twice the target skips an fb edge now
  // and then, so each flag starts the count of ForceCycles again.
  logic       held_q;
  logic [6:0] persist_q;
  logic       persisted;

  assign persisted = state_q == ForceMid && held_q && persist_q == 7'(PersistCycles - 1);

  // restart requests of this cycle, one cause each
  logic       restart;
  logic [3:0] cause, invalid_cause;

  assign invalid_cause = illegal_i ? CauseIllegal : off_rate_i ? CauseRate : CauseStopped;

  always_comb begin
    restart = 1'b0;
    cause   = CauseNone;
    unique case (state_q)
      ForceMid: if (persisted) begin
        restart = 1'b1;
        cause   = cause_o;
      end
      Search: if (search_invalid_i) begin
        restart = 1'b1;
        cause   = invalid_cause;
      end
      Trim: if (trim_invalid_i) begin
        restart = 1'b1;
        cause   = invalid_cause;
      end
      Track: begin
        if (lock_invalid_i) begin
          restart = 1'b1;
          cause   = invalid_cause;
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
      held_q         <= 1'b0;
    end else if (!enable_i) begin
      state_q <= Idle;
      held_q  <= 1'b0;
    end else if (manual_i) begin
      state_q <= Manual;
      held_q  <= 1'b0;
    end else if (restart_i) begin
      cal_fail_o     <= 1'b0;
      loss_of_lock_o <= 1'b0;
      cause_o        <= CauseNone;
      restarts_o     <= '0;
      held_q         <= 1'b0;
      wait_q         <= 5'(StartCycles);
      state_q        <= Start;
    end else if (ref_return_i) begin
      // a reference stop restarts the calibration without counting, and waits out a start or a failure
      if (state_q == ForceMid || state_q == Search || state_q == Trim || state_q == Track) begin
        cause_o        <= CauseReference;
        loss_of_lock_o <= loss_of_lock_o | lock_o;
        held_q         <= 1'b0;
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
        held_q     <= cause == CauseStopped || cause == CauseRate;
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
          if (held_q && gray_off_i) begin
            wait_q <= 5'(ForceCycles);
          end else if (wait_q == '0) begin
            held_q  <= 1'b0;
            state_q <= Search;
          end else begin
            wait_q <= wait_q - 5'd1;
          end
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

  // cycles of the hold
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni)                                          persist_q <= '0;
    else if (state_q != ForceMid || !held_q || persisted) persist_q <= '0;
    else                                                  persist_q <= persist_q + 7'd1;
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
