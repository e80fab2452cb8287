.subckt div16 vdd vss in_p in_n fb fb_phase0 fb_phase1 fb_phase2 fb_phase3 fb_phase4 fb_phase5 fb_phase6 fb_phase7
xslice vdd vss in_p in_n clk_slice c2c

* clock driver for the eight stages
xnc1 clkb clk_slice vss vss sg13_lv_nmos w=2u l=0.13u
xpc1 clkb clk_slice vdd vdd sg13_lv_pmos w=4u l=0.13u
* about 60 fF of clock gates and wire on clk
xnc2 clk clkb vss vss sg13_lv_nmos w=6u l=0.13u ng=2
xpc2 clk clkb vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2
xwclk clk vss cparasitic c=8f

* johnson ring
xs0 vdd vss clk majority fb_phase0 q0 div16_stage
xs1 vdd vss clk fb_phase0 fb_phase1 q1 div16_stage
xs2 vdd vss clk fb_phase1 fb_phase2 q2 div16_stage
xs3 vdd vss clk fb_phase2 fb_phase3 q3 div16_stage
xs4 vdd vss clk fb_phase3 fb_phase4 q4 div16_stage
xs5 vdd vss clk fb_phase4 fb_phase5 q5 div16_stage
xs6 vdd vss clk fb_phase5 fb_phase6 q6 div16_stage
xs7 vdd vss clk fb_phase6 fb_phase7 q7 div16_stage

* self-correcting feedback, majority of phase 0, not phase 3 and not phase 7
* every illegal state reaches the legal cycle within 13 clocks. in the legal cycle the result
* follows phase 7 alone, so only that input is timed clock to clock
xni0 not_phase0 fb_phase0 vss vss sg13_lv_nmos w=0.4u l=0.13u
xpi0 not_phase0 fb_phase0 vdd vdd sg13_lv_pmos w=0.8u l=0.13u
* phase 7 gets its own light inverter off q7, because the loaded output came too late at the slow corner
xne7 early_phase7 q7 vss vss sg13_lv_nmos w=0.4u l=0.13u
xpe7 early_phase7 q7 vdd vdd sg13_lv_pmos w=0.8u l=0.13u

xpm1 pull_up1 not_phase0 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xpm2 majority fb_phase3 pull_up1 vdd sg13_lv_pmos w=1.2u l=0.13u
xpm3 pull_up2 not_phase0 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xpm4 pull_up2 fb_phase3 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
* phase 7 nearest the output because it arrives last
xpm5 majority early_phase7 pull_up2 vdd sg13_lv_pmos w=1.6u l=0.13u
xnm1 majority not_phase0 pull_down1 vss sg13_lv_nmos w=0.6u l=0.13u
xnm2 pull_down1 fb_phase3 vss vss sg13_lv_nmos w=0.6u l=0.13u
xnm5 majority early_phase7 pull_down2 vss sg13_lv_nmos w=0.8u l=0.13u
xnm3 pull_down2 not_phase0 vss vss sg13_lv_nmos w=0.6u l=0.13u
xnm4 pull_down2 fb_phase3 vss vss sg13_lv_nmos w=0.6u l=0.13u

* fb driver
xnf1 fbb fb_phase7 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpf1 fbb fb_phase7 vdd vdd sg13_lv_pmos w=1u l=0.13u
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
