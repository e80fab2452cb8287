iq output buffers, quadrature tank drive into 40 fF
.include ../cells/iqbuf.sp
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice

.param vdd=1.2
.param dvdd=0
.param freq=6.4g
.param amp=0.34
.param vcm=0.5

vsupply vdd 0 {vdd+dvdd}
vground vss 0 0
vbench vdd_bench 0 {vdd}

* corrector on through a kit inverter
vcorrect ndcc 0 0
xdrvdcc dcc_on ndcc vdd_bench 0 sg13g2_inv_1

* quadrature tank at the smallest amplitude the qvco gives, q lagging i by 90 degrees
vsource_i_p drive_i_p 0 sin({vcm} {amp} {freq} 0 0 0)
vsource_i_n drive_i_n 0 sin({vcm} {amp} {freq} 0 0 180)
vsource_q_p drive_q_p 0 sin({vcm} {amp} {freq} 0 0 -90)
vsource_q_n drive_q_n 0 sin({vcm} {amp} {freq} 0 0 90)

* tank impedance
rtank_i_p drive_i_p i_p 200
rtank_i_n drive_i_n i_n 200
rtank_q_p drive_q_p q_p 200
rtank_q_n drive_q_n q_n 200

xbuffer vdd vss i_p i_n q_p q_n dcc_on clk_i_p clk_i_n clk_q_p clk_q_n iqbuf

* specified load, 40 fF each
xload_i_p clk_i_p vss cap_cmim w=5.16u l=5.16u
xload_i_n clk_i_n vss cap_cmim w=5.16u l=5.16u
xload_q_p clk_q_p vss cap_cmim w=5.16u l=5.16u
xload_q_n clk_q_n vss cap_cmim w=5.16u l=5.16u

.options method=trap
.tran {1/freq/100} {70/freq} 0 {1/freq/100}
* the supply runs need only the edge after cycle 60
.csparam slope_step={1/freq/100}
.csparam slope_stop={63/freq}

.control
set num_threads=1

run

* the ac-coupled bias points settle over about 40 cycles, so measure from cycle 60
let vdiff_i = v(i_p)-v(i_n)
meas tran vdd_level find v(vdd) at=1n
let half = vdd_level/2
meas tran t_in when vdiff_i=0 rise=60
meas tran t_in_next when vdiff_i=0 rise=61
let period = t_in_next-t_in

* follow one edge stage by stage, because the total delay can exceed a period
meas tran t_stage1 when v(xbuffer.xpair_i.s1_p)=$&half fall=1 td=$&t_in
meas tran t_stage2 when v(xbuffer.xpair_i.s2_p)=$&half rise=1 td=$&t_stage1
meas tran t_stage3 when v(xbuffer.xpair_i.s3_p)=$&half fall=1 td=$&t_stage2
meas tran t_rise when v(clk_i_p)=$&half rise=1 td=$&t_stage3

meas tran t_fall when v(clk_i_p)=$&half fall=1 td=$&t_rise
meas tran t_rise_next when v(clk_i_p)=$&half rise=1 td=$&t_fall
meas tran t_q_rise when v(clk_q_p)=$&half rise=1 td=$&t_rise
let t_skew_from = t_rise-period/4
meas tran t_n_fall when v(clk_i_n)=$&half fall=1 td=$&t_skew_from
let t_end = t_in+8*period
meas tran current_avg avg i(vsupply) from=$&t_in to=$&t_end
meas tran out_high_v max v(clk_i_p) from=$&t_in to=$&t_end
meas tran out_low_v min v(clk_i_p) from=$&t_in to=$&t_end

let freq_ghz = 1e-9/period
let duty_pct = 100*(t_fall-t_rise)/(t_rise_next-t_rise)
let delay_ps = 1e12*(t_rise-t_in)
let skew_ps = 1e12*(t_n_fall-t_rise)
let iq_out_deg = 360*(t_q_rise-t_rise)/period
let i_vdd_ma = -1e3*current_avg
let power_mw = i_vdd_ma*vdd_level

* swing of every output, as its lowest high and highest low level over the eight cycles
let high_out = vector(4)
let low_out = vector(4)
let slot = 0
foreach clock clk_i_p clk_i_n clk_q_p clk_q_n
  let high_at = vector(8)
  let low_at = vector(8)
  let n = 0
  while n < 8
    let cycle_start = t_in+n*period
    let cycle_end = cycle_start+period
    meas tran level_high max v($clock) from=$&cycle_start to=$&cycle_end
    meas tran level_low min v($clock) from=$&cycle_start to=$&cycle_end
    let high_at[n] = level_high
    let low_at[n] = level_low
    let n = n + 1
  end
  let high_out[slot] = 100*vecmin(high_at)/vdd_level
  let low_out[slot] = 100*vecmax(low_at)/vdd_level
  let slot = slot + 1
end
let out_high_min_pct = vecmin(high_out)
let out_low_max_pct = vecmax(low_out)

* tank loading from the fundamentals at the i_p pin
let omega = 2*pi/period
let pin_current = (v(drive_i_p)-v(i_p))/200
let v_cos = v(i_p)*cos(omega*time)
let v_sin = v(i_p)*sin(omega*time)
let i_cos = pin_current*cos(omega*time)
let i_sin = pin_current*sin(omega*time)
meas tran v_cos_int integ v_cos from=$&t_in to=$&t_end
meas tran v_sin_int integ v_sin from=$&t_in to=$&t_end
meas tran i_cos_int integ i_cos from=$&t_in to=$&t_end
meas tran i_sin_int integ i_sin from=$&t_in to=$&t_end
let admittance = (i_cos_int-j(i_sin_int))/(v_cos_int-j(v_sin_int))
let cin_ff = 1e15*imag(admittance)/omega

print cin_ff freq_ghz duty_pct delay_ps skew_ps iq_out_deg i_vdd_ma power_mw out_high_v out_low_v out_high_min_pct out_low_max_pct

* delay slope from runs 10 mV either side of the corner's supply
alterparam dvdd=-0.01
reset
tran $&slope_step $&slope_stop 0 $&slope_step
let vdiff_i = v(i_p)-v(i_n)
meas tran vdd_level_down find v(vdd) at=1n
let half_down = vdd_level_down/2
meas tran t_in_down when vdiff_i=0 rise=60
meas tran t_rise_down when v(clk_i_p)=$&half_down rise=1 td=$&t_in_down

alterparam dvdd=0.01
reset
tran $&slope_step $&slope_stop 0 $&slope_step
let vdiff_i = v(i_p)-v(i_n)
meas tran vdd_level_up find v(vdd) at=1n
let half_up = vdd_level_up/2
meas tran t_in_up when vdiff_i=0 rise=60
meas tran t_rise_up when v(clk_i_p)=$&half_up rise=1 td=$&t_in_up

* the edge moves far less than half a period, so the shift is taken modulo one period
* each run keeps its vectors in its own plot, so a failed run cannot lend an old value
let shift = (t_rise_up-t_in_up)-(tran2.t_rise_down-tran2.t_in_down)
let shift = shift-tran1.period*nint(shift/tran1.period)
let delay_slope_ps_per_v = 1e12*shift/(vdd_level_up-tran2.vdd_level_down)
print delay_slope_ps_per_v
* cpu and wall minutes of this run
shell sh $ROOT/benches/usage.sh
.endc
.end
