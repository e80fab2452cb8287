divide-by-32 chain from a tank node pair
.include ../cells/div2.sp
.include ../cells/c2c.sp
.include ../cells/div16.sp
.include ../cells/pfd.sp
.include ../cells/bias.sp
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.include sg13g2_stdcell.spice
* vdd and fin come from the corner and the row
.param amp=0.34 tank_cm=0.5
.csparam fin={fin}
.csparam half_v={vdd/2}
.csparam vdd_v={vdd}

* the div16 on its own supply, so its power reads alone
vdd vdd 0 {vdd}
vdd_div16 vdd_div16 0 {vdd}

* bias cell, its other outputs into diodes like their consumers'
xbias vdd 0 vdd qvco_bias ibias cml_spare cp_bias vforce_lo vforce_mid vforce_hi vvar bias
xqvco_bias qvco_bias qvco_bias vdd vdd sg13_lv_pmos w=9u l=0.26u ng=3
xcml_spare cml_spare cml_spare 0 0 sg13_lv_nmos w=4u l=0.5u
xcp_bias cp_bias cp_bias 0 0 sg13_lv_nmos w=4u l=0.5u

* tank node pair at the smallest amplitude the qvco gives, through the tank's impedance
vtank_p tank_p 0 sin({tank_cm} {amp} {fin} 0 0 0)
vtank_n tank_n 0 sin({tank_cm} {amp} {fin} 0 0 180)
rtank_p tank_p in_p 200
rtank_n tank_n in_n 200

xdiv2 vdd 0 in_p in_n ibias div_p div_n div2
xwire_p div_p 0 cparasitic c=4f
xwire_n div_n 0 cparasitic c=4f
xdiv16 vdd_div16 0 div_p div_n fb phase0 phase1 phase2 phase3 div16

* the pfd's fb input, its reference held low
xpfd vdd 0 0 fb up upb dn dnb pfd

* phase samplers of the logic
xsample0 sample0 0 phase0 vdd vdd 0 sg13g2_dfrbpq_1
xsample1 sample1 0 phase1 vdd vdd 0 sg13g2_dfrbpq_1
xsample2 sample2 0 phase2 vdd vdd 0 sg13g2_dfrbpq_1
xsample3 sample3 0 phase3 vdd vdd 0 sg13g2_dfrbpq_1

* the latches, the slice and the counter have no stable dc state, so they start in state 0000 with both clocks low
* the /2 gets its kick on the master latch, because a kick on its outputs charges the slice's coupling capacitors and the slice then drifts for several nanoseconds
.ic v(xdiv2.master_p)={vdd} v(xdiv2.master_n)={vdd-0.4}
.ic v(xdiv16.xslice.ap)={0.5*vdd} v(xdiv16.xslice.an)={0.5*vdd} v(xdiv16.xslice.cp)=0 v(xdiv16.xslice.cn)={vdd}
.ic v(xdiv16.clk_slice)=0 v(xdiv16.clkb)={vdd} v(xdiv16.clk)=0
.ic v(xdiv16.half)=0 v(xdiv16.toggle_q)={vdd} v(xdiv16.xtoggle.y)={vdd} v(xdiv16.xtoggle.x)=0
.ic v(xdiv16.halfb)={vdd} v(xdiv16.clk8)=0 v(xdiv16.correction)={vdd} v(xdiv16.not_phase0)={vdd}
.ic v(phase0)=0 v(xdiv16.q0)={vdd} v(xdiv16.xs0.y)={vdd} v(xdiv16.xs0.x)=0
.ic v(phase1)=0 v(xdiv16.q1)={vdd} v(xdiv16.xs1.y)={vdd} v(xdiv16.xs1.x)={vdd}
.ic v(phase2)=0 v(xdiv16.q2)={vdd} v(xdiv16.xs2.y)={vdd} v(xdiv16.xs2.x)={vdd}
.ic v(phase3)=0 v(xdiv16.q3)={vdd} v(xdiv16.xs3.y)={vdd} v(xdiv16.xs3.x)={vdd}

.options method=trap
.control
set num_threads=1
let settle = 3n
let tstep = 1/(50*fin)
* at ss and -40 C the slice's first clock comes up to 8 ns after the start, so the run holds five fb periods: the
* first counted edge may come up to two periods after the settling time, 11 ns at 7.8 GHz
let tstop = settle + 5*32/fin
tran $&tstep $&tstop 0 $&tstep

* each of three fb periods is counted in whole input cycles, so a miscount of one reads 31 or 33
* the slice's coupling settles for several nanoseconds after the start and stretches the first period by up to a tenth of a cycle
meas tran edge1 when v(fb)=$&half_v rise=1 td=$&settle
meas tran edge2 when v(fb)=$&half_v rise=2 td=$&settle
meas tran edge3 when v(fb)=$&half_v rise=3 td=$&settle
meas tran edge4 when v(fb)=$&half_v rise=4 td=$&settle
let edges = vector(4)
let edges[0] = edge1
let edges[1] = edge2
let edges[2] = edge3
let edges[3] = edge4
let ratio = 32
let drift = 0
let k = 0
while k lt 3
  let period = fin*(edges[k+1] - edges[k])
  let count = floor(period + 0.5)
  if abs(count - 32) gt abs(ratio - 32)
    let ratio = count
  end
  if abs(period - count) gt drift
    let drift = abs(period - count)
  end
  let k = k + 1
end
let ratio_mean = fin*(edge4 - edge1)/3

* a period far from a whole count is no count at all
if drift gt 0.25
  echo fb periods are not whole input cycles
  let ratio = 0
end

meas tran i_div16 avg i(vdd_div16) from=$&edge1 to=$&edge4
let div16_power_mw = -1e3*vdd_v*i_div16
print ratio ratio_mean drift div16_power_mw
* cpu and wall minutes of this run
shell sh $ROOT/benches/usage.sh
.endc
.end
