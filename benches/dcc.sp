i/q buffers' duty-cycle correctors from a distorted tank pair, held and then on
.include ../cells/iqbuf.sp
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice

.param vdd=1.2
.param freq=6.4g
.param amp=0.34
.param vcm=0.6
* a second harmonic in opposite phase on the two nodes of each tank pair widens one node's half wave and
* narrows the other's, so the two converters of a pair start with unequal duties
.param harmonic=0.1
.param t_on=10n
.csparam t_on={t_on}

vsupply vdd 0 {vdd}
vbench vdd_bench 0 {vdd}

* tank pairs with their common level raised 0.14 V above the tanks' running level
vfund_i_p fund_i_p 0 sin({vcm} {amp} {freq} 0 0 0)
vharm_i_p drive_i_p fund_i_p sin(0 {harmonic} {2*freq} 0 0 90)
vfund_i_n fund_i_n 0 sin({vcm} {amp} {freq} 0 0 180)
vharm_i_n drive_i_n fund_i_n sin(0 {harmonic} {2*freq} 0 0 270)
vfund_q_p fund_q_p 0 sin({vcm} {amp} {freq} 0 0 -90)
vharm_q_p drive_q_p fund_q_p sin(0 {harmonic} {2*freq} 0 0 -90)
vfund_q_n fund_q_n 0 sin({vcm} {amp} {freq} 0 0 90)
vharm_q_n drive_q_n fund_q_n sin(0 {harmonic} {2*freq} 0 0 90)
rtank_i_p drive_i_p i_p 200
rtank_i_n drive_i_n i_n 200
rtank_q_p drive_q_p q_p 200
rtank_q_n drive_q_n q_n 200

* corrector held, then on at t_on through a kit inverter
vmode nmode 0 pwl(0 {vdd} {t_on} {vdd} {t_on+50p} 0)
xmode dcc_on nmode vdd_bench 0 sg13g2_inv_1

xbuffer vdd 0 i_p i_n q_p q_n dcc_on clk_i_p clk_i_n clk_q_p clk_q_n iqbuf
xload_i_p clk_i_p 0 cap_cmim w=5.16u l=5.16u
xload_i_n clk_i_n 0 cap_cmim w=5.16u l=5.16u
xload_q_p clk_q_p 0 cap_cmim w=5.16u l=5.16u
xload_q_n clk_q_n 0 cap_cmim w=5.16u l=5.16u

.options method=trap
.tran 3.125p 60n 0 3.125p

.control
set num_threads=1
run

* per-cycle duty of each pin at half the supply, from the rising edges after 2 ns
let half = 0.5*mean(v(vdd))
let period = 1/6.4e9
let t_end = 60n
let cycles = 370
let raw_min = 100
let raw_max = 0
let duty_min = 100
let duty_max = 0
let settle = 0
let settled = 1
let valid = 1
foreach node clk_i_p clk_i_n clk_q_p clk_q_n
  let duty = vector(cycles)
  let start = vector(cycles)
  let n = 1
  let count = 0
  while n <= cycles
    meas tran t_r when v($node)=$&half rise=$&n from=2n
    let after = t_r + 1p
    meas tran t_f when v($node)=$&half fall=1 from=$&after
    meas tran t_n when v($node)=$&half rise=1 from=$&after
    if t_n < t_r + 1p
      break
    end
    if t_n > t_end
      break
    end
    let duty[n-1] = 100*(t_f-t_r)/(t_n-t_r)
    let start[n-1] = t_r
    let count = n
    let n = n + 1
  end
  if count < 340
    let valid = 0
  end

  * raw: the 24 cycles before the corrector is turned on; corrected: the last 24 cycles
  let raw_sum = 0
  let raw_count = 0
  let end_sum = 0
  let k = 0
  while k < count
    if start[k] < t_on
      if start[k] > t_on - 25*period
        let raw_sum = raw_sum + duty[k]
        let raw_count = raw_count + 1
      end
    end
    if k >= count - 24
      let end_sum = end_sum + duty[k]
    end
    let k = k + 1
  end
  if raw_count < 20
    let valid = 0
  end
  let raw = 0
  if raw_count > 0
    let raw = raw_sum/raw_count
  end
  let corrected = end_sum/24
  echo "$node raw_pct = $&raw corrected_pct = $&corrected"
  if raw < raw_min
    let raw_min = raw
  end
  if raw > raw_max
    let raw_max = raw
  end
  if corrected < duty_min
    let duty_min = corrected
  end
  if corrected > duty_max
    let duty_max = corrected
  end

  * settled from the first cycle after which every cycle stays within 1 % of 50 %
  let last_out = t_on
  let k = 0
  while k < count
    if start[k] > t_on
      if abs(duty[k] - 50) > 1
        let last_out = start[k] + period
      end
    end
    let k = k + 1
  end
  let node_settle = last_out - t_on
  if node_settle > settle
    let settle = node_settle
  end
  * a pin whose last cycle is still outside the band never settled in the run
  if count > 0
    if abs(duty[count-1] - 50) > 1
      let settled = 0
    end
  end
end

let settle_ns = 1e9*settle
if valid = 1
  echo "raw_min_pct = $&raw_min"
  echo "raw_max_pct = $&raw_max"
  echo "duty_min_pct = $&duty_min"
  echo "duty_max_pct = $&duty_max"
  if settled = 1
    echo "settle_ns = $&settle_ns"
  else
    echo "note: an output clock's last cycle is outside 49 to 51 %, so the correctors did not settle within the run and settle_ns is not given"
  end
else
  echo "error: a pin did not give 340 whole cycles, or too few before the corrector was turned on"
end
* cpu and wall minutes of this run
shell sh $ROOT/benches/usage.sh
.endc
.end
