.subckt iqbuf vdd vss i_p i_n q_p q_n clk_i_p clk_i_n clk_q_p clk_q_n
* five inversions, so each output takes the opposite tank node
xslice_i_p vdd vss i_n clk_i_p iqbuf_slice
xslice_i_n vdd vss i_p clk_i_n iqbuf_slice
xslice_q_p vdd vss q_n clk_q_p iqbuf_slice
xslice_q_n vdd vss q_p clk_q_n iqbuf_slice
.ends iqbuf

.subckt iqbuf_slice vdd vss in out
* 46 fF in series with about 20 fF of gate and miller, near 15 fF at the tank
xcouple in gate cap_cmim w=5.5u l=5.5u

* self-biased at its own trip point
xfeedback gate stage1 vss rppd w=0.5u l=30u
xmp1 stage1 gate vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
xmn1 stage1 gate vss vss sg13_lv_nmos w=4u l=0.13u

* fanout near one until the swing is full
xmp2 stage2 stage1 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
xmn2 stage2 stage1 vss vss sg13_lv_nmos w=3u l=0.13u

xmp3 stage3 stage2 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
xmn3 stage3 stage2 vss vss sg13_lv_nmos w=3u l=0.13u ng=2

* taper into the 40 fF load
xmp4 stage4 stage3 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
xmn4 stage4 stage3 vss vss sg13_lv_nmos w=4u l=0.13u ng=2

xmp5 out stage4 vdd vdd sg13_lv_pmos w=14u l=0.13u ng=4
xmn5 out stage4 vss vss sg13_lv_nmos w=7u l=0.13u ng=2
.ends iqbuf_slice
