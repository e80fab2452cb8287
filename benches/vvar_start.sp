varactor bias of the qvco from enable to the first search window
.include ../cells/coil.sp
.include ../cells/qvco.sp
.include ../cells/lpf.sp
.include ../cells/cp.sp
.include ../cells/bias.sp
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.include sg13g2_stdcell.spice

.param vdd=1.2
.param coil_q=11
* the sequencer's start (20 cycles) and mid force (15 cycles) at 50 MHz put the first window 0.7 us after enable
.param t_enable=20n
.param t_window={t_enable+700n}
.param enable_static=0

vsupply vdd 0 {vdd}
xtiehi tie_high vdd 0 sg13g2_tiehi
xtielo tie_low vdd 0 sg13g2_tielo

* enable through a kit inverter, high from the start in the run that gives the final level
venable nen 0 pwl(0 {vdd*(1-enable_static)} {t_enable} {vdd*(1-enable_static)} {t_enable+100p} 0)
xdrven en nen vdd 0 sg13g2_inv_1

xbias vdd 0 en iqvco icml_i icml_q icp vforce_lo vforce_mid vforce_hi vvar bias
xdi icml_i icml_i 0 0 sg13_lv_nmos w=4u l=0.5u
xdq icml_q icml_q 0 0 sg13_lv_nmos w=4u l=0.5u

* vtune forced to the mid level by the pump, as in the start and mid force states, trim 11, band 7
xcp vdd 0 tie_low tie_high tie_low tie_high icp tie_high tie_high tie_low tie_high tie_low tie_high tie_high tie_low
+ vforce_lo vforce_mid vforce_hi cpout c1 cp
xlpf cpout c1 vtune 0 lpf
xwvt vtune 0 cparasitic c=10f
xqvco vdd 0 vtune tie_high tie_high tie_high tie_low en iqvco vvar vforce_mid i_p i_n q_p q_n qvco

* divide-by-2 and buffer inputs, 15 fF of cmim and 5 fF of wiring each
xli_p i_p 0 cap_cmim w=3.16u l=3.16u
xli_n i_n 0 cap_cmim w=3.16u l=3.16u
xlq_p q_p 0 cap_cmim w=3.16u l=3.16u
xlq_n q_n 0 cap_cmim w=3.16u l=3.16u
xwi_p i_p 0 cparasitic c=5f
xwi_n i_n 0 cparasitic c=5f
xwq_p q_p 0 cparasitic c=5f
xwq_n q_n 0 cparasitic c=5f

.options method=trap

.control
set num_threads=1

* final level with enable held high
alterparam enable_static=1
reset
op
let vvar_final = v(vvar)
* vectors stay in the plot of their run, so the level passes on in a variable
set final = "$&vvar_final"

* from enable; the tanks are symmetric and noiseless, so they stay at their balanced point and the run
* leaves out the fall of their common level when they start, which the short takes out long before the window
alterparam enable_static=0
reset
* the control block sees no parameters, so the enable and window times are repeated here
* the run goes on past the window to find the end of the short at every corner
tran 1n 1.2u 0 2n
meas tran vvar_window find v(vvar) at=720n
meas tran short_end when v(xbias.short_n)=0.5 rise=1
let vvar_final_v = $final
let vvar_window_error_mv = abs(vvar_window-vvar_final_v)*1e3
let short_us = (short_end-20n)*1e6
let tank_difference = v(i_p)-v(i_n)
meas tran tank_pp pp tank_difference from=20n to=720n
let tank_swing_mv = tank_pp*1e3

echo "vvar_final_v = $&vvar_final_v"
echo "vvar_window_error_mv = $&vvar_window_error_mv"
echo "short_us = $&short_us"
echo "tank_swing_mv = $&tank_swing_mv"
* cpu and wall minutes of this run
shell sh $ROOT/benches/usage.sh
.endc
.end
