* behavioural oscillator and dividers for the loop bench's settling run, with the ports that benches/loop.py wires in

* tuning a0 + a1 v + a2 v^2 from the forced runs of the lock band, in Hz
* the feedback rises each time the count of fb cycles passes a whole number
* cload is the running QVCO's load on vtune with the vtune wire, measured in the same bench
.subckt oscillator_dividers vdd vss vtune fb fb_phase0 fb_phase1 fb_phase2 fb_phase3
.param a0=6.4g a1=0 a2=0 ratio=32 phase0=0.5 edge=0.05 cload=0
cload vtune vss {cload}
.model fb_count int(gain=1 out_lower_limit=-1e6 out_upper_limit=1e6 limit_range=1e-6 out_ic=0)
brate rate vss v = ({a0} + {a1}*v(vtune) + {a2}*v(vtune)*v(vtune))/{ratio}
acount rate count fb_count

* johnson phases an eighth of a cycle apart, each through a kit buffer
bfb fb_ideal vss v = v(vdd)*(0.5 + 0.5*tanh(sin(2*pi*(v(count) + {phase0}))/{edge}))
bphase0 phase0_ideal vss v = v(vdd)*(0.5 + 0.5*tanh(sin(2*pi*(v(count) + {phase0}))/{edge}))
bphase1 phase1_ideal vss v = v(vdd)*(0.5 + 0.5*tanh(sin(2*pi*(v(count) + {phase0} - 0.125))/{edge}))
bphase2 phase2_ideal vss v = v(vdd)*(0.5 + 0.5*tanh(sin(2*pi*(v(count) + {phase0} - 0.25))/{edge}))
bphase3 phase3_ideal vss v = v(vdd)*(0.5 + 0.5*tanh(sin(2*pi*(v(count) + {phase0} - 0.375))/{edge}))
xbuffb fb_drive fb_ideal vdd vss sg13g2_buf_4

* fb through a copy of the divide-by-16's own fb inverters, because the PFD's fb stage is slower by about 6 ps on
* their edge than on a kit buffer's, which moved the settled offset by as much
xfb_n1 fbb fb_drive vss vss sg13_lv_nmos w=0.5u l=0.13u
xfb_p1 fbb fb_drive vdd vdd sg13_lv_pmos w=1u l=0.13u
xfb_n2 fb fbb vss vss sg13_lv_nmos w=1.5u l=0.13u
xfb_p2 fb fbb vdd vdd sg13_lv_pmos w=3u l=0.13u
xbuf0 fb_phase0 phase0_ideal vdd vss sg13g2_buf_4
xbuf1 fb_phase1 phase1_ideal vdd vss sg13g2_buf_4
xbuf2 fb_phase2 phase2_ideal vdd vss sg13g2_buf_4
xbuf3 fb_phase3 phase3_ideal vdd vss sg13g2_buf_4
.ends oscillator_dividers
