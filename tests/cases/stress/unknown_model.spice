* a device of a kind that the flattening does not know
.subckt top vdd vss in_p in_n
xpair in_p in_n vss vss sg13_lv_nmos w=8u l=0.13u
xodd in_p in_n vss vss nokit_nmos w=1u l=1u
.ends top
