bias cell start-up, currents and force voltages
.include ../cells/bias.sp
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.include sg13g2_stdcell.spice
.param vdd=1.2

* supply ramp, en raised with the supply, dropped at 4.5 us and raised again at 5.5 us
vsupply vdd 0 pwl(0 0 1u {vdd})
vbias_supply vdd vdd_bias 0
ven_in en_in 0 pwl(0 0 1u {vdd} 4.5u {vdd} 4.50005u 0 5.5u 0 5.50005u {vdd})
xen_buffer en en_in vdd 0 sg13g2_buf_1

xdut vdd_bias 0 en iqvco icml_i icml_q icp vforce_lo vforce_mid vforce_hi vvar bias

* consumer mirror inputs, the qvco diode wide enough to sit near vdd - 0.5 V at 100 uA
viqvco vdd qvco_pin 0
xqvco_diode iqvco iqvco qvco_pin qvco_pin sg13_lv_pmos w=20u l=0.5u ng=4
vicml_i icml_i div2_i_pin 0
xdiv2_i_diode div2_i_pin div2_i_pin 0 0 sg13_lv_nmos w=4u l=0.5u
vicml_q icml_q div2_q_pin 0
xdiv2_q_diode div2_q_pin div2_q_pin 0 0 sg13_lv_nmos w=4u l=0.5u
vicp icp cp_pin 0
xcp_diode cp_pin cp_pin 0 0 sg13_lv_nmos w=4u l=0.5u

* wiring to the pump, whose force path has its own bench
xlo_load vforce_lo 0 cparasitic c=50f
xmid_load vforce_mid 0 cparasitic c=50f
xhi_load vforce_hi 0 cparasitic c=50f

* replica of the loop filter r1 for icp x r1
vreplica replica 0 dc 1
xr1_replica replica 0 0 rppd w=2u l=61.5u

.control
set num_threads=1
tran 2n 7.5u 0 5n uic

meas tran vref_volt find v(xdut.ref) at=2.9u
* currents are averaged because trap rings on single time points of capacitor currents
meas tran iqvco_amp avg i(viqvco) from=2.7u to=2.9u
meas tran icml_i_amp avg i(vicml_i) from=2.7u to=2.9u
meas tran icml_q_amp avg i(vicml_q) from=2.7u to=2.9u
meas tran icp_amp avg i(vicp) from=2.7u to=2.9u
meas tran vforce_lo_volt find v(vforce_lo) at=2.9u
meas tran vforce_mid_volt find v(vforce_mid) at=2.9u
meas tran vforce_hi_volt find v(vforce_hi) at=2.9u
meas tran i_vdd_amp avg i(vbias_supply) from=2.7u to=2.9u
meas tran iqvco_pin_volt find v(iqvco) at=2.9u
meas tran icml_pin_volt find v(icml_i) at=2.9u
meas tran icp_pin_volt find v(icp) at=2.9u
let vref_v = vref_volt
let vforce_lo_v = vforce_lo_volt
let vforce_mid_v = vforce_mid_volt
let vforce_hi_v = vforce_hi_volt
let iqvco_ua = iqvco_amp*1e6
let icml_i_ua = icml_i_amp*1e6
let icml_q_ua = icml_q_amp*1e6
let icp_ua = icp_amp*1e6
let i_vdd_ua = i_vdd_amp*1e6
let r1_kohm = -1e-3/i(vreplica)[length(i(vreplica))-1]
let icp_r1_v = icp_ua*1e-6*r1_kohm*1e3

* every current is v/r on rppd, so it is checked against nominal scaled to the corner sheet resistance (the replica reads 7.98 kohm at res_typ)
let scale = r1_kohm/7.98
let ok_iqvco = abs(iqvco_ua*scale/100-1) lt 0.1
let ok_icml = abs(icml_i_ua*scale/50-1) lt 0.1 & abs(icml_q_ua*scale/50-1) lt 0.1
let ok_icp = abs(icp_ua*scale/20-1) lt 0.1
let started = ok_iqvco & ok_icml & ok_icp

meas tran iqvco_off avg i(viqvco) from=5.2u to=5.4u
meas tran icml_i_off avg i(vicml_i) from=5.2u to=5.4u
meas tran icp_off avg i(vicp) from=5.2u to=5.4u
meas tran i_vdd_off avg i(vbias_supply) from=5.2u to=5.4u
let i_off_ua = (abs(iqvco_off)+abs(icml_i_off)+abs(icp_off))*1e6
let i_vdd_off_ua = i_vdd_off*1e6

meas tran iqvco_again avg i(viqvco) from=7.2u to=7.4u
meas tran icml_again avg i(vicml_i) from=7.2u to=7.4u
meas tran icp_again avg i(vicp) from=7.2u to=7.4u
let restarted = abs(iqvco_again*1e6*scale/100-1) lt 0.1 & abs(icml_again*1e6*scale/50-1) lt 0.1 & abs(icp_again*1e6*scale/20-1) lt 0.1

echo "vref_v = $&vref_v"
echo "iqvco_ua = $&iqvco_ua"
echo "icml_i_ua = $&icml_i_ua"
echo "icml_q_ua = $&icml_q_ua"
echo "icp_ua = $&icp_ua"
echo "vforce_lo_v = $&vforce_lo_v"
echo "vforce_mid_v = $&vforce_mid_v"
echo "vforce_hi_v = $&vforce_hi_v"
echo "i_vdd_ua = $&i_vdd_ua"
echo "iqvco_pin_v = $&iqvco_pin_volt"
echo "icml_pin_v = $&icml_pin_volt"
echo "icp_pin_v = $&icp_pin_volt"
echo "started = $&started"
echo "r1_kohm = $&r1_kohm"
echo "icp_r1_v = $&icp_r1_v"
echo "i_off_ua = $&i_off_ua"
echo "i_vdd_off_ua = $&i_vdd_off_ua"
echo "restarted = $&restarted"
* cpu and wall minutes of this run
shell sh $ROOT/benches/usage.sh
.endc
.end
