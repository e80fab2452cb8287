cml divide-by-2 driven from a tank node pair
.include ../cells/div2.sp
.include ../cells/c2c.sp
.include ../cells/bias.sp
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.param fin=6.4g amp=0.4
.param tank_cm=0.6
.csparam fin={fin}

* supplies
vdd vdd 0 {vdd}
vbias_supply bias_supply 0 {vdd}

* the bias cell on its own supply, so i_vdd_ma holds the div2 alone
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

* the next stage, a c2c slice on its own supply, and the wiring to it
vload_supply vdd_load 0 {vdd}
xslice vdd_load 0 out_p out_n slice_out c2c
xwload_p out_p 0 cparasitic c=4f
xwload_n out_n 0 cparasitic c=4f

.control
set num_threads=1
let settle = 3n
let cycles = 24
let tstep = 1/(50*fin)
let tstop = settle + (cycles + 2)*2/fin
tran $&tstep $&tstop 0 $&tstep
let out_diff = v(out_p)-v(out_n)

meas tran out_max max v(out_p) from=$&settle to=$&tstop
meas tran out_min min v(out_p) from=$&settle to=$&tstop
meas tran diff_max max out_diff from=$&settle to=$&tstop
meas tran diff_min min out_diff from=$&settle to=$&tstop
meas tran i_avg avg i(vdd) from=$&settle to=$&tstop
let swing_v = out_max - out_min
let swing_diff_v = diff_max - diff_min
let i_vdd_ma = -i_avg*1e3
print swing_v swing_diff_v i_vdd_ma

* edges count only on a real swing, and a failed meas keeps its old value, so start from sentinels
let t_first = -1
let t_last = -1
if swing_diff_v > 0.2
  meas tran t_first when out_diff=0 td=$&settle rise=1
  meas tran t_last when out_diff=0 td=$&settle rise=$&cycles
end
if t_first > 0 and t_last > t_first
  let fout_ghz = (cycles - 1)/(t_last - t_first)/1e9
  let ratio = fin/1e9/fout_ghz
  print fout_ghz ratio
else
  echo div2 output did not toggle
end
* cpu and wall minutes of this run
shell sh $ROOT/benches/usage.sh
.endc
.end
