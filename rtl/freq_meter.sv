module freq_meter #(
  parameter int unsigned SettleCycles = 256,
  parameter int unsigned SlipCycles   = 8
) (
  input  logic        ref_clk,
  input  logic        cfg_clk,
  input  logic        rst_ni,
  input  logic        publish_ok_i,
  input  logic        lock_i,
  input  logic        fb,
  input  logic        fb_rst_ni,
  input  logic [3:0]  fb_phase,
  input  logic        stop_toggle_i,
  input  logic        start_i,
  input  logic [1:0]  length_i,
  output logic        done_o,
  output logic [11:0] count_o,
  output logic        illegal_o,
  output logic        stopped_o,
  output logic        off_rate_o,
  output logic        lock_clear_o,
  output logic        gray_off_o,
  output logic        settled_o,
  output logic        slipped_o,
  output logic        ref_return_o
);

  // window request and answer, numbered so that a late answer is never taken for a new window
  logic [1:0] req_id_q, ack_id_q, ack_seen_q;
  logic [1:0] length_q;

  always_ff @(posedge cfg_clk or negedge rst_ni) begin
    if (!rst_ni) begin
      req_id_q   <= '0;
      length_q   <= '0;
      ack_seen_q <= '0;
    end else begin
      ack_seen_q <= ack_id_q;
      if (start_i) begin
        req_id_q <= req_id_q + 2'd1;
        length_q <= length_i;
      end
    end
  end

  assign done_o = (ack_id_q != ack_seen_q) && (ack_id_q == req_id_q);

  // gray count of fb, a check for a stopped divider and for a wrong rate
  logic [1:0] gray_q;

  always_ff @(posedge fb or negedge fb_rst_ni) begin
    if (!fb_rst_ni) gray_q <= 2'b00;
    else            gray_q <= {gray_q[0], ~gray_q[1]};
  end

  // two flops against metastability. fb_phase is a johnson code and changes one bit at a time, so a
  // sample taken while a bit switches reads the state before or after it, one state (four vco cycles)
  // apart. At lock the reference edge sits on the fb edge, where bit 3 switches, and either value of
  // that bit reads one of the two states beside the edge.
  logic [3:0] phase_meta_q, phase_q;
  logic [1:0] gray_meta_q, gray_sync_q, gray_prev_q;
  logic       stop_meta_q, stop_sync_q;

  always_ff @(posedge ref_clk or negedge rst_ni) begin
    if (!rst_ni) begin
      phase_meta_q <= '0;
      phase_q      <= '0;
      gray_meta_q  <= '0;
      gray_sync_q  <= '0;
      gray_prev_q  <= '0;
      stop_meta_q  <= 1'b0;
      stop_sync_q  <= 1'b0;
    end else begin
      phase_meta_q <= fb_phase;
      phase_q      <= phase_meta_q;
      gray_meta_q  <= gray_q;
      gray_sync_q  <= gray_meta_q;
      gray_prev_q  <= gray_sync_q;
      stop_meta_q  <= stop_toggle_i;
      stop_sync_q  <= stop_meta_q;
    end
  end

  // reference stops, passed on where a window's answer is published. The sample taken across a stop
  // reaches the window sum two edges after the return, when this toggle has already passed both
  // flops, so the sequencer sees the stop no later than any answer that holds that sample.
  logic stop_ref_q, stop_seen_q;

  always_ff @(posedge ref_clk or negedge rst_ni) begin
    if (!rst_ni)           stop_ref_q <= 1'b0;
    else if (publish_ok_i) stop_ref_q <= stop_sync_q;
  end

  always_ff @(posedge cfg_clk or negedge rst_ni) begin
    if (!rst_ni) stop_seen_q <= 1'b0;
    else         stop_seen_q <= stop_ref_q;
  end

  assign ref_return_o = stop_ref_q != stop_seen_q;

  // johnson code to state
  logic [2:0] state;
  logic       legal;

  always_comb begin
    legal = 1'b1;
    unique case (phase_q)
      4'b0000: state = 3'd0;
      4'b0001: state = 3'd1;
      4'b0011: state = 3'd2;
      4'b0111: state = 3'd3;
      4'b1111: state = 3'd4;
      4'b1110: state = 3'd5;
      4'b1100: state = 3'd6;
      4'b1000: state = 3'd7;
      default: begin
        state = 3'd0;
        legal = 1'b0;
      end
    endcase
  end

  // states advanced this cycle, unwrapped to 8 +- 4 from the johnson state alone
  logic [2:0] state_prev_q;
  logic [2:0] wrapped;
  logic [3:0] advance;

  assign wrapped = state - state_prev_q + 3'd4;
  assign advance = legal ? {1'b0, wrapped} + 4'd4 : 4'd0;

  always_ff @(posedge ref_clk or negedge rst_ni) begin
    if (!rst_ni)    state_prev_q <= '0;
    else if (legal) state_prev_q <= state;
  end

  // runs of samples beside the fb edge (0111 or 1111) and away from it. A run of 256 is needed for
  // lock, because a vco that misses the target by f stays beside the edge for 8/f us (f in MHz), so a
  // miss above 6.25 MHz never locks. Eight samples away mean a slip, because a locked loop holds its
  // phase within a few ps of the edge and a single disturbed sample must not drop lock.
  logic       beside;
  logic [8:0] near_run_q;
  logic [3:0] away_run_q;

  assign beside = phase_q == 4'b0111 || phase_q == 4'b1111;

  always_ff @(posedge ref_clk or negedge rst_ni) begin
    if (!rst_ni) begin
      near_run_q <= '0;
      away_run_q <= '0;
    end else if (beside) begin
      near_run_q <= near_run_q == 9'(SettleCycles) ? near_run_q : near_run_q + 9'd1;
      away_run_q <= '0;
    end else begin
      near_run_q <= '0;
      away_run_q <= away_run_q == 4'(SlipCycles) ? away_run_q : away_run_q + 4'd1;
    end
  end

  // cycles in a row without a gray advance, kept across windows. A frozen johnson code reads as exactly
  // on frequency, and a vco within 50% of the target never holds the count for three cycles.
  logic [1:0] still_q;
  logic       advanced, stalled;

  assign advanced = gray_sync_q != gray_prev_q;
  assign stalled  = !advanced && still_q >= 2'd2;

  always_ff @(posedge ref_clk or negedge rst_ni) begin
    if (!rst_ni)       still_q <= '0;
    else if (advanced) still_q <= '0;
    else if (!stalled) still_q <= still_q + 2'd1;
  end

  // gray count's advance this cycle, 0 to 3
  logic [1:0] gray_step, step_prev_q;
  logic       fast;

  assign gray_step = {gray_sync_q[1], ^gray_sync_q} - {gray_prev_q[1], ^gray_prev_q};

  // Two cycles in a row with an advance of two or more need fb above 1.5 times the reference. At 1x a
  // sample on the fb edge reads 0 and 2 only in turn, because it lags the edge count by at most one.
  assign fast = gray_step[1] && step_prev_q[1];

  always_ff @(posedge ref_clk or negedge rst_ni) begin
    if (!rst_ni) step_prev_q <= '0;
    else         step_prev_q <= gray_step;
  end

  // The stalled or fast flag clears the lock pin at once and holds it until the sequencer's lock has
  // fallen, so that the pin cannot come back before the window is judged. The sequencer reads a copy
  // that changes only where cfg_clk does not rise.
  logic lock_ref_q, clear_q, clear_pub_q;

  always_ff @(posedge ref_clk or negedge rst_ni) begin
    if (!rst_ni) begin
      lock_ref_q  <= 1'b0;
      clear_pub_q <= 1'b0;
    end else begin
      lock_ref_q <= lock_i;
      if (publish_ok_i) clear_pub_q <= clear_q;
    end
  end

  // taken on the falling edge, half a cycle after the flags settle, which keeps a stop's lock fall
  // under 30 ns at every phase of the stop
  always_ff @(negedge ref_clk or negedge rst_ni) begin
    if (!rst_ni)              clear_q <= 1'b0;
    else if (stalled || fast) clear_q <= 1'b1;
    else if (!lock_ref_q)     clear_q <= 1'b0;
  end

  always_ff @(posedge cfg_clk or negedge rst_ni) begin
    if (!rst_ni) gray_off_o <= 1'b0;
    else         gray_off_o <= clear_pub_q;
  end

  assign lock_clear_o = clear_q;

  // window
  logic        busy_q, pending_q;
  logic [1:0]  id_q;
  logic [8:0]  left_q, moved_q;
  logic [7:0]  half_q;
  logic [11:0] sum_q;
  logic        bad_code_q, slip_q, stall_q, fast_q;
  logic [9:0]  gray_sum_q;
  logic [8:0]  cycles;
  logic        length_off, halted;

  always_comb begin
    unique case (length_q)
      2'd0:    cycles = 9'd64;
      2'd1:    cycles = 9'd128;
      default: cycles = 9'd256;
    endcase
  end

  // gray advance over the window against its length. 1x reads the length +-1, 2x twice it and 0.5x
  // half, and the search's bands, 13 % below to 16 % above the target, stay inside a quarter.
  assign length_off = gray_sum_q > {1'b0, cycles} + {3'd0, cycles[8:2]}
                      || gray_sum_q < {1'b0, cycles} - {3'd0, cycles[8:2]};

  // a stopped divider, which takes the place of a wrong rate
  assign halted = moved_q < {1'b0, half_q} || stall_q;

  always_ff @(posedge ref_clk or negedge rst_ni) begin
    if (!rst_ni) begin
      busy_q     <= 1'b0;
      pending_q  <= 1'b0;
      id_q       <= '0;
      left_q     <= '0;
      half_q     <= '0;
      moved_q    <= '0;
      sum_q      <= '0;
      bad_code_q <= 1'b0;
      slip_q     <= 1'b0;
      stall_q    <= 1'b0;
      fast_q     <= 1'b0;
      gray_sum_q <= '0;
      ack_id_q   <= '0;
      count_o    <= '0;
      illegal_o  <= 1'b0;
      stopped_o  <= 1'b0;
      off_rate_o <= 1'b0;
      settled_o  <= 1'b0;
      slipped_o  <= 1'b0;
    end else if (busy_q) begin
      sum_q      <= sum_q + {8'd0, advance};
      bad_code_q <= bad_code_q | ~legal;
      slip_q     <= slip_q | away_run_q == 4'(SlipCycles);
      stall_q    <= stall_q | stalled;
      fast_q     <= fast_q | fast;
      gray_sum_q <= gray_sum_q + {8'd0, gray_step};
      moved_q    <= moved_q + {8'd0, advanced};
      left_q     <= left_q - 9'd1;
      if (left_q == 9'd1) begin
        busy_q    <= 1'b0;
        pending_q <= 1'b1;
      end
    end else if (pending_q) begin
      // publish only where cfg_clk does not rise at this edge
      if (publish_ok_i) begin
        pending_q  <= 1'b0;
        count_o    <= sum_q;
        illegal_o  <= bad_code_q;
        stopped_o  <= halted;
        off_rate_o <= !halted && (length_off || fast_q);
        settled_o  <= near_run_q == 9'(SettleCycles);
        slipped_o  <= slip_q;
        ack_id_q   <= id_q;
      end
    end else if (req_id_q != ack_id_q) begin
      busy_q     <= 1'b1;
      id_q       <= req_id_q;
      left_q     <= cycles;
      half_q     <= cycles[8:1];
      moved_q    <= '0;
      sum_q      <= '0;
      bad_code_q <= 1'b0;
      slip_q     <= 1'b0;
      stall_q    <= 1'b0;
      fast_q     <= 1'b0;
      gray_sum_q <= '0;
    end
  end

endmodule
