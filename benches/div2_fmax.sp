cml divide-by-2, highest input frequency from a tank node pair
.param fin=5g amp=0.3
.param tank_cm=0.6

* supplies
vdd vdd 0 {vdd}
vbias_supply bias_supply 0 {vdd}

* the bias cell on its own supply
xbias bias_supply 0 bias_supply qvco_bias ibias cml_spare cp_bias vforce_lo vforce_mid vforce_hi vvar bias
xqvco_bias qvco_bias qvco_bias bias_supply bias_supply sg13_lv_pmos w=9u l=0.26u ng=3
xcml_spare cml_spare cml_spare 0 0 sg13_lv_nmos w=4u l=0.5u
xcp_bias cp_bias cp_bias 0 0 sg13_lv_nmos w=4u l=0.5u

* tank node pair through its own impedance
vtank_p tank_p 0 sin({tank_cm} {amp} {fin} 0 0 0)
vtank_n tank_n 0 sin({tank_cm} {amp} {fin} 0 0 180)
rtank_p tank_p in_p 200
rtank_n tank_n in_n 200

xdiv2 vdd 0 in_p in_n ibias out_p out_n div2

* start off the balanced point, which the noiseless loop would otherwise keep
.ic v(out_p)=1.2 v(out_n)=0.8

* slice load and wiring
vload_supply vdd_load 0 {vdd}
xslice vdd_load 0 out_p out_n slice_out c2c
xwload_p out_p 0 cparasitic c=4f
xwload_n out_n 0 cparasitic c=4f

.control
set num_threads=1

* search settings
let f_start_ghz = 5
let f_step_ghz = 1
let steps = 12
let halvings = 6
let settle = 3n
let cycles = 20

* search state
* each run gets its own plot, so everything carried across runs is made here, in the const plot
let f_ghz = f_start_ghz
let f_pass_ghz = 0
let f_fail_ghz = 0
let frequencies_tried = 0
let halved = 0
let passed = 0
let searching = 1

while searching
  let f_hz = f_ghz*1e9
  alterparam fin = $&f_hz
  reset
  let tstep = 1/(40*f_hz)
  let tstop = settle + (cycles + 3)*2/f_hz
  tran $&tstep $&tstop 0 $&tstep
  let out_diff = v(out_p)-v(out_n)

  * swing and rising crossings after settling
  meas tran diff_max max out_diff from=$&settle to=$&tstop
  meas tran diff_min min out_diff from=$&settle to=$&tstop
  let swing_diff_v = diff_max - diff_min
  let above = out_diff gt 0
  let last = length(above) - 1
  let before_last = last - 1
  let rising = (above[1,$&last] - above[0,$&before_last]) gt 0
  let late = time[1,$&last] gt settle
  let rise_count = mean(rising*late)*length(rising)

  * output frequency over whole cycles
  * the edge measures run only where the count shows enough edges, since a failed measure would void the run
  let passed = 0
  if swing_diff_v gt 0.2 and rise_count ge cycles + 2
    let edge_last = cycles + 1
    meas tran t_first when out_diff=0 td=$&settle rise=1
    meas tran t_last when out_diff=0 td=$&settle rise=$&edge_last
    let fout_hz = cycles/(t_last - t_first)
    let ratio = f_hz/fout_hz
    if abs(ratio/2 - 1) lt 0.005
      let passed = 1
    end
    echo "trial at $&f_ghz GHz: swing $&swing_diff_v V, ratio $&ratio"
  else
    echo "trial at $&f_ghz GHz: swing $&swing_diff_v V, $&rise_count rising crossings"
  end
  destroy $curplot
  let frequencies_tried = frequencies_tried + 1

  if passed
    let f_pass_ghz = f_ghz
  else
    let f_fail_ghz = f_ghz
  end

  * next frequency: upward steps until the first fail, then halve the interval
  * six halvings of the 1 GHz step leave f_max within 15.6 MHz of the first fail
  if f_fail_ghz eq 0
    if frequencies_tried ge steps
      let searching = 0
    else
      let f_ghz = f_ghz + f_step_ghz
    end
  else
    if f_pass_ghz eq 0 or halved ge halvings
      let searching = 0
    else
      let f_ghz = (f_pass_ghz + f_fail_ghz)/2
      let halved = halved + 1
    end
  end
end

print frequencies_tried
if f_pass_ghz eq 0
  echo "div2 does not divide by 2 at the lowest frequency tried, $&f_start_ghz GHz"
else
  let f_max_ghz = f_pass_ghz
  print f_max_ghz
end
if f_fail_ghz eq 0
  echo "div2 divides by 2 up to the top of the search, so f_max is only a lower bound"
else
  print f_fail_ghz
end
* cpu and wall minutes of this run
shell sh $ROOT/benches/usage.sh
.endc
.end
