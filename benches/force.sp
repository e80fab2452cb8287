forced filter settling from the buffered force levels through the pump's pass gates
.include ../cells/bias.sp
.include ../cells/cp.sp
.include ../cells/lpf.sp
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.include sg13g2_stdcell.spice

* supply ramp with en
vsupply vdd 0 pwl(0 0 1u {vdd})
ven_in en_in 0 pwl(0 0 1u {vdd})
xen_buffer en en_in vdd 0 sg13g2_buf_1

xbias vdd 0 en iqvco icml_i icml_q icp bias_lo bias_mid bias_hi vvar bias

* consumer mirror inputs as in the bias bench
xqvco_diode iqvco iqvco vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4
xdiv2_i_diode icml_i icml_i 0 0 sg13_lv_nmos w=4u l=0.5u
xdiv2_q_diode icml_q icml_q 0 0 sg13_lv_nmos w=4u l=0.5u

* force level wiring to the pump
xlo_wire bias_lo vforce_lo Rparasitic r=20
xmid_wire bias_mid vforce_mid Rparasitic r=20
xhi_wire bias_hi vforce_hi Rparasitic r=20
xlo_wire_c vforce_lo 0 cparasitic c=50f
xmid_wire_c vforce_mid 0 cparasitic c=50f
xhi_wire_c vforce_hi 0 cparasitic c=50f

* pump idle, trim code 0
xup_tie up vdd 0 sg13g2_tielo
xupb_tie upb vdd 0 sg13g2_tiehi
xdn_tie dn vdd 0 sg13g2_tielo
xdnb_tie dnb vdd 0 sg13g2_tiehi
xtrim0_tie trim0 vdd 0 sg13g2_tielo
xtrim1_tie trim1 vdd 0 sg13g2_tielo
xtrim2_tie trim2 vdd 0 sg13g2_tielo
xtrim3_tie trim3 vdd 0 sg13g2_tielo
xtrim4_tie trim4 vdd 0 sg13g2_tielo

* force_sel mid, lo at 3.0 us, hi at 3.6 us, mid at 4.2 us, force released at 4.8 us
vforce_in force_in 0 pwl(0 {vdd} 4.8u {vdd} 4.80005u 0)
xforce_buffer force force_in vdd 0 sg13g2_buf_1
vsel0_in sel0_in 0 pwl(0 {vdd} 3u {vdd} 3.00005u 0 4.2u 0 4.20005u {vdd})
vsel1_in sel1_in 0 pwl(0 0 3.6u 0 3.60005u {vdd} 4.2u {vdd} 4.20005u 0)
xsel0_buffer force_sel0 sel0_in vdd 0 sg13g2_buf_1
xsel1_buffer force_sel1 sel1_in vdd 0 sg13g2_buf_1

xcp vdd 0 up upb dn dnb icp trim0 trim1 trim2 trim3 trim4 force force_sel0 force_sel1
+ vforce_lo vforce_mid vforce_hi out c1 cp
xlpf out c1 vtune 0 lpf

* varactor share of the vtune load, 0.21 pF estimate
xvaractor vtune 0 cap_cmim w=11.8u l=11.8u

.control
set num_threads=1
tran 1n 5u 0 1n uic

meas tran vforce_lo_v find v(vforce_lo) at=2.95u
meas tran vforce_mid_v find v(vforce_mid) at=2.95u
meas tran vforce_hi_v find v(vforce_hi) at=2.95u
meas tran ladder_hi_v find v(xbias.ladder_hi) at=2.95u
meas tran ladder_lo_v find v(xbias.ladder_lo) at=2.95u
meas tran i_vdd_amp avg i(vsupply) from=2.7u to=2.9u

* last time that c1 or vtune is more than 5 mV off the picked level, in each window
let t = time
let off_lo = (abs(v(c1)-v(vforce_lo)) gt 5m) | (abs(v(vtune)-v(vforce_lo)) gt 5m)
let off_hi = (abs(v(c1)-v(vforce_hi)) gt 5m) | (abs(v(vtune)-v(vforce_hi)) gt 5m)
let off_mid = (abs(v(c1)-v(vforce_mid)) gt 5m) | (abs(v(vtune)-v(vforce_mid)) gt 5m)
let in_lo = (t gt 3u) & (t le 3.6u)
let in_hi = (t gt 3.6u) & (t le 4.2u)
let in_mid = (t gt 4.2u) & (t le 4.8u)
let settle_lo_ns = (vecmax(off_lo*in_lo*t)-3u)*1e9
let settle_hi_ns = (vecmax(off_hi*in_hi*t)-3.6u)*1e9
let settle_mid_ns = (vecmax(off_mid*in_mid*t)-4.2u)*1e9
let force_settle_ns = settle_lo_ns
if settle_hi_ns gt force_settle_ns
  let force_settle_ns = settle_hi_ns
end
if settle_mid_ns gt force_settle_ns
  let force_settle_ns = settle_mid_ns
end
let i_vdd_ua = -i_vdd_amp*1e6

* ring of the lo and mid buffers from 100 ns after their release, with nothing on them
meas tran lo_free_end find v(vforce_lo) at=4.19u
meas tran mid_free_end find v(vforce_mid) at=3.59u
let lo_free = (t gt 3.7u) & (t le 4.19u)
let mid_free = (t gt 3.1u) & (t le 3.59u)
let ring_lo_mv = vecmax(abs(v(vforce_lo)-lo_free_end)*lo_free)*1e3
let ring_mid_mv = vecmax(abs(v(vforce_mid)-mid_free_end)*mid_free)*1e3
let free_ring_mv = ring_lo_mv
if ring_mid_mv gt free_ring_mv
  let free_ring_mv = ring_mid_mv
end

* c1 step from the pass gates' charge at release
meas tran c1_forced find v(c1) at=4.8u
meas tran c1_released find v(c1) at=5.0u
let release_step_mv = (c1_released-c1_forced)*1e3

* a window that never left the band means the step did not happen
let stepped = (settle_lo_ns gt 0) & (settle_hi_ns gt 0) & (settle_mid_ns gt 0)
if stepped
  echo "force_settle_ns = $&force_settle_ns"
else
  echo "force_settle_ns = nan"
end
echo "settle_lo_ns = $&settle_lo_ns"
echo "settle_hi_ns = $&settle_hi_ns"
echo "settle_mid_ns = $&settle_mid_ns"
echo "vforce_lo_v = $&vforce_lo_v"
echo "vforce_mid_v = $&vforce_mid_v"
echo "vforce_hi_v = $&vforce_hi_v"
echo "i_vdd_ua = $&i_vdd_ua"
echo "release_step_mv = $&release_step_mv"
echo "free_ring_mv = $&free_ring_mv"
* cpu and wall minutes of this run
shell sh $ROOT/benches/usage.sh
.endc
.end
