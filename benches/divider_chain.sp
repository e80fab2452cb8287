divide-by-32 chain from a tank node pair
.include ../cells/div2.sp
.include ../cells/c2c.sp
.include ../cells/div16.sp
.include ../cells/bias.sp
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdd=1.2
.param fin=6.4g amp=0.34 tank_cm=0.5
.csparam fin={fin}

vdd vdd 0 {vdd}

* bias cell, its other outputs into diodes like their consumers'
xbias vdd 0 vdd qvco_bias ibias cml_spare cp_bias vforce_lo vforce_mid vforce_hi bias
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
xdiv16 vdd 0 div_p div_n fb phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7 div16

* pfd input and sampler loads
xpfd_load pfd_in fb vdd 0 sg13g2_inv_2
xs0 s0 phase0 vdd 0 sg13g2_inv_1
xs1 s1 phase1 vdd 0 sg13g2_inv_1
xs2 s2 phase2 vdd 0 sg13g2_inv_1
xs3 s3 phase3 vdd 0 sg13g2_inv_1
xs4 s4 phase4 vdd 0 sg13g2_inv_1
xs5 s5 phase5 vdd 0 sg13g2_inv_1
xs6 s6 phase6 vdd 0 sg13g2_inv_1
xs7 s7 phase7 vdd 0 sg13g2_inv_1

* the latches and the ring have no stable dc state, so they start off it
.ic v(div_p)={vdd} v(div_n)={vdd-0.4}
.ic v(xdiv16.xslice.ap)={0.5*vdd-0.02} v(xdiv16.xslice.an)={0.5*vdd+0.02} v(xdiv16.xslice.cp)=0 v(xdiv16.xslice.cn)={vdd}
.ic v(xdiv16.clk_slice)=0 v(xdiv16.clkb)={vdd} v(xdiv16.clk)=0

.options method=trap
.control
set num_threads=1
let tstep = 1/(50*fin)
tran $&tstep 24n 0 $&tstep
meas tran first when v(fb)={vdd/2} rise=1
meas tran third when v(fb)={vdd/2} rise=3
let ratio = fin*(third-first)/2
print ratio
.endc
.end
