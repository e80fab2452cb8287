* cells for the stress bench's flattening
.subckt top vdd vss in_p in_n
* band drive and a bank from the kit cell and a nested subcircuit
xinv nb b vdd vss sg13g2_inv_1
xbank in_p in_n b nb vss bank wc=4u
xpair in_p in_n vss vss sg13_lv_nmos
+ w=8u l=0.13u ng=4
xthick in_p vdd vss vss sg13_hv_nmos w=1u l=0.45u
xcap in_p in_n cap_cmim w={ wc * 2 } l=4u
xdiv vdd vss in_p in_n div
.ends top

.subckt bank a b bit bitb vss wc=4u
xca a na cap_cmim w={wc} l={wc}
xsw na bit nb vss sg13_lv_nmos w=12u l=0.13u ng=6
xcb nb b cap_cmim w={wc} l={wc}
xra na bitb vss rppd w=0.5u l=96u
.ends bank

.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
.ends

* div, extracted by Magic
.subckt div vdd vss in_p in_n
X0 tail in_p vss vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.5u pre_layout=0
X1 in_n clock_bias vss rppd l=10u w=0.5u b=0
Cw0 tail vss 2.3e-15
Rfloat0 net_11_5_28_4 0 1e15
.ends div
