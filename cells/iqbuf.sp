.subckt iqbuf vdd vss i_p i_n q_p q_n dcc_on clk_i_p clk_i_n clk_q_p clk_q_n
xpair_i vdd vss i_p i_n nbias pbias cbias dcc_run dcc_hold clk_i_p clk_i_n iqbuf_pair
xpair_q vdd vss q_p q_n nbias pbias cbias dcc_run dcc_hold clk_q_p clk_q_n iqbuf_pair

* split-gate levels, a diode pair at 73 uA/um, so each split device sits well above its threshold
xrreplica vdd nbias vss rppd w=1u l=24u
xreplica nbias nbias vss vss sg13_lv_nmos w=1u l=0.13u
xmirror pbias nbias vss vss sg13_lv_nmos w=1u l=0.13u
xpdiode_split pbias pbias vdd vdd sg13_lv_pmos w=2u l=0.13u

* corrector bias, 20 uA, on while held too, so the steering pair and the feeds leave the same
* leftover current at the output gates in either mode
xrbias cbias vss vss rppd w=0.5u l=60u
xcdiode cbias cbias vdd vdd sg13_lv_pmos w=4u l=1u

* hold and run levels
xhold_n dcc_hold dcc_on vss vss sg13_lv_nmos w=0.5u l=0.13u
xhold_p dcc_hold dcc_on vdd vdd sg13_lv_pmos w=1u l=0.13u
xrun_n dcc_run dcc_hold vss vss sg13_lv_nmos w=0.5u l=0.13u
xrun_p dcc_run dcc_hold vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends iqbuf

.subckt iqbuf_pair vdd vss in_p in_n nbias pbias cbias dcc_run dcc_hold out_p out_n
* split gates from the tank, each at the diode pair's density, where a stage has about twice the gain of an
* inverter at its trip at 6.4 GHz; 37 fF into each gate keeps each tank node's load near 12 fF, as the
* single-ended slices had; four inversions follow, so out_p takes in_p
xc1p_p in_p pg1_p cap_cmim w=5u l=5u
xc1n_p in_p ng1_p cap_cmim w=5u l=5u
xrp1_p pbias pg1_p vss rppd w=0.5u l=10u
xrn1_p nbias ng1_p vss rppd w=0.5u l=10u
xmp1_p s1_p pg1_p vdd vdd sg13_lv_pmos w=4.6u l=0.13u ng=2
xmn1_p s1_p ng1_p vss vss sg13_lv_nmos w=2u l=0.13u
xc1p_n in_n pg1_n cap_cmim w=5u l=5u
xc1n_n in_n ng1_n cap_cmim w=5u l=5u
xrp1_n pbias pg1_n vss rppd w=0.5u l=10u
xrn1_n nbias ng1_n vss rppd w=0.5u l=10u
xmp1_n s1_n pg1_n vdd vdd sg13_lv_pmos w=4.6u l=0.13u ng=2
xmn1_n s1_n ng1_n vss vss sg13_lv_nmos w=2u l=0.13u

xmp2_p s2_p s1_p vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2
xmn2_p s2_p s1_p vss vss sg13_lv_nmos w=2.5u l=0.13u
xmp2_n s2_n s1_n vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2
xmn2_n s2_n s1_n vss vss sg13_lv_nmos w=2.5u l=0.13u

* self-biased, so the edges are centred on its trip whatever the levels before it
xc3_p s2_p g3_p cap_cmim w=8u l=8u
xrf3_p g3_p s3_p vss rppd w=0.5u l=30u
xmp3_p s3_p g3_p vdd vdd sg13_lv_pmos w=9u l=0.13u ng=2
xmn3_p s3_p g3_p vss vss sg13_lv_nmos w=4.5u l=0.13u ng=2
xc3_n s2_n g3_n cap_cmim w=8u l=8u
xrf3_n g3_n s3_n vss rppd w=0.5u l=30u
xmp3_n s3_n g3_n vdd vdd sg13_lv_pmos w=9u l=0.13u ng=2
xmn3_n s3_n g3_n vss vss sg13_lv_nmos w=4.5u l=0.13u ng=2

* split gates into 40 fF, for the widest swing at the slow corner; the corrector moves the nmos levels
* through currents in their 5.2 kohm bias resistors
xc4p_p s3_p pg4_p cap_cmim w=9.4u l=9.4u
xc4n_p s3_p ng4_p cap_cmim w=6u l=6u
xrp4_p pbias pg4_p vss rppd w=0.5u l=10u
xrn4_p nbias ng4_p vss rppd w=0.5u l=10u
xmp4_p out_p pg4_p vdd vdd sg13_lv_pmos w=17.6u l=0.13u ng=4
xmn4_p out_p ng4_p vss vss sg13_lv_nmos w=7u l=0.13u ng=2
xc4p_n s3_n pg4_n cap_cmim w=9.4u l=9.4u
xc4n_n s3_n ng4_n cap_cmim w=6u l=6u
xrp4_n pbias pg4_n vss rppd w=0.5u l=10u
xrn4_n nbias ng4_n vss rppd w=0.5u l=10u
xmp4_n out_n pg4_n vdd vdd sg13_lv_pmos w=17.6u l=0.13u ng=4
xmn4_n out_n ng4_n vss vss sg13_lv_nmos w=7u l=0.13u ng=2

* cross-coupled at a sixteenth of the drivers, so out_p and out_n stay complementary
xkeepn_p out_p out_n vss vss sg13_lv_nmos w=0.5u l=0.13u
xkeepp_p out_p out_n vdd vdd sg13_lv_pmos w=1u l=0.13u
xkeepn_n out_n out_p vss vss sg13_lv_nmos w=0.5u l=0.13u
xkeepp_n out_n out_p vdd vdd sg13_lv_pmos w=1u l=0.13u

* duty sensed at each pin of the pair through a small slicer, whose full and sharp swing makes its average
* follow the duty whatever the pin's swing and edges, and whose trip, alike at both pins, cancels in the
* difference; halved so the pmos pair has headroom at 1.14 V, 200 kohm of rhigh each side and 10 fF for 1 ns
xslicen_p sl_p out_p vss vss sg13_lv_nmos w=0.5u l=0.13u
xslicep_p sl_p out_p vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xslicen_n sl_n out_n vss vss sg13_lv_nmos w=0.5u l=0.13u
xslicep_n sl_n out_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xrs_p sl_p s_p vss rhigh w=0.5u l=73u
xrsg_p s_p vss vss rhigh w=0.5u l=73u
xcs_p s_p vss cap_cmim w=2.6u l=2.6u
xrs_n sl_n s_n vss rhigh w=0.5u l=73u
xrsg_n s_n vss vss rhigh w=0.5u l=73u
xcs_n s_n vss cap_cmim w=2.6u l=2.6u

* difference loop: a wider duty at out_p than at out_n lowers sl_p's average and pulls vdiff up, and the
* steering pair then sinks more from ng4_n than from ng4_p; 8 um2 pmos pairs for about 1 mV, 0.1 % of duty
* the steering pair's reference is the mirror's own diode, so at balance both mirror halves see the same
* drain level and the integrator has no offset of its own
xdtail dtail cbias vdd vdd sg13_lv_pmos w=4u l=1u
xdiff_p vdiff_o s_p dtail vdd sg13_lv_pmos w=8u l=1u ng=2
xdiff_n dm s_n dtail vdd sg13_lv_pmos w=8u l=1u ng=2
xdmirror dm dm vss vss sg13_lv_nmos w=2u l=2u
xdmirror_out vdiff_o dm vss vss sg13_lv_nmos w=2u l=2u
xcdiff dzero vss cap_cmim w=15.6u l=15.6u
xrdzero vdiff dzero vss rppd w=0.5u l=28u

* while held the integrator is cut off and vdiff sits on the diode, where the steering pair is balanced
xdrunn vdiff_o dcc_run vdiff vss sg13_lv_nmos w=1u l=0.13u
xdrunp vdiff_o dcc_hold vdiff vdd sg13_lv_pmos w=2u l=0.13u
xdholdn vdiff dcc_hold dm vss sg13_lv_nmos w=1u l=0.13u
xdholdp vdiff dcc_run dm vdd sg13_lv_pmos w=2u l=0.13u

* steering pair, 40 uA between the nmos gates, each of which is also fed 20 uA, so only the difference
* flows in their bias resistors
xstail stail msink vss vss sg13_lv_nmos w=4u l=2u ng=2
xsteer_p ng4_n vdiff stail vss sg13_lv_nmos w=8u l=0.5u ng=2
xsteer_n ng4_p dm stail vss sg13_lv_nmos w=8u l=0.5u ng=2
xsink_ref msink msink vss vss sg13_lv_nmos w=2u l=2u
xsink_feed msink cbias vdd vdd sg13_lv_pmos w=4u l=1u
xfeed_p ng4_p cbias vdd vdd sg13_lv_pmos w=4u l=1u
xfeed_n ng4_n cbias vdd vdd sg13_lv_pmos w=4u l=1u
.ends iqbuf_pair
