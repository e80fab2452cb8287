.subckt pfd vdd vss ref fb up upb dn dnb
* ref and fb each pass the same input buffer before their stage
xref_input vdd vss ref ref_clock pfd_input
xfb_input vdd vss fb fb_clock pfd_input

* make-before-break drives
* the last inverters are skewed so that up and upb cross under the pmos switches' threshold and dn and dnb over the nmos one, because both switches of a pair are off where their gates cross near mid-rail
* the two skews tilt the zero-delay charge differently at slow and fast, and were balanced against each other
xref vdd vss ref_clock reset ref_active up upb pfd_stage true_n=5.6u true_p=4.9u comp_n=5.6u comp_p=4.9u
xfb vdd vss fb_clock reset fb_active dn dnb pfd_stage true_n=3.6u true_p=8.8u comp_n=3.1u comp_p=9.8u

* reset when both stages hold an edge
* the reset loop's gates are sized up to keep their share of the overlap small, because gate delay spreads most over the corners
xboth_n1 request_b ref_active both_stack vss sg13_lv_nmos w=8u l=0.13u
xboth_n2 both_stack fb_active vss vss sg13_lv_nmos w=8u l=0.13u
xboth_p1 request_b ref_active vdd vdd sg13_lv_pmos w=1u l=0.13u
xboth_p2 request_b fb_active vdd vdd sg13_lv_pmos w=1u l=0.13u

* reset delay
* an rppd rc into the reset inverter carries most of the delay, because rppd moves only about 10 % over the corners
* rhigh was dropped here, since its negative tempco and wide corners stretched the delay at the slow process and -40 c
* 6.8 um keeps the overlap over 150 ps at fast, since the skewed up edges narrow it
xdelay_r request_b delayed vss rppd w=0.5u l=6.8u
xdelay_c vss delayed vss vss sg13_lv_nmos w=0.5u l=1u
xdelay_n reset delayed vss vss sg13_lv_nmos w=5.5u l=0.13u
xdelay_p reset delayed vdd vdd sg13_lv_pmos w=8u l=0.13u
.ends pfd

.subckt pfd_stage vdd vss clock reset request out outb true_n=4u true_p=8u comp_n=4u comp_p=8u
* armed while the clock is low and reset is released, floats while the clock is high
xarm_p1 arm_stack reset vdd vdd sg13_lv_pmos w=1u l=0.13u
xarm_p2 armed clock arm_stack vdd sg13_lv_pmos w=1u l=0.13u
xarm_n armed reset vss vss sg13_lv_nmos w=6u l=0.13u

* held goes low on a rising clock edge when armed
xhold_p1 held clock vdd vdd sg13_lv_pmos w=4u l=0.13u
xhold_p2 held armed vdd vdd sg13_lv_pmos w=8u l=0.13u
xhold_n1 held clock hold_stack vss sg13_lv_nmos w=2u l=0.13u
xhold_n2 hold_stack armed vss vss sg13_lv_nmos w=2u l=0.13u

* own inverter for the reset request, off the output path
xrequest_n request held vss vss sg13_lv_nmos w=2u l=0.13u
xrequest_p request held vdd vdd sg13_lv_pmos w=8u l=0.13u

* split into out and outb
xsplit_n active held vss vss sg13_lv_nmos w=2u l=0.13u
xsplit_p active held vdd vdd sg13_lv_pmos w=4u l=0.13u

* true path, two inverters
xtrue_n1 true_mid active vss vss sg13_lv_nmos w=1.5u l=0.13u
xtrue_p1 true_mid active vdd vdd sg13_lv_pmos w=3u l=0.13u
xtrue_n2 out true_mid vss vss sg13_lv_nmos w={true_n} l=0.13u
xtrue_p2 out true_mid vdd vdd sg13_lv_pmos w={true_p} l=0.13u

* complement path, a pass gate in place of the first inverter
xpass_n comp_mid vdd active vss sg13_lv_nmos w=1.5u l=0.13u
xpass_p comp_mid vss active vdd sg13_lv_pmos w=3u l=0.13u
xcomp_n outb comp_mid vss vss sg13_lv_nmos w={comp_n} l=0.13u
xcomp_p outb comp_mid vdd vdd sg13_lv_pmos w={comp_p} l=0.13u

* weak cross-coupled pair lines up the two middle nodes
xalign_n1 true_mid comp_mid vss vss sg13_lv_nmos w=0.5u l=0.13u
xalign_p1 true_mid comp_mid vdd vdd sg13_lv_pmos w=1u l=0.13u
xalign_n2 comp_mid true_mid vss vss sg13_lv_nmos w=0.5u l=0.13u
xalign_p2 comp_mid true_mid vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends pfd_stage

.subckt pfd_input vdd vss in out
* the same buffer on ref and on fb, so that both stages take their clock from like edges whatever drives the pins;
* only the first inverter sees the pin's edge: a stage's clock input, whose series nmos switch it well above
* mid-supply, took a 100 ps edge about 11 ps later than a 75 ps one at slow, and this buffer takes it about 5 ps later
* the nmos, which switches on the rising edge that the stage acts on, is strong for the little it drives, since the
* delay's share that follows the pin's edge shrinks as the inverter gets faster; the weak pmos lowers the switching
* point and keeps the pin's load near 4 um of gate
xfirst_n mid in vss vss sg13_lv_nmos w=3u l=0.13u
xfirst_p mid in vdd vdd sg13_lv_pmos w=0.5u l=0.13u
* drives the stage's clock input, about 7 um of gate, with an edge that is the same on both sides
xsecond_n out mid vss vss sg13_lv_nmos w=0.75u l=0.13u
xsecond_p out mid vdd vdd sg13_lv_pmos w=1.5u l=0.13u
.ends pfd_input
