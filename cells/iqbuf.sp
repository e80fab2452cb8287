.subckt iqbuf vdd vss i_p i_n q_p q_n clk_i_p clk_i_n clk_q_p clk_q_n
* five inversions, so each output takes the opposite tank node
xslice_i_p vdd vss i_n clk_i_p nbias pbias iqbuf_slice
xslice_i_n vdd vss i_p clk_i_n nbias pbias iqbuf_slice
xslice_q_p vdd vss q_n clk_q_p nbias pbias iqbuf_slice
xslice_q_n vdd vss q_p clk_q_n nbias pbias iqbuf_slice

* replica of the gain stage, mirrored into a pmos diode
xreplica_load vdd nbias vss rppd w=1u l=12u
xreplica nbias nbias vss vss sg13_lv_nmos w=2u l=0.13u
xmirror pbias nbias vss vss sg13_lv_nmos w=2u l=0.13u
xpdiode pbias pbias vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
.ends iqbuf

.subckt iqbuf_slice vdd vss in out nbias pbias
* 96 fF over the gain stage's gate, near 12 fF at the tank
xcouple in gate cap_cmim w=8u l=8u

* resistor-loaded gain stage, self-biased
xfeedback gate stage1 vss rppd w=0.5u l=30u
xload1 vdd stage1 vss rppd w=1u l=6u
xmn1 stage1 gate vss vss sg13_lv_nmos w=8u l=0.13u ng=4

* split gates, each half at the replica's current density
xcouple2p stage1 pgate cap_cmim w=5u l=5u
xpgate_bias pbias pgate vss rppd w=0.5u l=10u
xmp2 stage2 pgate vdd vdd sg13_lv_pmos w=4.6u l=0.13u ng=2

xcouple2n stage1 ngate cap_cmim w=5u l=5u
xngate_bias nbias ngate vss rppd w=0.5u l=10u
xmn2 stage2 ngate vss vss sg13_lv_nmos w=2u l=0.13u

xmp3 stage3 stage2 vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2
xmn3 stage3 stage2 vss vss sg13_lv_nmos w=2.5u l=0.13u

* self-biased, so the edges are centred on its trip point
xcouple4 stage3 gate4 cap_cmim w=8u l=8u
xfeedback4 gate4 stage4 vss rppd w=0.5u l=30u
xmp4 stage4 gate4 vdd vdd sg13_lv_pmos w=9u l=0.13u ng=2
xmn4 stage4 gate4 vss vss sg13_lv_nmos w=4.5u l=0.13u ng=2

* split gates again, for full swing at the slow corner
xcouple5p stage4 pgate5 cap_cmim w=9.4u l=9.4u
xpgate5_bias pbias pgate5 vss rppd w=0.5u l=10u
* pmos 2.5 times the nmos, which balances the slow corner at both temperatures
xmp5 out pgate5 vdd vdd sg13_lv_pmos w=17.6u l=0.13u ng=4

xcouple5n stage4 ngate5 cap_cmim w=6u l=6u
xngate5_bias nbias ngate5 vss rppd w=0.5u l=10u
xmn5 out ngate5 vss vss sg13_lv_nmos w=7u l=0.13u ng=2
.ends iqbuf_slice
