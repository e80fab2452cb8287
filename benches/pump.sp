pfd and charge pump with the loop filter, overlap, currents and net charge
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../cells/pfd.sp
.include ../cells/cp.sp
.include ../cells/lpf.sp

.param vdd=1.2
.param dly=0
.param code=22
.param vout=0.6
.param bias_len=102u
.param bit0={code-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)}

vdd vdd 0 {vdd}

* reference and feedback through their drivers
vref ref_source 0 pulse(0 {vdd} 1n 50p 50p 2.45n 5n)
vfb fb_source 0 pulse(0 {vdd} {1n+dly} 50p 50p 2.45n 5n)
xref_driver ref ref_source vdd 0 sg13g2_buf_4
xfb_driver fb fb_source vdd 0 sg13g2_buf_4

* bias stand-in, about 20 ua into each pump
* replace with the bias cell once it is in place, since this mirror follows vdd and the rppd corner more than icp does
xbias_ref bias_gate bias_gate vdd vdd sg13_lv_pmos w=4u l=1u ng=2
xbias_r bias_gate 0 0 rppd w=1u l={bias_len}
xbias_main ibias bias_gate vdd vdd sg13_lv_pmos w=4u l=1u ng=2
xbias_meas ibias_meas bias_gate vdd vdd sg13_lv_pmos w=4u l=1u ng=2

* vforce ladder, 40 kohm
xladder_0 0 vforce_lo 0 rppd w=1u l=47.4u
xladder_1 vforce_lo vforce_mid 0 rppd w=1u l=25.6u
xladder_2 vforce_mid vforce_hi 0 rppd w=1u l=25.6u
xladder_3 vforce_hi vdd 0 rppd w=1u l=55.1u

* trim code and force released
vbit0 nbit0 0 {vdd*(1-bit0)}
vbit1 nbit1 0 {vdd*(1-bit1)}
vbit2 nbit2 0 {vdd*(1-bit2)}
vbit3 nbit3 0 {vdd*(1-bit3)}
vbit4 nbit4 0 {vdd*(1-bit4)}
xtrim0 trim0 nbit0 vdd 0 sg13g2_inv_1
xtrim1 trim1 nbit1 vdd 0 sg13g2_inv_1
xtrim2 trim2 nbit2 vdd 0 sg13g2_inv_1
xtrim3 trim3 nbit3 vdd 0 sg13g2_inv_1
xtrim4 trim4 nbit4 vdd 0 sg13g2_inv_1
xforce_tie force vdd 0 sg13g2_tielo
xsel0_tie force_sel0 vdd 0 sg13g2_tielo
xsel1_tie force_sel1 vdd 0 sg13g2_tielo

* pfd, pump and filter
xpfd vdd 0 ref fb up upb dn dnb pfd
xcp vdd 0 up upb dn dnb ibias trim0 trim1 trim2 trim3 trim4 force force_sel0 force_sel1 vforce_lo vforce_mid vforce_hi out c1 cp
xlpf out c1 vtune 0 lpf

* the filter input is held near vout, so the net charge reads as the current of this capacitor
chold out 0 200p
.ic v(out)={vout} v(c1)={vout} v(vtune)={vout}

* second pump with static switches and its output on a source at vout
vmeas_up meas_up_in 0 0
vmeas_dn meas_dn_in 0 0
xmeas_upb meas_upb meas_up_in vdd 0 sg13g2_inv_1
xmeas_up meas_up meas_upb vdd 0 sg13g2_inv_1
xmeas_dn meas_dnb meas_dn_in vdd 0 sg13g2_inv_1
xmeas_dnb meas_dn meas_dnb vdd 0 sg13g2_inv_1
vmeas_out meas_out 0 {vout}
xcp_meas vdd 0 meas_up meas_upb meas_dn meas_dnb ibias_meas trim0 trim1 trim2 trim3 trim4 force force_sel0 force_sel1 vforce_lo vforce_mid vforce_hi meas_out meas_out cp

.control
set num_threads=1
option method=trap
save all @chold[i]

* pump currents at vout
op
let supply=v(vdd)
set supply=$&supply
alter vmeas_up dc=$supply
op
let current=i(vmeas_out)*1e6
set i_up_ua=$&current
alter vmeas_up dc=0
alter vmeas_dn dc=$supply
op
let current=-i(vmeas_out)*1e6
set i_dn_ua=$&current
alter vmeas_dn dc=0
let mismatch=200*( $i_up_ua - $i_dn_ua )/( $i_up_ua + $i_dn_ua )
echo "i_up_ua = $i_up_ua"
echo "i_dn_ua = $i_dn_ua"
echo "mismatch_pct = $&mismatch"

* six reference cycles, charge counted over the fifth
tran 1p 31n 0 2p
let half=$supply/2
meas tran up_rise when v(up)=$&half rise=5
meas tran dn_rise when v(dn)=$&half rise=5
meas tran up_fall when v(up)=$&half fall=5
meas tran dn_fall when v(dn)=$&half fall=5
let pfd_overlap_ps=(min(up_fall,dn_fall)-max(up_rise,dn_rise))*1e12
echo "pfd_overlap_ps = $&pfd_overlap_ps"
meas tran q_cycle integ @chold[i] from=20.5n to=25.5n
let q_net_fc=q_cycle*1e15
echo "q_net_fc = $&q_net_fc"
.endc
.end
