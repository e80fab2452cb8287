.subckt div16 vdd vss in_p in_n fb fb_phase0 fb_phase1 fb_phase2 fb_phase3
xslice vdd vss in_p in_n clk_slice c2c

* toggle stage clock
xnc1 clkb clk_slice vss vss sg13_lv_nmos w=1u l=0.13u
xpc1 clkb clk_slice vdd vdd sg13_lv_pmos w=2u l=0.13u
xnc2 clk clkb vss vss sg13_lv_nmos w=2u l=0.13u
xpc2 clk clkb vdd vdd sg13_lv_pmos w=4u l=0.13u
xwclk clk vss cparasitic c=3f

* toggle stage, the only one at the full input rate
xtoggle vdd vss clk toggle_q half toggle_q div16_stage

* johnson clock, about 30 fF of gates and wire
xnh1 halfb half vss vss sg13_lv_nmos w=1u l=0.13u
xph1 halfb half vdd vdd sg13_lv_pmos w=2u l=0.13u
xnh2 clk8 halfb vss vss sg13_lv_nmos w=3u l=0.13u
xph2 clk8 halfb vdd vdd sg13_lv_pmos w=6u l=0.13u
xwclk8 clk8 vss cparasitic c=6f

* johnson counter
xs0 vdd vss clk8 correction fb_phase0 q0 div16_stage
xs1 vdd vss clk8 fb_phase0 fb_phase1 q1 div16_stage
xs2 vdd vss clk8 fb_phase1 fb_phase2 q2 div16_stage
xs3 vdd vss clk8 fb_phase2 fb_phase3 q3 div16_stage

* self-correcting feedback, majority of phase 0, not phase 2 and not phase 3
* in the legal cycle it follows phase 3 alone, and an illegal state leaves within 3 clocks
xni0 not_phase0 fb_phase0 vss vss sg13_lv_nmos w=0.4u l=0.13u
xpi0 not_phase0 fb_phase0 vdd vdd sg13_lv_pmos w=0.8u l=0.13u

xpm1 pull_up1 not_phase0 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xpm2 correction fb_phase2 pull_up1 vdd sg13_lv_pmos w=1.2u l=0.13u
xpm3 pull_up2 not_phase0 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xpm4 pull_up2 fb_phase2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xpm5 correction fb_phase3 pull_up2 vdd sg13_lv_pmos w=1.6u l=0.13u
xnm1 correction not_phase0 pull_down1 vss sg13_lv_nmos w=0.6u l=0.13u
xnm2 pull_down1 fb_phase2 vss vss sg13_lv_nmos w=0.6u l=0.13u
xnm5 correction fb_phase3 pull_down2 vss sg13_lv_nmos w=0.8u l=0.13u
xnm3 pull_down2 not_phase0 vss vss sg13_lv_nmos w=0.6u l=0.13u
xnm4 pull_down2 fb_phase2 vss vss sg13_lv_nmos w=0.6u l=0.13u

* fb driver
xnf1 fbb fb_phase3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpf1 fbb fb_phase3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xnf2 fb fbb vss vss sg13_lv_nmos w=1.5u l=0.13u
xpf2 fb fbb vdd vdd sg13_lv_pmos w=3u l=0.13u
.ends div16

.subckt div16_stage vdd vss clk d o q
* input latch, transparent while clk is low
xp1 n1 d vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xp2 x clk n1 vdd sg13_lv_pmos w=1.2u l=0.13u
xn1 x d vss vss sg13_lv_nmos w=0.4u l=0.13u

* precharged middle node
xp3 y clk vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xn2 y x n2 vss sg13_lv_nmos w=1.6u l=0.13u
xn3 n2 clk vss vss sg13_lv_nmos w=1.6u l=0.13u

* output latch, q holds the inverse of d
xp4 q y vdd vdd sg13_lv_pmos w=1.6u l=0.13u
xn4 q y n3 vss sg13_lv_nmos w=1.2u l=0.13u
xn5 n3 clk vss vss sg13_lv_nmos w=1.2u l=0.13u

* static output
xn6 o q vss vss sg13_lv_nmos w=0.7u l=0.13u
xp6 o q vdd vdd sg13_lv_pmos w=1.4u l=0.13u
.ends div16_stage
