module ref_watchdog #(
  parameter int unsigned Limit = 3
) (
  input  logic ref_clk,
  input  logic rst_ni,
  input  logic fb,
  input  logic fb_rst_ni,
  input  logic lock_i,
  output logic stopped_o,
  output logic stop_toggle_o
);

  localparam int unsigned Width = $clog2(Limit + 1);

  // reference side: a gray count, and lock as the 50 MHz logic sees it. A single toggle is not enough,
  // because at lock the reference edge can sit on the fb edge, where samples falling before and after
  // it in turn read advances of 0 and 2 and the toggle seems to stand still.
  logic [1:0] ref_gray_q;
  logic       lock_ref_q;

  always_ff @(posedge ref_clk or negedge rst_ni) begin
    if (!rst_ni) begin
      ref_gray_q <= 2'b00;
      lock_ref_q <= 1'b0;
    end else begin
      ref_gray_q <= {ref_gray_q[0], ~ref_gray_q[1]};
      lock_ref_q <= lock_i;
    end
  end

  // fb edges since the count last moved, from the first move on. The vco's range keeps fb within 10% of
  // the reference, so a running reference leaves no two quiet edges in a row.
  logic [1:0]       gray_meta_q, gray_sync_q, gray_prev_q;
  logic             lock_meta_q, lock_sync_q;
  logic             armed_q;
  logic [Width-1:0] quiet_q;
  logic             ticked;

  assign ticked = gray_sync_q != gray_prev_q;

  always_ff @(posedge fb or negedge fb_rst_ni) begin
    if (!fb_rst_ni) begin
      gray_meta_q   <= '0;
      gray_sync_q   <= '0;
      gray_prev_q   <= '0;
      lock_meta_q   <= 1'b0;
      lock_sync_q   <= 1'b0;
      armed_q       <= 1'b0;
      quiet_q       <= '0;
      stopped_o     <= 1'b0;
      stop_toggle_o <= 1'b0;
    end else begin
      gray_meta_q <= ref_gray_q;
      gray_sync_q <= gray_meta_q;
      gray_prev_q <= gray_sync_q;
      lock_meta_q <= lock_ref_q;
      lock_sync_q <= lock_meta_q;
      armed_q     <= armed_q | ticked;

      if (ticked || !armed_q)            quiet_q <= '0;
      else if (quiet_q != Width'(Limit)) quiet_q <= quiet_q + 1'b1;

      // stopped holds lock low until the restarted logic has dropped it, so that lock cannot come
      // back for the few cycles that the 50 MHz logic needs to see the reference again
      if (armed_q && !ticked && quiet_q == Width'(Limit - 1)) begin
        stopped_o     <= 1'b1;
        stop_toggle_o <= ~stop_toggle_o;
      end else if (ticked && !lock_sync_q) begin
        stopped_o <= 1'b0;
      end
    end
  end

endmodule
