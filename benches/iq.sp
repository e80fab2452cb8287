qvco and output clock quadrature with the closed loop's tank loads
.include ../cells/coil.sp
.include ../cells/qvco.sp
.include ../cells/div2.sp
.include ../cells/c2c.sp
.include ../cells/div16.sp
.include ../cells/iqbuf.sp
.include ../cells/lpf.sp
.include ../cells/bias.sp
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.include sg13g2_stdcell.spice

.param vdd=1.2
.param coil_q=11
.param band=7
.param vt=0.57
.param tank_level=0.46
.param vvar_level=0.86
.param bank_level=0.55
.param kick=0.02
.param bit0={band-2*floor(band/2)}
.param bit1={floor(band/2)-2*floor(band/4)}
.param bit2={floor(band/4)-2*floor(band/8)}
.param bit3={floor(band/8)-2*floor(band/16)}

vsupply vdd 0 {vdd}
vbench vdd_bench 0 {vdd}

* bias, the pump's share into a diode like its mirror input
xbias vdd 0 en iqvco icml_i icml_q icp vforce_lo vforce_mid vforce_hi vvar bias
xpump_bias icp icp 0 0 sg13_lv_nmos w=4u l=0.5u

* enable, corrector on and band code through kit inverters
venable nen 0 0
xdrven en nen vdd_bench 0 sg13g2_inv_1
vcorrect ndcc 0 0
xdrvdcc dcc_on ndcc vdd_bench 0 sg13g2_inv_1
vband0 nb0 0 {vdd*(1-bit0)}
vband1 nb1 0 {vdd*(1-bit1)}
vband2 nb2 0 {vdd*(1-bit2)}
vband3 nb3 0 {vdd*(1-bit3)}
xdrv0 b0 nb0 vdd_bench 0 sg13g2_inv_1
xdrv1 b1 nb1 vdd_bench 0 sg13g2_inv_1
xdrv2 b2 nb2 vdd_bench 0 sg13g2_inv_1
xdrv3 b3 nb3 vdd_bench 0 sg13g2_inv_1

* control voltage through the loop filter
vcontrol cpout 0 {vt}
xlpf cpout c1 vtune 0 lpf

xqvco vdd 0 vtune b0 b1 b2 b3 en iqvco vvar vforce_mid i_p i_n q_p q_n qvco

* feedback divider from the i tank
xdivi vdd 0 i_p i_n icml_i div_p div_n div2
xdiv16 vdd 0 div_p div_n fb fb_phase0 fb_phase1 fb_phase2 fb_phase3 div16
xpfd_load pfd_in fb vdd_bench 0 sg13g2_inv_2

* the same divider and slice on the q tank
xdivq vdd 0 q_p q_n icml_q divq_p divq_n div2
xsliceq vdd 0 divq_p divq_n sliceq_out c2c

* output buffers into the specified loads
xiqbuf vdd 0 i_p i_n q_p q_n dcc_on clk_i_p clk_i_n clk_q_p clk_q_n iqbuf
xload_ip clk_i_p 0 cap_cmim w=5.16u l=5.16u
xload_in clk_i_n 0 cap_cmim w=5.16u l=5.16u
xload_qp clk_q_p 0 cap_cmim w=5.16u l=5.16u
xload_qn clk_q_n 0 cap_cmim w=5.16u l=5.16u

* wiring estimates as in the top level
xwip i_p 0 cparasitic c=6f
xwin i_n 0 cparasitic c=6f
xwqp q_p 0 cparasitic c=6f
xwqn q_n 0 cparasitic c=6f
xwdp div_p 0 cparasitic c=4f
xwdn div_n 0 cparasitic c=4f
xwqdp divq_p 0 cparasitic c=4f
xwqdn divq_n 0 cparasitic c=4f
xwfb fb 0 cparasitic c=8f
xwvt vtune 0 cparasitic c=10f
xwsl sliceq_out 0 cparasitic c=2f

* the latches and the slices have no stable dc state, so they start off it
.ic v(div_p)={vdd} v(div_n)={vdd-0.4} v(divq_p)={vdd} v(divq_n)={vdd-0.4}
.ic v(xdiv16.xslice.ap)={0.5*vdd-0.02} v(xdiv16.xslice.an)={0.5*vdd+0.02} v(xdiv16.xslice.cp)=0 v(xdiv16.xslice.cn)={vdd}
.ic v(xdiv16.clk_slice)=0 v(xdiv16.clkb)={vdd} v(xdiv16.clk)=0
.ic v(xsliceq.ap)={0.5*vdd-0.02} v(xsliceq.an)={0.5*vdd+0.02} v(xsliceq.cp)=0 v(xsliceq.cn)={vdd}

* tanks at their running common level, the i pair 2*kick apart, which starts it with about half its running coil current
* the bank switch nodes and varactor gates charge through 2.5 to 50 kohm, so they start at their running levels
* and the tank's drop of about 0.15 V to its running level does not step them off for tens of ns
.ic v(i_p)={tank_level+kick} v(i_n)={tank_level-kick} v(q_p)={tank_level} v(q_n)={tank_level}
.ic v(xqvco.gi_p)={tank_level} v(xqvco.gi_n)={tank_level} v(xqvco.gq_p)={tank_level} v(xqvco.gq_n)={tank_level}
.ic v(xqvco.ct)={tank_level} v(xqvco.xcore_i.cts)={tank_level} v(xqvco.xcore_q.cts)={tank_level}
.ic v(xqvco.vvar_i)={vvar_level} v(xqvco.vvar_q)={vvar_level}
.ic v(xqvco.xcore_i.vp)={vvar_level} v(xqvco.xcore_i.vn)={vvar_level} v(xqvco.xcore_q.vp)={vvar_level} v(xqvco.xcore_q.vn)={vvar_level}
.ic v(xqvco.xcore_i.xbd0.na)={bank_level*(1-bit0)} v(xqvco.xcore_i.xbd0.nb)={bank_level*(1-bit0)} v(xqvco.xcore_i.xbd1.na)={bank_level*(1-bit1)} v(xqvco.xcore_i.xbd1.nb)={bank_level*(1-bit1)}
.ic v(xqvco.xcore_i.xbd2.na)={bank_level*(1-bit2)} v(xqvco.xcore_i.xbd2.nb)={bank_level*(1-bit2)} v(xqvco.xcore_i.xbd3.na)={bank_level*(1-bit3)} v(xqvco.xcore_i.xbd3.nb)={bank_level*(1-bit3)}
.ic v(xqvco.xcore_i.xbg0.na)={bank_level*(1-bit0)} v(xqvco.xcore_i.xbg0.nb)={bank_level*(1-bit0)} v(xqvco.xcore_i.xbg1.na)={bank_level*(1-bit1)} v(xqvco.xcore_i.xbg1.nb)={bank_level*(1-bit1)}
.ic v(xqvco.xcore_i.xbg2.na)={bank_level*(1-bit2)} v(xqvco.xcore_i.xbg2.nb)={bank_level*(1-bit2)} v(xqvco.xcore_i.xbg3.na)={bank_level*(1-bit3)} v(xqvco.xcore_i.xbg3.nb)={bank_level*(1-bit3)}
.ic v(xqvco.xcore_q.xbd0.na)={bank_level*(1-bit0)} v(xqvco.xcore_q.xbd0.nb)={bank_level*(1-bit0)} v(xqvco.xcore_q.xbd1.na)={bank_level*(1-bit1)} v(xqvco.xcore_q.xbd1.nb)={bank_level*(1-bit1)}
.ic v(xqvco.xcore_q.xbd2.na)={bank_level*(1-bit2)} v(xqvco.xcore_q.xbd2.nb)={bank_level*(1-bit2)} v(xqvco.xcore_q.xbd3.na)={bank_level*(1-bit3)} v(xqvco.xcore_q.xbd3.nb)={bank_level*(1-bit3)}
.ic v(xqvco.xcore_q.xbg0.na)={bank_level*(1-bit0)} v(xqvco.xcore_q.xbg0.nb)={bank_level*(1-bit0)} v(xqvco.xcore_q.xbg1.na)={bank_level*(1-bit1)} v(xqvco.xcore_q.xbg1.nb)={bank_level*(1-bit1)}
.ic v(xqvco.xcore_q.xbg2.na)={bank_level*(1-bit2)} v(xqvco.xcore_q.xbg2.nb)={bank_level*(1-bit2)} v(xqvco.xcore_q.xbg3.na)={bank_level*(1-bit3)} v(xqvco.xcore_q.xbg3.nb)={bank_level*(1-bit3)}

* each operating point goes straight to source stepping, because at the slow corner plain newton and both
* gmin steppings fail first and take four fifths of its time
.options method=trap gminsteps=0
.control
set num_threads=1

* band nearest 6.4 GHz, from a run at band 7 and one at the band its frequency points to, each stopped at 4.5 ns
* a band step is near 1.1 %, and the two runs give the local step for the last move
* the run at the chosen band goes on to the end, and a new run starts at the levels that the run before it read
* vectors stay in the plot of their run, so the runs pass their results on in variables
stop when time > 4.5n
tran 3.125p 12.2n 0 3.125p
let vi = v(i_p)-v(i_n)
meas tran p_first when vi=0 rise=1 from=3n
meas tran p_last when vi=0 rise=8 from=3n
meas tran tank_read avg v(xqvco.ct) from=3n to=4.5n
meas tran vvar_read avg v(xqvco.vvar_i) from=3n to=4.5n
meas tran bank_read avg v(xqvco.bb3) from=3n to=4.5n
let f_probe = 7/(p_last-p_first)/1e9
let band_next = 7+floor(ln(f_probe/6.4)/0.011+0.5)
if band_next > 15
  let band_next = 15
end
if band_next < 0
  let band_next = 0
end
set ghz_a = "$&f_probe"
set band_b = "$&band_next"
set tank_a = "$&tank_read"
set vvar_a = "$&vvar_read"
set bank_a = "$&bank_read"
set ghz_b = 0
let chosen = 7
if band_next <> 7
  alterparam band = $band_b
  alterparam tank_level = $tank_a
  alterparam vvar_level = $vvar_a
  alterparam bank_level = $bank_a
  reset
  delete all
  stop when time > 4.5n
  tran 3.125p 12.2n 0 3.125p
  let vi = v(i_p)-v(i_n)
  meas tran p_first when vi=0 rise=1 from=3n
  meas tran p_last when vi=0 rise=8 from=3n
  meas tran tank_read avg v(xqvco.ct) from=3n to=4.5n
  meas tran vvar_read avg v(xqvco.vvar_i) from=3n to=4.5n
  let f_probe = 7/(p_last-p_first)/1e9
  set ghz_b = "$&f_probe"
  set tank_b = "$&tank_read"
  set vvar_b = "$&vvar_read"
  let band_step = ln($ghz_a / $ghz_b)/($band_b - 7)
  let chosen = $band_b
  if band_step > 0.003
    let chosen = $band_b+floor(ln(f_probe/6.4)/band_step+0.5)
  end
  if chosen > 15
    let chosen = 15
  end
  if chosen < 0
    let chosen = 0
  end
end
set band_final = "$&chosen"
echo "probes: band 7 at $ghz_a GHz, band $band_b at $ghz_b GHz"
delete all
if $band_final = $band_b
  resume
else
  alterparam band = $band_final
  alterparam tank_level = $tank_b
  alterparam vvar_level = $vvar_b
  alterparam bank_level = $bank_a
  reset
  tran 3.125p 12.2n 0 3.125p
end

let vi = v(i_p)-v(i_n)
let vq = v(q_p)-v(q_n)
let half = 0.5*mean(v(vdd))

* phase over 24 cycles after 8 ns, the first and last 12 apart to show that it has settled
let cycles = 24
let lag_tank = vector(cycles)
let valid = 1
if length(vi) < 1000
  let valid = 0
end
let n = 1
while n <= cycles
  meas tran t_i when vi=0 rise=$&n from=8n
  let t_after = t_i + 1p
  meas tran t_i_next when vi=0 rise=1 from=$&t_after
  meas tran t_q when vq=0 rise=1 from=$&t_i
  let period = t_i_next-t_i
  if t_q > t_i_next
    let valid = 0
  end
  let lag_tank[n-1] = 360*(t_q-t_i)/period
  let n = n + 1
end

* a failed measure keeps its old value, so a window that is not 24 whole cycles voids the run
let span = 0
meas tran t_first when vi=0 rise=1 from=8n
meas tran t_last when vi=0 rise=$&cycles from=8n
let span = t_last-t_first
if span < 23/7.5e9
  let valid = 0
end
if span > 23/5.2e9
  let valid = 0
end

let phase_lag_deg = mean(lag_tank)
let phase_error_deg = abs(phase_lag_deg-90)
let settle_drift_deg = mean(lag_tank[12,23])-mean(lag_tank[0,11])
let f_ghz = (cycles-1)/span/1e9

meas tran i_max max vi from=8n to=12.2n
meas tran i_min min vi from=8n to=12.2n
meas tran q_max max vq from=8n to=12.2n
meas tran q_min min vq from=8n to=12.2n
let amp_i_v = (i_max-i_min)/2
let amp_q_v = (q_max-q_min)/2

if valid = 1
  echo "phase_error_deg = $&phase_error_deg"
  echo "phase_lag_deg = $&phase_lag_deg"
  echo "settle_drift_deg = $&settle_drift_deg"
  echo "band = $band_final"
  echo "f_ghz = $&f_ghz"
  echo "amp_i_v = $&amp_i_v"
  echo "amp_q_v = $&amp_q_v"
else
  echo "error: the tanks did not give 24 whole cycles in quadrature order"
end

* output clocks, each over its own 24 cycles after 8 ns
* an edge measure starts from 0, so an edge that is missing reads as one out of order
let supply = mean(v(vdd))
let tank_period = span/(cycles-1)
let outputs_valid = 1
let duty_out = vector(4)
let drift_out = vector(4)
let high_out = vector(4)
let low_out = vector(4)
let slot = 0
foreach clock clk_i_p clk_i_n clk_q_p clk_q_n
  let rise_at = vector(cycles+1)
  let fall_at = vector(cycles)
  let whole = 1
  let previous = 8e-9
  let n = 1
  while n <= cycles+1
    let edge_rise = 0
    meas tran edge_rise when v($clock)=$&half rise=$&n from=8n
    if edge_rise <= previous
      let whole = 0
    end
    let rise_at[n-1] = edge_rise
    let previous = edge_rise
    if n <= cycles
      let edge_fall = 0
      meas tran edge_fall when v($clock)=$&half fall=1 from=$&edge_rise
      if edge_fall <= previous
        let whole = 0
      end
      let fall_at[n-1] = edge_fall
      let previous = edge_fall
    end
    let n = n + 1
  end

  * a glitch adds edges, so the cycles must also span 24 tank cycles
  let out_span = rise_at[cycles]-rise_at[0]
  if abs(out_span-cycles*tank_period) > 0.5*tank_period
    let whole = 0
  end

  if whole = 1
    let high_at = vector(cycles)
    let low_at = vector(cycles)
    let n = 1
    while n <= cycles
      let cycle_start = rise_at[n-1]
      let cycle_end = rise_at[n]
      meas tran level_high max v($clock) from=$&cycle_start to=$&cycle_end
      meas tran level_low min v($clock) from=$&cycle_start to=$&cycle_end
      let high_at[n-1] = level_high
      let low_at[n-1] = level_low
      let n = n + 1
    end
    let width = fall_at-rise_at[0,23]
    let duty_out[slot] = 100*mean(width)*cycles/out_span
    let duty_first = 100*mean(width[0,11])*12/(rise_at[12]-rise_at[0])
    let duty_last = 100*mean(width[12,23])*12/(rise_at[24]-rise_at[12])
    let drift_out[slot] = abs(duty_last-duty_first)
    let high_out[slot] = 100*vecmin(high_at)/supply
    let low_out[slot] = 100*vecmax(low_at)/supply
  else
    let outputs_valid = 0
    echo "error: $clock did not give 24 whole cycles after 8 ns"
  end
  if slot = 0
    let rise_i = rise_at
    let fall_i = fall_at
  end
  let slot = slot + 1
end

* i/q phase on both edges, and the order of the outputs behind clk_i_p
if outputs_valid = 1
  let lag_rise = vector(cycles)
  let lag_fall = vector(cycles)
  let lag_i_n = vector(cycles)
  let lag_q_n = vector(cycles)
  let n = 1
  while n <= cycles
    let cycle_start = rise_i[n-1]
    let fall_start = fall_i[n-1]
    let cycle_time = rise_i[n]-rise_i[n-1]
    let edge_q_rise = 0
    let edge_q_fall = 0
    let edge_i_n = 0
    let edge_q_n = 0
    meas tran edge_q_rise when v(clk_q_p)=$&half rise=1 from=$&cycle_start
    meas tran edge_q_fall when v(clk_q_p)=$&half fall=1 from=$&fall_start
    meas tran edge_i_n when v(clk_i_n)=$&half rise=1 from=$&cycle_start
    meas tran edge_q_n when v(clk_q_n)=$&half rise=1 from=$&cycle_start
    let lag_rise[n-1] = 360*(edge_q_rise-cycle_start)/cycle_time
    let lag_fall[n-1] = 360*(edge_q_fall-fall_start)/cycle_time
    let lag_i_n[n-1] = 360*(edge_i_n-cycle_start)/cycle_time
    let lag_q_n[n-1] = 360*(edge_q_n-cycle_start)/cycle_time
    let n = n + 1
  end

  if vecmin(lag_rise) <= 0 or vecmax(lag_rise) >= 180 or vecmin(lag_fall) <= 0 or vecmax(lag_fall) >= 180
    let outputs_valid = 0
    echo "error: clk_q_p is not 0 to 180 degrees behind clk_i_p on every edge"
  end
  if vecmin(lag_i_n) <= 90 or vecmax(lag_i_n) >= 270
    let outputs_valid = 0
    echo "error: clk_i_n is not 90 to 270 degrees behind clk_i_p on every rising edge"
  end
  if vecmin(lag_q_n) <= 180 or vecmax(lag_q_n) >= 360
    let outputs_valid = 0
    echo "error: clk_q_n is not 180 to 360 degrees behind clk_i_p on every rising edge"
  end
end

if valid = 1
  if outputs_valid = 1
    let out_phase_lag_rise_deg = mean(lag_rise)
    let out_phase_lag_fall_deg = mean(lag_fall)
    let out_phase_error_deg = abs(out_phase_lag_rise_deg-90)
    if abs(out_phase_lag_fall_deg-90) > out_phase_error_deg
      let out_phase_error_deg = abs(out_phase_lag_fall_deg-90)
    end
    let out_duty_min_pct = vecmin(duty_out)
    let out_duty_max_pct = vecmax(duty_out)
    let out_duty_drift_pct = vecmax(drift_out)
    let out_high_min_pct = vecmin(high_out)
    let out_low_max_pct = vecmax(low_out)
    echo "out_phase_error_deg = $&out_phase_error_deg"
    echo "out_phase_lag_rise_deg = $&out_phase_lag_rise_deg"
    echo "out_phase_lag_fall_deg = $&out_phase_lag_fall_deg"
    echo "out_duty_min_pct = $&out_duty_min_pct"
    echo "out_duty_max_pct = $&out_duty_max_pct"
    echo "out_duty_drift_pct = $&out_duty_drift_pct"
    echo "out_high_min_pct = $&out_high_min_pct"
    echo "out_low_max_pct = $&out_low_max_pct"
    let slot = 0
    foreach clock clk_i_p clk_i_n clk_q_p clk_q_n
      let duty = duty_out[slot]
      let high = high_out[slot]
      let low = low_out[slot]
      echo "$clock duty $&duty %, high $&high %, low $&low % of the supply"
      let slot = slot + 1
    end
  end
end
* cpu and wall minutes of this run
shell sh $ROOT/benches/usage.sh
.endc
.end
