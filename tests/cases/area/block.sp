.subckt leaf a b vss wc=2u
xm1 a b vss vss sg13_lv_nmos w=4u l=0.5u ng=2
xc1 a vss cap_cmim w={wc} l={wc}
.ends leaf

.subckt block a b vss
xl1 a b vss leaf
xl2 a b vss leaf wc=3u
+
xr1 a b vss rppd w=1u l=8u
.ends block
