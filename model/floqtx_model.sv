`timescale 1ns / 1fs

module floqtx_model;

  // parameters, SI units
  real f_ref, vdd, vdd_nominal, kvdd, icp0, icp31, cp_mismatch, pfd_reset;
  real r1, c1, c2, r3, c3, vforce_lo, vforce_mid, vforce_hi, force_r;

  localparam int NumNames = 17;

  function automatic string param_name(int index);
    case (index)
      0:  return "f_ref";
      1:  return "vdd";
      2:  return "vdd_nominal";
      3:  return "kvdd";
      4:  return "icp0";
      5:  return "icp31";
      6:  return "cp_mismatch";
      7:  return "pfd_reset";
      8:  return "r1";
      9:  return "c1";
      10: return "c2";
      11: return "r3";
      12: return "c3";
      13: return "vforce_lo";
      14: return "vforce_mid";
      15: return "vforce_hi";
      default: return "force_r";
    endcase
  endfunction

  task automatic set_param(int index, real value);
    case (index)
      0:  f_ref       = value;
      1:  vdd         = value;
      2:  vdd_nominal = value;
      3:  kvdd        = value;
      4:  icp0        = value;
      5:  icp31       = value;
      6:  cp_mismatch = value;
      7:  pfd_reset   = value;
      8:  r1          = value;
      9:  c1          = value;
      10: c2          = value;
      11: r3          = value;
      12: c3          = value;
      13: vforce_lo   = value;
      14: vforce_mid  = value;
      15: vforce_hi   = value;
      default: force_r = value;
    endcase
  endtask

  // tuning table, points of each band sorted by vtune
  localparam int MaxPoints = 32;
  real table_v [16 * MaxPoints];
  real table_f [16 * MaxPoints];
  int  points [16];

  // second table for a temperature ramp, on the same vtune points
  real cold_f [16 * MaxPoints];
  real hot_f [16 * MaxPoints];
  bit  ramping = 1'b0;
  real ramp_ns = 0.0;

  // bench options
  string mode;
  real   step_ns       = 0.025;
  real   div_tcq_ns    = 0.0;
  real   div_skew_ns   = 0.0;
  real   gray_tcq_ns   = 0.0;
  real   stop_every_ns = 0.0;
  real   stop_for_ns   = 0.0;
  real   correct_at_ns = 0.0;
  real   stop_at_ns    = 0.0;
  int    stop_band     = -1;
  bit    stop_locked   = 1'b0;
  int    stop_delay    = 0;
  real   stop_offset_ns = 0.0;
  string ref_stop_from = "";
  real   ref_stop_after_ns = 0.0;
  real   ref_stop_for_ns   = 0.0;
  real   ref_stop_every_ns = 0.0;
  int    ref_stops         = 1;
  real   jitter_ns     = 0.0;
  real   ref_late_ns   = 0.0;
  real   halve_after_ns  = 0.0;
  real   double_after_ns = 0.0;
  real   double_for_ns   = 0.0;
  bit    vco_dead      = 1'b0;
  int    seed          = 1;
  int    div_start     = 0;
  int    max_cycles    = 4000;
  int    hold_cycles   = 0;
  bit    open_loop     = 1'b0;
  bit    search_only   = 1'b0;
  int    step_band, step_trim, step_cycles;
  real   step_vtune, step_f0, start_error;

  // parameter and table files

  task automatic fail(string message);
    $display("assertion failed: %s", message);
    $fatal(1, "%s", message);
  endtask

  task automatic read_params(string file);
    int    fd, count, index;
    string line, name, rest;
    real   value;
    bit    seen [NumNames];
    fd = $fopen(file, "r");
    if (fd == 0) fail($sformatf("cannot open the parameter file %s", file));
    foreach (seen[i]) seen[i] = 1'b0;
    while ($fgets(line, fd)) begin
      count = $sscanf(line, "%s %f %s", name, value, rest);
      if (count <= 0 || name.substr(0, 0) == "#") continue;
      if (count != 2) fail($sformatf("garbled parameter line: %s", line));
      index = -1;
      for (int i = 0; i < NumNames; i++) if (param_name(i) == name) index = i;
      if (index < 0) fail($sformatf("unknown parameter %s", name));
      seen[index] = 1'b1;
      set_param(index, value);
    end
    $fclose(fd);
    foreach (seen[i]) if (!seen[i]) fail($sformatf("parameter %s missing from %s", param_name(i), file));
    if (f_ref <= 0 || r1 <= 0 || c1 <= 0 || c2 <= 0 || r3 <= 0 || c3 <= 0 || force_r <= 0)
      fail("f_ref, r1, c1, c2, r3, c3 and force_r must be positive");
    if (icp0 <= 0 || icp31 <= icp0) fail("pump currents must be positive and rise with the trim code");
  endtask

  task automatic read_tuning(string file);
    int    fd, count, band, slot;
    string line, rest;
    real   v, f, swap;
    fd = $fopen(file, "r");
    if (fd == 0) fail($sformatf("cannot open the tuning table %s", file));
    foreach (points[b]) points[b] = 0;
    while ($fgets(line, fd)) begin
      count = $sscanf(line, "%d %f %f %s", band, v, f, rest);
      if (count <= 0) continue;
      if (count != 3) fail($sformatf("garbled tuning line: %s", line));
      if (band < 0 || band > 15) fail($sformatf("band %0d outside 0 to 15", band));
      if (points[band] == MaxPoints) fail($sformatf("more than %0d points in band %0d", MaxPoints, band));
      if (f <= 0) fail($sformatf("frequency %g of band %0d is not positive", f, band));
      slot = band * MaxPoints + points[band];
      table_v[slot] = v;
      table_f[slot] = f;
      points[band]++;
      // insertion sort on vtune
      while (slot > band * MaxPoints && table_v[slot - 1] > table_v[slot]) begin
        swap = table_v[slot]; table_v[slot] = table_v[slot - 1]; table_v[slot - 1] = swap;
        swap = table_f[slot]; table_f[slot] = table_f[slot - 1]; table_f[slot - 1] = swap;
        slot--;
      end
    end
    $fclose(fd);
    foreach (points[b]) if (points[b] < 3) fail($sformatf("band %0d has %0d tuning points, at least 3 needed", b, points[b]));
  endtask

  // vco frequency: the band's table interpolated in vtune, extended linearly past its ends, plus pushing
  real f_offset = 0.0;

  function automatic real table_frequency(int band, real vtune);
    int first, last, slot;
    first = band * MaxPoints;
    last  = first + points[band] - 1;
    slot  = first;
    while (slot < last - 1 && table_v[slot + 1] < vtune) slot++;
    return table_f[slot] + (table_f[slot + 1] - table_f[slot]) * (vtune - table_v[slot])
                           / (table_v[slot + 1] - table_v[slot]);
  endfunction

  function automatic real kvco(int band, real vtune);
    return (table_frequency(band, vtune + 5e-3) - table_frequency(band, vtune - 5e-3)) / 10e-3;
  endfunction

  function automatic real vco_frequency(int band, real vtune);
    return table_frequency(band, vtune) + kvdd * (vdd - vdd_nominal) + f_offset;
  endfunction

  // the table segment in use, kept in scalars while band and vtune stay inside it
  int  segment_band = -1;
  real segment_low, segment_high, segment_base, segment_slope;

  function automatic real vco_frequency_fast(int band, real vtune);
    int first, last, slot;
    if (band != segment_band || vtune < segment_low || vtune > segment_high) begin
      first = band * MaxPoints;
      last  = first + points[band] - 1;
      slot  = first;
      while (slot < last - 1 && table_v[slot + 1] < vtune) slot++;
      segment_band  = band;
      segment_low   = slot == first ? -1e9 : table_v[slot];
      segment_high  = slot == last - 1 ? 1e9 : table_v[slot + 1];
      segment_slope = (table_f[slot + 1] - table_f[slot]) / (table_v[slot + 1] - table_v[slot]);
      segment_base  = table_f[slot] - segment_slope * table_v[slot] + kvdd * (vdd - vdd_nominal) + f_offset;
    end
    return segment_base + segment_slope * vtune;
  endfunction

  function automatic real icp(int trim);
    return icp0 + (icp31 - icp0) * trim / 31.0;
  endfunction

  // pump output current; each source loses its current over the last 0.15 V of headroom
  function automatic real pump_current(int trim, bit up, bit dn, real vout);
    real up_headroom, dn_headroom;
    up_headroom = (vdd - vout) / 0.15;
    dn_headroom = vout / 0.15;
    up_headroom = up_headroom > 1.0 ? 1.0 : up_headroom < 0.0 ? 0.0 : up_headroom;
    dn_headroom = dn_headroom > 1.0 ? 1.0 : dn_headroom < 0.0 ? 0.0 : dn_headroom;
    return icp(trim) * ((1.0 + cp_mismatch / 2) * up * up_headroom - (1.0 - cp_mismatch / 2) * dn * dn_headroom);
  endfunction

  // loop filter: C diag(c2, c1, c3) dx/dt = -G x + b on (vp, v1, vtune), solved in the modes of the
  // symmetric C^-1/2 G C^-1/2, so that a step is exact for a constant pump current
  real vp, v1, vtune;
  real d [3];
  real q [9];
  real lambda [3];
  real w [3];
  real decay [3];
  real gain [3];
  real drive_current [3];
  real drive_force [3];
  bit  forced;
  real forced_level;

  // stepping coefficients in scalars, because array access is slow in the simulator
  real w0, w1, w2, a0, a1, a2, i0, i1, i2, f0, f1, f2;
  real p0, p1, p2, m0, m1, m2, t0, t1, t2;

  real s [9];

  // eigenvectors of the symmetric s into the columns of q, eigenvalues left on its diagonal
  task automatic jacobi();
    int  p, r;
    real theta, t, c, sn, a_pp, a_rr, a_pr, temp;
    for (int i = 0; i < 9; i++) q[i] = (i % 4 == 0) ? 1.0 : 0.0;
    for (int sweep = 0; sweep < 50; sweep++) begin
      for (int pair = 0; pair < 3; pair++) begin
        p = pair == 2 ? 1 : 0;
        r = pair == 0 ? 1 : 2;
        a_pr = s[3 * p + r];
        if (a_pr == 0.0) continue;
        a_pp  = s[3 * p + p];
        a_rr  = s[3 * r + r];
        theta = (a_rr - a_pp) / (2.0 * a_pr);
        t     = (theta >= 0 ? 1.0 : -1.0) / ($abs(theta) + $sqrt(theta * theta + 1.0));
        c     = 1.0 / $sqrt(t * t + 1.0);
        sn    = t * c;
        for (int k = 0; k < 3; k++) begin
          temp         = s[3 * k + p];
          s[3 * k + p] = c * temp - sn * s[3 * k + r];
          s[3 * k + r] = sn * temp + c * s[3 * k + r];
        end
        for (int k = 0; k < 3; k++) begin
          temp         = s[3 * p + k];
          s[3 * p + k] = c * temp - sn * s[3 * r + k];
          s[3 * r + k] = sn * temp + c * s[3 * r + k];
        end
        for (int k = 0; k < 3; k++) begin
          temp         = q[3 * k + p];
          q[3 * k + p] = c * temp - sn * q[3 * k + r];
          q[3 * k + r] = sn * temp + c * q[3 * k + r];
        end
      end
    end
  endtask

  task automatic filter_setup(bit force_on, real level);
    real g1, g3, gf, h;
    real y [3];
    h  = step_ns * 1e-9;
    g1 = 1.0 / r1;
    g3 = 1.0 / r3;
    gf = force_on ? 1.0 / force_r : 0.0;
    d[0] = 1.0 / $sqrt(c2);
    d[1] = 1.0 / $sqrt(c1);
    d[2] = 1.0 / $sqrt(c3);
    s[0] = (g1 + g3) * d[0] * d[0];  s[1] = -g1 * d[0] * d[1];      s[2] = -g3 * d[0] * d[2];
    s[3] = s[1];                     s[4] = (g1 + gf) * d[1] * d[1]; s[5] = 0.0;
    s[6] = s[2];                     s[7] = 0.0;                     s[8] = (g3 + gf) * d[2] * d[2];
    jacobi();
    y[0] = vp / d[0];
    y[1] = v1 / d[1];
    y[2] = vtune / d[2];
    for (int i = 0; i < 3; i++) begin
      lambda[i]        = s[4 * i] > 0.0 ? s[4 * i] : 0.0;
      decay[i]         = $exp(-lambda[i] * h);
      gain[i]          = lambda[i] * h > 1e-12 ? (1.0 - decay[i]) / lambda[i] : h;
      drive_current[i] = q[i] * d[0];
      drive_force[i]   = gf * level * (q[3 + i] * d[1] + q[6 + i] * d[2]);
      w[i]             = q[i] * y[0] + q[3 + i] * y[1] + q[6 + i] * y[2];
    end
    w0 = w[0]; w1 = w[1]; w2 = w[2];
    a0 = decay[0]; a1 = decay[1]; a2 = decay[2];
    i0 = gain[0] * drive_current[0]; i1 = gain[1] * drive_current[1]; i2 = gain[2] * drive_current[2];
    f0 = gain[0] * drive_force[0];   f1 = gain[1] * drive_force[1];   f2 = gain[2] * drive_force[2];
    p0 = d[0] * q[0]; p1 = d[0] * q[1]; p2 = d[0] * q[2];
    m0 = d[1] * q[3]; m1 = d[1] * q[4]; m2 = d[1] * q[5];
    t0 = d[2] * q[6]; t1 = d[2] * q[7]; t2 = d[2] * q[8];
    forced       = force_on;
    forced_level = level;
  endtask

  task automatic filter_step(real current);
    w0    = a0 * w0 + i0 * current + f0;
    w1    = a1 * w1 + i1 * current + f1;
    w2    = a2 * w2 + i2 * current + f2;
    vp    = p0 * w0 + p1 * w1 + p2 * w2;
    v1    = m0 * w0 + m1 * w1 + m2 * w2;
    vtune = t0 * w0 + t1 * w1 + t2 * w2;
  endtask

  // logic, divider and pfd

  logic       ref_clk     = 1'b0;
  logic       rst_n;
  logic       johnson_clk = 1'b0;
  logic       div_stop    = 1'b0;
  logic       fb, fb_logic;
  logic [3:0] fb_phase;
  logic       up, dn;
  logic       en, force_en, lock, cfg_clk;
  logic [3:0] band_code;
  logic [4:0] trim_code;
  logic [1:0] force_sel;
  logic       dcc_on;
  logic [2:0] reg_addr  = '0;
  logic [7:0] reg_wdata = '0;
  logic       reg_we    = 1'b0;
  logic [7:0] reg_rdata;

  floqtx_logic u_logic (
    .ref_clk   (ref_clk),
    .rst_n     (rst_n),
    .fb        (fb_logic),
    .fb_phase  (fb_phase),
    .en        (en),
    .band      (band_code),
    .trim      (trim_code),
    .force_en  (force_en),
    .force_sel (force_sel),
    .dcc_on    (dcc_on),
    .lock      (lock),
    .cfg_clk   (cfg_clk),
    .reg_addr  (reg_addr),
    .reg_wdata (reg_wdata),
    .reg_we    (reg_we),
    .reg_rdata (reg_rdata)
  );

  div16_model u_div16 (
    .clk      (johnson_clk),
    .stop     (div_stop),
    .fb_phase (fb_phase),
    .fb       (fb)
  );

  pfd_model u_pfd (
    .ref_clk (ref_clk),
    .fb      (fb),
    .up      (up),
    .dn      (dn)
  );

  // Reset goes from unknown to 0 in the inactive region of time 0, after every always block has begun
  // to wait, so that each asynchronous reset sees an edge whether or not a reference runs.
  initial #0 rst_n = 1'b0;

  // the gray counter of fb switches one clock-to-q after the johnson bit
  always @(fb) fb_logic <= #(gray_tcq_ns) fb;

  // pump charge, counted exactly at each pfd edge
  real charge = 0.0;
  real charge_time = 0.0;
  bit  up_q = 1'b0, dn_q = 1'b0;
  bit  running = 1'b0;

  function automatic int trim_now();
    return $isunknown(trim_code) ? 0 : int'(trim_code);
  endfunction

  task automatic account();
    real now;
    now = $realtime * 1e-9;
    if (running && !forced && !open_loop) charge += pump_current(trim_now(), up_q, dn_q, vp) * (now - charge_time);
    charge_time = now;
  endtask

  always @(up or dn) begin
    account();
    up_q = up;
    dn_q = dn;
  end

  real phase     = 0.0;
  real next_tick = 4.0;
  real frequency = 0.0;
  real vco_scale = 1.0;

  function automatic real force_level(logic [1:0] sel);
    case (sel)
      2'b00:   return vforce_lo;
      2'b01:   return vforce_mid;
      2'b10:   return vforce_hi;
      default: return -1.0;
    endcase
  endfunction

  task automatic step();
    real current, level, wait_ns;
    bit  force_now;
    account();
    current = charge / (step_ns * 1e-9);
    charge  = 0.0;

    force_now = force_en === 1'b1;
    level     = force_now ? force_level(force_sel) : 0.0;
    if (force_now && level < 0) fail($sformatf("force_sel %b is not a force level", force_sel));
    if (force_now != forced || level != forced_level) filter_setup(force_now, level);
    filter_step(current);

    if (vtune < -0.05 || vtune > vdd + 0.05) fail($sformatf("vtune %.3f V outside the supply", vtune));
    if (en === 1'b1 && ($isunknown(band_code) || $isunknown(trim_code)))
      fail("band or trim unknown with the vco enabled");
    if (lock === 1'b1 && force_en === 1'b1) fail("lock asserted while vtune is forced");

    // one johnson clock every four vco cycles
    if (en === 1'b1 && !vco_dead) begin
      frequency = vco_frequency_fast(int'(band_code), vtune) * vco_scale;
      if (phase + frequency * step_ns * 1e-9 >= next_tick) begin
        wait_ns = (next_tick - phase) / frequency * 1e9;
        johnson_clk <= #(wait_ns) 1'b1;
        johnson_clk <= #(wait_ns + 0.1) 1'b0;
        next_tick += 4.0;
      end
      phase += frequency * step_ns * 1e-9;
    end
  endtask

  real    t_release = -1.0;
  real    t_lock    = -1.0;
  int     lock_rises = 0, lock_falls = 0;
  int     window_min = 1 << 20, window_max = -1, window_invalid = 0, windows = 0;
  real    fb_edges [$];
  real    window_from_ns = 1e30;

  always @(posedge lock) begin
    lock_rises++;
    if (t_lock < 0) t_lock = $realtime;
  end

  always @(negedge lock) if (t_lock >= 0) lock_falls++;

  always @(posedge lock) if (u_logic.cal_fail) fail("lock asserted with cal_fail set");

  real t_cal_fail = -1.0;
  int  fast_flags = 0;
  real ref_period_ns;
  real first_ref_edge_ns = -1.0;

  always @(posedge u_logic.cal_fail) if (t_cal_fail < 0) t_cal_fail = $realtime;

  // reference cycles with the fast flag up, read mid-cycle, clear of the zero-time steps at the edge
  always @(negedge ref_clk) if (u_logic.u_freq_meter.fast === 1'b1) fast_flags++;

  function automatic int unknown_bits();
    logic [23:0] outputs;
    int          count;
    outputs = {en, band_code, trim_code, force_en, force_sel, dcc_on, lock, cfg_clk, reg_rdata};
    count   = 0;
    foreach (outputs[i]) if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) count++;
    return count;
  endfunction

  // reference halved or fb doubled after lock, with the time to lock's fall from the event
  real event_ns = -1.0;
  real event_lock_fall_ns = -1.0;
  int  event_lock_rises = 0;

  always @(negedge lock) if (event_ns >= 0 && event_lock_fall_ns < 0) event_lock_fall_ns = $realtime;

  always @(posedge lock) if (event_ns >= 0) event_lock_rises++;

  initial begin
    #0.001;
    if (halve_after_ns > 0 || double_after_ns > 0) begin
      wait (t_lock >= 0);
      #(halve_after_ns + double_after_ns);
      if (halve_after_ns > 0) begin
        // from a reference edge, the last at the full rate
        @(posedge ref_clk);
        if (lock !== 1'b1) fail("lock fell before the reference was halved");
        event_ns = $realtime;
        ref_period_ns *= 2.0;
      end else begin
        if (lock !== 1'b1) fail("lock fell before fb was doubled");
        event_ns = $realtime;
        vco_scale = 2.0;
        #(double_for_ns);
        vco_scale = 1.0;
      end
    end
  end

  always @(posedge fb) fb_edges.push_back($realtime);

  // lock detector windows
  always @(posedge cfg_clk) begin
    if (u_logic.lock_run && u_logic.meas_done && $realtime >= window_from_ns) begin
      windows++;
      if (u_logic.illegal || u_logic.stopped || u_logic.off_rate) window_invalid++;
      else begin
        if (int'(u_logic.count) < window_min) window_min = int'(u_logic.count);
        if (int'(u_logic.count) > window_max) window_max = int'(u_logic.count);
      end
    end
  end

  // temperature ramp: from one lock window after lock, the tables move from cold to hot in steps of 10 ns
  initial begin
    real fraction;
    #0.001;
    if (ramping) begin
      wait (t_lock >= 0);
      #(64 * 1e9 / f_ref);
      for (real t = 0.0; t <= ramp_ns; t += 10.0) begin
        fraction = t / ramp_ns;
        foreach (table_f[i]) table_f[i] = (1.0 - fraction) * cold_f[i] + fraction * hot_f[i];
        segment_band = -1;
        #10.0;
      end
      $display("ramp_done_us = %s", number(($realtime - t_release) * 1e-3));
    end
  end

  // divider stops
  real stop_began_ns = -1.0;
  real stop_lock_fall_ns = -1.0;

  always @(negedge lock) if (stop_began_ns >= 0 && stop_lock_fall_ns < 0) stop_lock_fall_ns = $realtime;

  initial begin
    #0.001;
    if (stop_at_ns > 0) begin
      #(stop_at_ns);
      div_stop = 1'b1;
    end else if (stop_band >= 0 || stop_locked) begin
      // one stop, a number of reference cycles into the first window on a search band or after lock
      if (stop_locked) wait (t_lock >= 0);
      forever begin
        @(posedge u_logic.u_freq_meter.busy_q);
        if (stop_locked || (u_logic.search_run === 1'b1 && band_code == stop_band)) break;
      end
      repeat (stop_delay) @(posedge ref_clk);
      #(stop_offset_ns);
      if (lock !== 1'b1 && stop_locked) fail("lock fell before the divider stop");
      stop_began_ns = $realtime;
      div_stop = 1'b1;
      #(stop_for_ns);
      div_stop = 1'b0;
    end else if (stop_every_ns > 0) begin
      forever begin
        #(stop_every_ns - stop_for_ns);
        div_stop = 1'b1;
        #(stop_for_ns);
        div_stop = 1'b0;
      end
    end
  end

  // reference stops: the reference holds low for ref_stop_for from a trigger, ref_stops times
  bit  ref_held = 1'b0;
  real last_ref_edge = 0.0;
  int  ref_gaps = 0, gaps_locked = 0, gap_lock_rises = 0;
  real gap_lock_ns = 0.0;
  real gap_lock_from = -1.0;

  always @(posedge ref_clk) last_ref_edge = $realtime;

  always @(posedge lock) if (ref_held) gap_lock_rises++;

  always @(negedge lock) begin
    if (gap_lock_from >= 0 && $realtime - gap_lock_from > gap_lock_ns) gap_lock_ns = $realtime - gap_lock_from;
    gap_lock_from = -1.0;
  end

  initial begin
    #0.001;
    if (ref_stop_from != "") begin
      if (ref_stop_from == "lock")        wait (t_lock >= 0);
      else if (ref_stop_from == "search") wait (u_logic.search_run === 1'b1);
      else if (ref_stop_from != "release") fail($sformatf("unknown +ref_stop_from=%s", ref_stop_from));
      wait (t_release >= 0);
      #(ref_stop_after_ns);
      for (int stop = 0; stop < ref_stops; stop++) begin
        ref_held = 1'b1;
        ref_gaps++;
        if (lock === 1'b1) begin
          gaps_locked++;
          gap_lock_from = last_ref_edge;
        end
        #(ref_stop_for_ns);
        ref_held = 1'b0;
        // lock still high when the reference returns counts the whole gap
        if (gap_lock_from >= 0) begin
          if ($realtime - gap_lock_from > gap_lock_ns) gap_lock_ns = $realtime - gap_lock_from;
          gap_lock_from = -1.0;
        end
        if (stop + 1 < ref_stops) #(ref_stop_every_ns - ref_stop_for_ns);
      end
    end
  end

  task automatic reference_clock(real first_edge_ns);
    real edge_ns;
    ref_period_ns = 1e9 / f_ref;
    edge_ns       = first_edge_ns;
    forever begin
      if (jitter_ns > 0) #(edge_ns + jitter_ns * $dist_normal(seed, 0, 1000) * 1e-3 - $realtime);
      else               #(edge_ns - $realtime);
      if (ref_held) begin
        edge_ns += ref_period_ns;
        continue;
      end
      if (first_ref_edge_ns < 0) first_ref_edge_ns = $realtime;
      ref_clk = 1'b1;
      #(ref_period_ns / 2);
      ref_clk = 1'b0;
      edge_ns += ref_period_ns;
    end
  endtask

  task automatic write_register(logic [2:0] addr, logic [7:0] data);
    @(negedge cfg_clk);
    reg_addr  = addr;
    reg_wdata = data;
    reg_we    = 1'b1;
    @(negedge cfg_clk);
    reg_we = 1'b0;
  endtask

  task automatic read_register(logic [2:0] addr, output logic [7:0] data);
    @(negedge cfg_clk);
    reg_addr = addr;
    @(posedge cfg_clk);
    @(negedge cfg_clk);
    data = reg_rdata;
  endtask

  function automatic string number(real value);
    return $sformatf("%.6g", value);
  endfunction

  task automatic report_windows();
    $display("windows = %0d", windows);
    $display("window_invalid = %0d", window_invalid);
    if (window_max >= 0) begin
      $display("window_min = %0d", window_min);
      $display("window_max = %0d", window_max);
    end
    $display("lock_rises = %0d", lock_rises);
    $display("lock_falls = %0d", lock_falls);
    $display("lock_final = %0d", lock === 1'b1);
    $display("fast_flags = %0d", fast_flags);
  endtask

  task automatic report_stops();
    logic [7:0] data;
    if (stop_began_ns >= 0) begin
      if (stop_lock_fall_ns >= 0) $display("stop_to_lock_fall_us = %s", number((stop_lock_fall_ns - stop_began_ns) * 1e-3));
      else                        $display("stop_to_lock_fall_us = nan");
    end
    if (ref_stop_from != "") begin
      $display("ref_gaps = %0d", ref_gaps);
      $display("gaps_locked = %0d", gaps_locked);
      $display("gap_lock_ns = %s", number(gap_lock_ns));
      $display("gap_lock_rises = %0d", gap_lock_rises);
    end
    for (int addr = 3; addr < 6; addr += 2) begin
      read_register(3'(addr), data);
      $display("register%0d = %0d", addr, data);
    end
  endtask

  task automatic run_reset();
    real period_ns;
    int  cycles, unknown_at_release;
    period_ns = 1e9 / f_ref;
    vp = 0.0; v1 = 0.0; vtune = 0.0;
    filter_setup(1'b0, 0.0);
    u_div16.state    = 4'(div_start);
    u_div16.fb_phase = 4'(div_start);
    fork
      reference_clock(ref_late_ns > 0 ? 4.2 * period_ns + ref_late_ns : period_ns);
    join_none
    running = 1'b1;
    fork
      forever begin
        #(step_ns);
        step();
      end
    join_none
    #(4.2 * period_ns);
    rst_n = 1'b1;
    t_release = $realtime;
    unknown_at_release = unknown_bits();
    cycles = 0;
    while (cycles < max_cycles) begin
      @(posedge ref_clk);
      cycles++;
      if (correct_at_ns > 0 && $realtime >= correct_at_ns) u_div16.correct = 1'b1;
      if (u_logic.cal_fail === 1'b1 && u_logic.state == 4'd7) break;
      if (search_only && u_logic.state == 4'd4) break;
      if (t_lock >= 0) begin
        if (window_from_ns > 1e29) window_from_ns = $realtime;
        if (hold_cycles == 0) break;
        hold_cycles--;
      end
    end
    if (t_lock >= 0) $display("lock_time_us = %s", number((t_lock - t_release) * 1e-3));
    else             $display("lock_time_us = nan");
    if (ref_late_ns > 0) begin
      $display("first_ref_edge_us = %s", number((first_ref_edge_ns - t_release) * 1e-3));
      if (t_lock >= 0) $display("lock_from_first_edge_us = %s", number((t_lock - first_ref_edge_ns) * 1e-3));
      else             $display("lock_from_first_edge_us = nan");
    end
    if (t_cal_fail >= 0) $display("cal_fail_us = %s", number((t_cal_fail - t_release) * 1e-3));
    else                 $display("cal_fail_us = nan");
    if (event_ns >= 0) begin
      if (event_lock_fall_ns >= 0) $display("event_to_lock_fall_ns = %s", number(event_lock_fall_ns - event_ns));
      else                         $display("event_to_lock_fall_ns = nan");
      $display("event_lock_rises = %0d", event_lock_rises);
      if (t_cal_fail >= 0) $display("event_to_cal_fail_us = %s", number((t_cal_fail - event_ns) * 1e-3));
    end
    $display("unknown_bits = %0d", unknown_at_release + unknown_bits());
    $display("band = %0d", u_logic.search_band);
    $display("trim = %0d", u_logic.trim_code);
    $display("cal_fail = %0d", u_logic.cal_fail === 1'b1);
    $display("gain_counts = %0d", u_logic.u_cp_trim.gain_o);
    $display("vtune_v = %s", number(vtune));
    $display("kvco_mhz_per_v = %s", number(kvco(int'(band_code), vtune) * 1e-6));
    $display("restarts = %0d", u_logic.restarts);
    $display("cause = %0d", u_logic.cause);
    $display("cycles = %0d", cycles);
    report_windows();
    report_stops();
  endtask

  task automatic run_step();
    real period_ns, tcq_fb_ns, t_first_ref, t_start, fb_edge, best;
    int  first;
    period_ns = 1e9 / f_ref;
    if (step_band < 0 || step_band > 15) fail($sformatf("band %0d outside 0 to 15", step_band));
    if (step_trim < 0 || step_trim > 31) fail($sformatf("trim %0d outside 0 to 31", step_trim));
    if (step_f0 <= 0) fail("f0 must be positive");

    // logic held in its manual mode with the given codes
    fork
      reference_clock(period_ns);
    join_none
    #(4.2 * period_ns);
    rst_n = 1'b1;
    write_register(3'd1, 8'(step_band));
    write_register(3'd2, 8'(step_trim));
    write_register(3'd0, 8'b0000_0101);
    repeat (4) @(posedge cfg_clk);
    if (band_code != step_band || trim_code != step_trim) fail("the manual codes did not reach the outputs");

    // locked start: filter at vtune, vco at f0, fb one start_error after the reference edge
    vp = step_vtune; v1 = step_vtune; vtune = step_vtune;
    filter_setup(1'b0, 0.0);
    f_offset    = step_f0 - vco_frequency(step_band, step_vtune);
    segment_band = -1;
    tcq_fb_ns   = div_tcq_ns + 3 * div_skew_ns;
    first       = $ceil(($realtime + 2 * period_ns) / period_ns);
    t_first_ref = first * period_ns;
    t_start     = t_first_ref + start_error * 1e9 - 16.0 / step_f0 * 1e9 - tcq_fb_ns;
    #(t_start - $realtime);
    u_div16.state = 4'b0000;
    u_pfd.up = 1'b0;
    u_pfd.dn = 1'b0;
    up_q = 1'b0;
    dn_q = 1'b0;
    fb_edges.delete();
    charge      = 0.0;
    charge_time = $realtime * 1e-9;
    window_from_ns = $realtime + 2 * 64 * period_ns;
    running = 1'b1;
    fork
      forever begin
        step();
        #(step_ns);
      end
    join_none
    #(t_first_ref + (step_cycles + 1) * period_ns - $realtime);

    for (int n = 0; n < step_cycles; n++) begin
      best = 1e9;
      foreach (fb_edges[i]) begin
        fb_edge = fb_edges[i] - (t_first_ref + n * period_ns);
        if ($abs(fb_edge) < $abs(best)) best = fb_edge;
      end
      if (best == 1e9) fail($sformatf("no feedback edge near reference cycle %0d", n + 1));
      $display("cycle %0d error_ps %.4f", n + 1, best * 1e3);
    end
    $display("vtune_v = %s", number(vtune));
    report_windows();
  endtask

  initial begin
    string params_file, tuning_file, hot_file;
    real   value;
    real   hot_v [16 * MaxPoints];
    int    hot_points [16];
    if (!$value$plusargs("params=%s", params_file)) fail("+params=FILE is required");
    if (!$value$plusargs("tuning=%s", tuning_file)) fail("+tuning=FILE is required");
    if (!$value$plusargs("mode=%s", mode)) fail("+mode=reset or +mode=step is required");
    read_params(params_file);
    if ($value$plusargs("tuning_hot=%s", hot_file)) begin
      if (!$value$plusargs("ramp_us=%f", value)) fail("+ramp_us is required with +tuning_hot");
      ramp_ns = value * 1e3;
      read_tuning(hot_file);
      foreach (table_v[i]) hot_v[i] = table_v[i];
      foreach (table_f[i]) hot_f[i] = table_f[i];
      foreach (points[b]) hot_points[b] = points[b];
      ramping = 1'b1;
    end
    read_tuning(tuning_file);
    if (ramping) begin
      foreach (points[b]) if (points[b] != hot_points[b]) fail($sformatf("band %0d has other vtune points in the hot table", b));
      foreach (table_v[i]) if (i % MaxPoints < points[i / MaxPoints] && table_v[i] != hot_v[i])
        fail("the hot table has other vtune points");
      foreach (table_f[i]) cold_f[i] = table_f[i];
    end
    if ($value$plusargs("step_ps=%f", value))        step_ns       = value * 1e-3;
    if ($value$plusargs("div_tcq_ps=%f", value))     div_tcq_ns    = value * 1e-3;
    if ($value$plusargs("div_skew_ps=%f", value))    div_skew_ns   = value * 1e-3;
    if ($value$plusargs("gray_tcq_ps=%f", value))    gray_tcq_ns   = value * 1e-3;
    if ($value$plusargs("stop_every_us=%f", value))  stop_every_ns = value * 1e3;
    if ($value$plusargs("stop_for_us=%f", value))    stop_for_ns   = value * 1e3;
    if ($value$plusargs("correct_at_us=%f", value))  correct_at_ns = value * 1e3;
    if ($value$plusargs("stop_at_us=%f", value))     stop_at_ns    = value * 1e3;
    if ($value$plusargs("ref_jitter_ps=%f", value))  jitter_ns     = value * 1e-3;
    if ($value$plusargs("ref_late_us=%f", value))    ref_late_ns   = value * 1e3;
    if ($value$plusargs("ref_halve_after_us=%f", value)) halve_after_ns  = value * 1e3;
    if ($value$plusargs("fb_double_after_us=%f", value)) double_after_ns = value * 1e3;
    if ($value$plusargs("fb_double_for_us=%f", value))   double_for_ns   = value * 1e3;
    vco_dead = $test$plusargs("vco_dead");
    if ($value$plusargs("ref_stop_after_us=%f", value)) ref_stop_after_ns = value * 1e3;
    if ($value$plusargs("ref_stop_for_us=%f", value))   ref_stop_for_ns   = value * 1e3;
    if ($value$plusargs("ref_stop_every_us=%f", value)) ref_stop_every_ns = value * 1e3;
    void'($value$plusargs("ref_stop_from=%s", ref_stop_from));
    void'($value$plusargs("ref_stops=%d", ref_stops));
    void'($value$plusargs("stop_band=%d", stop_band));
    void'($value$plusargs("stop_delay_cycles=%d", stop_delay));
    if ($value$plusargs("stop_offset_ns=%f", value)) stop_offset_ns = value;
    stop_locked = $test$plusargs("stop_locked");
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("div_start=%b", div_start));
    void'($value$plusargs("max_cycles=%d", max_cycles));
    void'($value$plusargs("hold_cycles=%d", hold_cycles));
    open_loop   = $test$plusargs("open_loop");
    search_only = $test$plusargs("search_only");
    if (stop_every_ns > 0 && !(stop_for_ns > 0 && stop_for_ns < stop_every_ns))
      fail("+stop_for_us must lie between 0 and +stop_every_us");
    if ((stop_band >= 0 || stop_locked) && !(stop_for_ns > 0)) fail("+stop_band and +stop_locked need +stop_for_us");
    if (double_after_ns > 0 && !(double_for_ns > 0)) fail("+fb_double_after_us needs +fb_double_for_us");
    if (double_after_ns > 0 && halve_after_ns > 0) fail("+fb_double_after_us and +ref_halve_after_us exclude each other");
    if (ref_stop_from != "" && !(ref_stop_for_ns > 0 && (ref_stops == 1 || ref_stop_every_ns > ref_stop_for_ns)))
      fail("+ref_stop_for_us must be positive and shorter than +ref_stop_every_us");
    u_pfd.reset_ns      = pfd_reset * 1e9;
    u_div16.tcq_ns      = div_tcq_ns;
    u_div16.skew_ns     = div_skew_ns;
    u_div16.correct     = correct_at_ns == 0.0;

    if (mode == "reset") begin
      run_reset();
    end else if (mode == "step") begin
      if (!$value$plusargs("band=%d", step_band))          fail("+band is required in step mode");
      if (!$value$plusargs("trim=%d", step_trim))          fail("+trim is required in step mode");
      if (!$value$plusargs("vtune=%f", step_vtune))        fail("+vtune is required in step mode");
      if (!$value$plusargs("f0=%f", step_f0))              fail("+f0 is required in step mode");
      if (!$value$plusargs("start_error=%f", start_error)) fail("+start_error is required in step mode");
      if (!$value$plusargs("cycles=%d", step_cycles))      fail("+cycles is required in step mode");
      run_step();
    end else begin
      fail($sformatf("unknown mode %s", mode));
    end
    $display("model_done = 1");
    $finish;
  end

endmodule
