qvco from rest at one band and control voltage
.include ../cells/coil.sp
.include ../cells/qvco.sp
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
.param kick=1
.param enable=1
.param bit0={band-2*floor(band/2)}
.param bit1={floor(band/2)-2*floor(band/4)}
.param bit2={floor(band/4)-2*floor(band/8)}
.param bit3={floor(band/8)-2*floor(band/16)}

* the bias cell starts at its operating point and supplies the 100 uA sink, the tanks start at rest
vsupply vdd 0 {vdd}
vbias_supply vdd_bias 0 {vdd}
xbias vdd_bias 0 en ibias icml_i icml_q icp vforce_lo vforce_mid vforce_hi vvar bias

* the bias cell's other outputs into diodes like their consumers'
xdi icml_i icml_i 0 0 sg13_lv_nmos w=4u l=0.5u
xdq icml_q icml_q 0 0 sg13_lv_nmos w=4u l=0.5u
xdp icp icp 0 0 sg13_lv_nmos w=4u l=0.5u

* enable and band code through kit inverters
venable nen 0 {vdd*(1-enable)}
xdrven en nen vdd_bias 0 sg13g2_inv_1
vband0 nb0 0 {vdd*(1-bit0)}
vband1 nb1 0 {vdd*(1-bit1)}
vband2 nb2 0 {vdd*(1-bit2)}
vband3 nb3 0 {vdd*(1-bit3)}
xdrv0 b0 nb0 vdd 0 sg13g2_inv_1
xdrv1 b1 nb1 vdd 0 sg13g2_inv_1
xdrv2 b2 nb2 vdd 0 sg13g2_inv_1
xdrv3 b3 nb3 vdd 0 sg13g2_inv_1

* control voltage through the loop filter's r3 and c3
vcontrol nctl 0 {vt}
xfilter nctl nc1 vtune 0 lpf

xvco vdd 0 vtune b0 b1 b2 b3 en ibias vvar vforce_mid i_p i_n q_p q_n qvco

* div2 and iqbuf inputs, 15 fF of cmim and 5 fF of wiring each
xli_p i_p 0 cap_cmim w=3.16u l=3.16u
xli_n i_n 0 cap_cmim w=3.16u l=3.16u
xlq_p q_p 0 cap_cmim w=3.16u l=3.16u
xlq_n q_n 0 cap_cmim w=3.16u l=3.16u
xwi_p i_p 0 cparasitic c=5f
xwi_n i_n 0 cparasitic c=5f
xwq_p q_p 0 cparasitic c=5f
xwq_n q_n 0 cparasitic c=5f

* start-up asymmetry, the same in both cores so the tanks stay matched
* kick=-1 moves it to the other side
* the asymmetry acts only while its nodes move, so its far side takes one kit inverter edge at 100 ps (about 0.1 fC),
* because with a still far side the tanks stayed balanced for 80 ns at the slow process, -40 C and band 3
vstart nstart 0 pwl(0 {vdd} 100p {vdd} 150p 0)
xdrvstart start nstart vdd_bias 0 sg13g2_inv_1
xkick_ip i_p start cparasitic c={0.05f*(1+kick)}
xkick_in i_n start cparasitic c={0.05f*(1-kick)}
xkick_qp q_p start cparasitic c={0.05f*(1+kick)}
xkick_qn q_n start cparasitic c={0.05f*(1-kick)}

.options method=trap

.control
set num_threads=1
tran 2.857p 72n 0 2.857p
let vi = v(i_p)-v(i_n)
let vq = v(q_p)-v(q_n)

* 60 cycles after start-up
meas tran t_first when vi=0 rise=1 from=60n
meas tran t_last when vi=0 rise=61 from=60n
let f_ghz = 60/(t_last-t_first)/1e9

* phase averaged over 20 cycles
let phase_sum = 0
let n = 1
while n <= 20
  meas tran t_i when vi=0 rise=$&n from=$&t_first
  meas tran t_q when vq=0 rise=1 from=$&t_i
  let phase_sum = phase_sum + 360*(t_q-t_i)*f_ghz*1e9
  let n = n + 1
end
let iq_phase_deg = phase_sum/20
if iq_phase_deg > 180
  let iq_phase_deg = iq_phase_deg - 360
end

meas tran i_avg avg i(vsupply) from=$&t_first to=$&t_last
let i_vdd_ma = -1e3*i_avg

meas tran v_max max v(i_p) from=$&t_first to=$&t_last
meas tran v_min min v(i_p) from=$&t_first to=$&t_last
meas tran v_mean avg v(i_p) from=$&t_first to=$&t_last
let amp_v = (v_max-v_min)/2
let cm_v = v_mean

let v_up = 1.8*amp_v
meas tran t_up when vi=$&v_up cross=1
let startup_ns = t_up*1e9

* 60 cycles from 10 ns after start-up against the settled count
let t_early = t_up + 10n
meas tran t_early_first when vi=0 rise=1 from=$&t_early
meas tran t_early_last when vi=0 rise=61 from=$&t_early
let f_early_ghz = 60/(t_early_last-t_early_first)/1e9
let settle_offset_mhz = abs(f_early_ghz-f_ghz)*1e3

echo "f_ghz = $&f_ghz"
echo "iq_phase_deg = $&iq_phase_deg"
echo "i_vdd_ma = $&i_vdd_ma"
echo "amp_v = $&amp_v"
echo "cm_v = $&cm_v"
echo "startup_ns = $&startup_ns"
echo "f_early_ghz = $&f_early_ghz"
echo "settle_offset_mhz = $&settle_offset_mhz"
* cpu and wall minutes of this run
shell sh $ROOT/benches/usage.sh
.endc
.end
