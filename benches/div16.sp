div16 at its input clock, frequency, duty and supply current
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../cells/c2c.sp
.include ../cells/div16.sp
.include ../cells/pfd.sp

.param fin=3.2g
.param amplitude=0.15
.csparam fin_hz={fin}
.csparam step_s={1/(50*fin)}
.csparam stop_s={2n+88/fin}
.csparam half_v={vdd/2}
.csparam vdd_v={vdd}

* supplies for the divider, the lone slice and the loads
vdd vdd 0 {vdd}
vdd_slice vdd_slice 0 {vdd}
vdd_load vdd_load 0 {vdd}

* div2 outputs behind their 300 ohm load resistors, at the 0.3 V peak to peak that the /2 gives at the slow corner
vin_p src_p 0 sin({vdd-0.25} {amplitude} {fin} 0 0 0)
vin_n src_n 0 sin({vdd-0.25} {amplitude} {fin} 0 0 180)
rload_p src_p in_p 300
rload_n src_n in_n 300
vq_p srcq_p 0 sin({vdd-0.25} {amplitude} {fin} 0 0 90)
vq_n srcq_n 0 sin({vdd-0.25} {amplitude} {fin} 0 0 270)
rloadq_p srcq_p inq_p 300
rloadq_n srcq_n inq_n 300

xdiv vdd 0 in_p in_n fb fb_phase0 fb_phase1 fb_phase2 fb_phase3 div16
xlone vdd_slice 0 inq_p inq_n lone_out c2c

* the pfd's fb input, its reference held low
xpfd vdd_load 0 0 fb up upb dn dnb pfd

* phase samplers of the logic
xsample0 sample0 0 fb_phase0 vdd_load vdd_load 0 sg13g2_dfrbpq_1
xsample1 sample1 0 fb_phase1 vdd_load vdd_load 0 sg13g2_dfrbpq_1
xsample2 sample2 0 fb_phase2 vdd_load vdd_load 0 sg13g2_dfrbpq_1
xsample3 sample3 0 fb_phase3 vdd_load vdd_load 0 sg13g2_dfrbpq_1

* the slice and the counter have no stable dc state, so they start in state 0000 with both clocks low
.ic v(xdiv.xslice.ap)={0.5*vdd-0.02} v(xdiv.xslice.an)={0.5*vdd+0.02}
.ic v(xdiv.xslice.cp)=0 v(xdiv.xslice.cn)={vdd}
.ic v(xdiv.clk_slice)=0 v(xdiv.clkb)={vdd} v(xdiv.clk)=0
.ic v(xdiv.half)=0 v(xdiv.toggle_q)={vdd} v(xdiv.xtoggle.y)={vdd} v(xdiv.xtoggle.x)=0
.ic v(xdiv.halfb)={vdd} v(xdiv.clk8)=0 v(xdiv.correction)={vdd} v(xdiv.not_phase0)={vdd}
.ic v(fb_phase0)=0 v(xdiv.q0)={vdd} v(xdiv.xs0.y)={vdd} v(xdiv.xs0.x)=0
.ic v(fb_phase1)=0 v(xdiv.q1)={vdd} v(xdiv.xs1.y)={vdd} v(xdiv.xs1.x)={vdd}
.ic v(fb_phase2)=0 v(xdiv.q2)={vdd} v(xdiv.xs2.y)={vdd} v(xdiv.xs2.x)={vdd}
.ic v(fb_phase3)=0 v(xdiv.q3)={vdd} v(xdiv.xs3.y)={vdd} v(xdiv.xs3.x)={vdd}

.control
set num_threads=1
tran $&step_s $&stop_s 0 $&step_s

* four fb periods after the first
meas tran fb_rise1 when v(fb)=$&half_v rise=1 td=2n
meas tran fb_rise5 when v(fb)=$&half_v rise=5 td=2n
meas tran fb_fall1 when v(fb)=$&half_v fall=1 td=$&fb_rise1
let fb_period = (fb_rise5 - fb_rise1)/4
let fout_mhz = 1e-6/fb_period
let ratio = fb_period*fin_hz
let fb_duty_pct = 100*(fb_fall1 - fb_rise1)/fb_period
meas tran fb_low min v(fb) from=2n to=$&stop_s
meas tran fb_high max v(fb) from=2n to=$&stop_s
meas tran i_div avg i(vdd) from=$&fb_rise1 to=$&fb_rise5
meas tran i_slice avg i(vdd_slice) from=$&fb_rise1 to=$&fb_rise5
let i_vdd_ma = -1e3*i_div
let i_slice_ma = -1e3*i_slice
let power_mw = vdd_v*(i_vdd_ma + i_slice_ma)
print fout_mhz ratio fb_duty_pct fb_low fb_high i_vdd_ma i_slice_ma power_mw
* cpu and wall minutes of this run
shell sh $ROOT/benches/usage.sh
.endc
.end
