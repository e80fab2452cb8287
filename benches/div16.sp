div16 at the ring clock, frequency, duty and supply current
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../cells/c2c.sp
.include ../cells/div16.sp

.param vdd=1.2
.param fin=3.2g
.param amplitude=0.4
.csparam fin_hz={fin}
.csparam step_s={1/(50*fin)}
.csparam stop_s={10n+96/fin}
.csparam half_v={vdd/2}
.csparam vdd_v={vdd}

* supplies for the divider, the lone slice and the loads
vdd vdd 0 {vdd}
vdd_slice vdd_slice 0 {vdd}
vdd_load vdd_load 0 {vdd}

* div2 outputs as sources behind their 300 ohm load resistors
vin_p src_p 0 sin({vdd-0.25} {amplitude} {fin} 0 0 0)
vin_n src_n 0 sin({vdd-0.25} {amplitude} {fin} 0 0 180)
rload_p src_p in_p 300
rload_n src_n in_n 300
vq_p srcq_p 0 sin({vdd-0.25} {amplitude} {fin} 0 0 90)
vq_n srcq_n 0 sin({vdd-0.25} {amplitude} {fin} 0 0 270)
rloadq_p srcq_p inq_p 300
rloadq_n srcq_n inq_n 300

xdiv vdd 0 in_p in_n fb fb_phase0 fb_phase1 fb_phase2 fb_phase3 fb_phase4 fb_phase5 fb_phase6 fb_phase7 div16
xlone vdd_slice 0 inq_p inq_n lone_out c2c

* pfd input estimate on fb
xpfd1 pfd1 fb vdd_load 0 sg13g2_inv_2
xpfd2 pfd2 fb vdd_load 0 sg13g2_inv_2

* phase samplers of the logic
xsample0 sample0 0 fb_phase0 vdd_load vdd_load 0 sg13g2_dfrbpq_1
xsample1 sample1 0 fb_phase1 vdd_load vdd_load 0 sg13g2_dfrbpq_1
xsample2 sample2 0 fb_phase2 vdd_load vdd_load 0 sg13g2_dfrbpq_1
xsample3 sample3 0 fb_phase3 vdd_load vdd_load 0 sg13g2_dfrbpq_1
xsample4 sample4 0 fb_phase4 vdd_load vdd_load 0 sg13g2_dfrbpq_1
xsample5 sample5 0 fb_phase5 vdd_load vdd_load 0 sg13g2_dfrbpq_1
xsample6 sample6 0 fb_phase6 vdd_load vdd_load 0 sg13g2_dfrbpq_1
xsample7 sample7 0 fb_phase7 vdd_load vdd_load 0 sg13g2_dfrbpq_1

* the slice and the ring have no stable dc state, and the fast corner
* operating point does not converge unless it starts with the clock low
.ic v(xdiv.xslice.ap)={0.5*vdd-0.02} v(xdiv.xslice.an)={0.5*vdd+0.02}
.ic v(xdiv.xslice.cp)=0 v(xdiv.xslice.cn)={vdd}
.ic v(xdiv.clk_slice)=0 v(xdiv.clkb)={vdd} v(xdiv.clk)=0

.control
set num_threads=1
tran $&step_s $&stop_s 0 $&step_s

* four fb periods once the correction has settled
meas tran fb_rise1 when v(fb)=$&half_v rise=1 td=10n
meas tran fb_rise5 when v(fb)=$&half_v rise=5 td=10n
meas tran fb_fall1 when v(fb)=$&half_v fall=1 td=$&fb_rise1
let fb_period = (fb_rise5 - fb_rise1)/4
let fout_mhz = 1e-6/fb_period
let ratio = fb_period*fin_hz
let fb_duty_pct = 100*(fb_fall1 - fb_rise1)/fb_period
meas tran fb_low min v(fb) from=10n to=$&stop_s
meas tran fb_high max v(fb) from=10n to=$&stop_s
meas tran i_div avg i(vdd) from=$&fb_rise1 to=$&fb_rise5
meas tran i_slice avg i(vdd_slice) from=$&fb_rise1 to=$&fb_rise5
let i_vdd_ma = -1e3*i_div
let i_slice_ma = -1e3*i_slice
let power_mw = vdd_v*(i_vdd_ma + i_slice_ma)
print fout_mhz ratio fb_duty_pct fb_low fb_high i_vdd_ma i_slice_ma power_mw
.endc
.end
