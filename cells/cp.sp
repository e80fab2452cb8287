.subckt cp vdd vss up upb dn dnb ibias trim0 trim1 trim2 trim3 trim4 force force_sel0 force_sel1 vforce_lo vforce_mid vforce_hi out c1
* ibias diode, 2.5 ua a finger
xbias ibias ibias vss vss sg13_lv_nmos w=8u l=2u ng=8

* trim dac in 2.5 ua fingers, eight always on
* long channels keep the copy ratio while the dac node sits 0.1 to 0.2 v above the diode
xdac_base dac_base ibias vss vss sg13_lv_nmos w=8u l=2u ng=8
xdac_base_on dac vdd dac_base vss sg13_lv_nmos w=8u l=0.13u ng=8
xdac_0 dac_0 ibias vss vss sg13_lv_nmos w=1u l=2u ng=1
xdac_0_on dac trim0 dac_0 vss sg13_lv_nmos w=1u l=0.13u ng=1
xdac_1 dac_1 ibias vss vss sg13_lv_nmos w=2u l=2u ng=2
xdac_1_on dac trim1 dac_1 vss sg13_lv_nmos w=2u l=0.13u ng=2
xdac_2 dac_2 ibias vss vss sg13_lv_nmos w=4u l=2u ng=4
xdac_2_on dac trim2 dac_2 vss sg13_lv_nmos w=4u l=0.13u ng=4
xdac_3 dac_3 ibias vss vss sg13_lv_nmos w=8u l=2u ng=8
xdac_3_on dac trim3 dac_3 vss sg13_lv_nmos w=8u l=0.13u ng=8
xdac_4 dac_4 ibias vss vss sg13_lv_nmos w=16u l=2u ng=16
xdac_4_on dac trim4 dac_4 vss sg13_lv_nmos w=16u l=0.13u ng=16

* dac current turned into the sink bias
* the sink diode sits under its own cascode, so the eightfold sink copies it at the same drain voltage
xdac_load dac dac vdd vdd sg13_lv_pmos w=20u l=1u ng=4
xsink_feed vbn dac vdd vdd sg13_lv_pmos w=20u l=1u ng=4
xsink_cascode vbn vcn sink_low vss sg13_lv_nmos w=5u l=0.13u ng=1
xsink_diode sink_low vbn vss vss sg13_lv_nmos w=20u l=2u ng=4

* cascode gate bias at a quarter of the dac current
* the 6 um diode holds the sinks 0.15 to 0.35 v above vss, in saturation, because with the sinks in triode the 0.13 um replica cascode set most of the up/down mismatch
xcascn_feed vcn dac vdd vdd sg13_lv_pmos w=5u l=1u ng=1
xcascn_diode vcn vcn vss vss sg13_lv_nmos w=1u l=6u
xcascp_feed vcp vbn vss vss sg13_lv_nmos w=5u l=2u ng=1
xcascp_diode vcp vcp vdd vdd sg13_lv_pmos w=2u l=1u

* main pump, twice the replica
* 2 um sinks, because the nmos threshold spread of the replica sink is the next largest term
* the servo copies the replica's noise into the main pump with the mirror ratio, so the ratio is 2 and the sources are 1 um long to cut their flicker
xup_source up_drain vbp vdd vdd sg13_lv_pmos w=130u l=1u ng=26
xup_cascode up_node vcp up_drain vdd sg13_lv_pmos w=120u l=0.13u ng=24
xup_out out upb up_node vdd sg13_lv_pmos w=40u l=0.13u ng=8
xup_dump dump up up_node vdd sg13_lv_pmos w=40u l=0.13u ng=8
xdn_out out dn dn_node vss sg13_lv_nmos w=40u l=0.13u ng=8
xdn_dump dump dnb dn_node vss sg13_lv_nmos w=40u l=0.13u ng=8
xdn_cascode dn_node vcn dn_drain vss sg13_lv_nmos w=40u l=0.13u ng=8
* 8.5 times the sink diode, because the skewed switch drives took 5 to 12 % off the charge slope
xdn_sink dn_drain vbn vss vss sg13_lv_nmos w=170u l=2u ng=34

* replica at one half with both switches on
xrep_source rep_up_drain vbp vdd vdd sg13_lv_pmos w=65u l=1u ng=13
xrep_up_cascode rep_up_node vcp rep_up_drain vdd sg13_lv_pmos w=60u l=0.13u ng=12
xrep_up_on replica vss rep_up_node vdd sg13_lv_pmos w=20u l=0.13u ng=4
xrep_dn_on replica vdd rep_dn_node vss sg13_lv_nmos w=20u l=0.13u ng=4
xrep_dn_cascode rep_dn_node vcn rep_dn_drain vss sg13_lv_nmos w=20u l=0.13u ng=4
xrep_sink rep_dn_drain vbn vss vss sg13_lv_nmos w=85u l=2u ng=17

* servo amplifier drives the source gate until the replica sits at out
* an nmos and a pmos pair in parallel, because neither pair alone conducts from 0.35 to 0.85 v at 1.14 v
xservo_ntail servo_ntail vbn vss vss sg13_lv_nmos w=2.5u l=2u
xservo_nrep servo_pa replica servo_ntail vss sg13_lv_nmos w=10u l=0.5u ng=2
xservo_nout servo_pb out_slow servo_ntail vss sg13_lv_nmos w=10u l=0.5u ng=2
xservo_ptail servo_ptail dac vdd vdd sg13_lv_pmos w=2.5u l=1u
xservo_prep servo_na replica servo_ptail servo_ptail sg13_lv_pmos w=10u l=0.5u ng=2
xservo_pout servo_nb out_slow servo_ptail servo_ptail sg13_lv_pmos w=10u l=0.5u ng=2

* out reaches the servo through about 50 ns, so that the ripple of each pulse does not move vbp
xservo_filter out out_slow vss rhigh w=0.5u l=18u
xservo_filter_cap out_slow vss cap_cmim w=26u l=26u

* both pairs summed into one output that swings to either rail
xservo_pa_diode servo_pa servo_pa vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xservo_pb_diode servo_pb servo_pb vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xservo_pb_copy servo_na servo_pb vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xservo_na_diode servo_na servo_na vss vss sg13_lv_nmos w=4u l=1u
xservo_nb_diode servo_nb servo_nb vss vss sg13_lv_nmos w=4u l=1u
xservo_nb_copy servo_pa servo_nb vss vss sg13_lv_nmos w=4u l=1u
xservo_source vbp servo_pa vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xservo_sink vbp servo_na vss vss sg13_lv_nmos w=4u l=1u

* miller cap from vbp to the replica splits the two high-impedance poles of the servo loop
* the series rppd moves the right-half-plane zero out, for at least 60 degrees at every code and corner
xservo_comp vbp servo_zero cap_cmim w=36u l=36u
xservo_null servo_zero replica vss rppd w=0.5u l=4u

* dump held at out by the same pair arrangement and a class a output
* the idle pump's up/down difference lands on dump, and the former follower let it move dump 20 to 30 mv off out, which came back as charge sharing on every pulse
xdump_ntail dump_ntail vbn vss vss sg13_lv_nmos w=2.5u l=2u
xdump_nin dump_pa dump dump_ntail vss sg13_lv_nmos w=10u l=0.5u ng=2
xdump_nref dump_pb out dump_ntail vss sg13_lv_nmos w=10u l=0.5u ng=2
xdump_ptail dump_ptail dac vdd vdd sg13_lv_pmos w=2.5u l=1u
xdump_pin dump_na dump dump_ptail dump_ptail sg13_lv_pmos w=10u l=0.5u ng=2
xdump_pref dump_nb out dump_ptail dump_ptail sg13_lv_pmos w=10u l=0.5u ng=2
xdump_pa_diode dump_pa dump_pa vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xdump_pb_diode dump_pb dump_pb vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xdump_pb_copy dump_na dump_pb vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xdump_na_diode dump_na dump_na vss vss sg13_lv_nmos w=4u l=1u
xdump_nb_diode dump_nb dump_nb vss vss sg13_lv_nmos w=4u l=1u
xdump_nb_copy dump_pa dump_nb vss vss sg13_lv_nmos w=4u l=1u
xdump_drive_source dump_gate dump_pa vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xdump_drive_sink dump_gate dump_na vss vss sg13_lv_nmos w=4u l=1u

* output stage, the dac current in and a driven sink out
xdump_source dump dac vdd vdd sg13_lv_pmos w=20u l=1u ng=4
xdump_sink dump dump_gate vss vss sg13_lv_nmos w=4u l=0.5u
xdump_comp dump_gate dump_zero cap_cmim w=26u l=26u
xdump_null dump_zero dump vss rppd w=0.5u l=16u
xdump_cap dump vss cap_cmim w=36u l=36u

* force decode
xforce_inv force_b force vdd vss sg13g2_inv_1
xsel0_inv sel0_b force_sel0 vdd vss sg13g2_inv_1
xsel1_inv sel1_b force_sel1 vdd vss sg13g2_inv_1
xlo_nor pick_lo force_b force_sel1 force_sel0 vdd vss sg13g2_nor3_1
xmid_nor pick_mid force_b force_sel1 sel0_b vdd vss sg13g2_nor3_1
xhi_nor pick_hi force_b sel1_b force_sel0 vdd vss sg13g2_nor3_1
xlo_inv pick_lo_b pick_lo vdd vss sg13g2_inv_1
xmid_inv pick_mid_b pick_mid vdd vss sg13g2_inv_1
xhi_inv pick_hi_b pick_hi vdd vss sg13g2_inv_1

* force turns both current sources off
xforce_sink vbn force vss vss sg13_lv_nmos w=2u l=0.13u
xforce_source vbp force_b vdd vdd sg13_lv_pmos w=2u l=0.13u

* force pass gates, one gate from each level to each node
* no shared gate in series, so the c1 gates alone set the 30 pF settling
xlo_c1_n c1 pick_lo vforce_lo vss sg13_lv_nmos w=24u l=0.13u ng=4
xlo_c1_p c1 pick_lo_b vforce_lo vdd sg13_lv_pmos w=48u l=0.13u ng=8
xlo_out_n out pick_lo vforce_lo vss sg13_lv_nmos w=2u l=0.13u
xlo_out_p out pick_lo_b vforce_lo vdd sg13_lv_pmos w=4u l=0.13u

xmid_c1_n c1 pick_mid vforce_mid vss sg13_lv_nmos w=24u l=0.13u ng=4
xmid_c1_p c1 pick_mid_b vforce_mid vdd sg13_lv_pmos w=48u l=0.13u ng=8
xmid_out_n out pick_mid vforce_mid vss sg13_lv_nmos w=2u l=0.13u
xmid_out_p out pick_mid_b vforce_mid vdd sg13_lv_pmos w=4u l=0.13u

xhi_c1_n c1 pick_hi vforce_hi vss sg13_lv_nmos w=24u l=0.13u ng=4
xhi_c1_p c1 pick_hi_b vforce_hi vdd sg13_lv_pmos w=48u l=0.13u ng=8
xhi_out_n out pick_hi vforce_hi vss sg13_lv_nmos w=2u l=0.13u
xhi_out_p out pick_hi_b vforce_hi vdd sg13_lv_pmos w=4u l=0.13u
.ends cp
