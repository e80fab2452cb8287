* a diode element inside the cell
.subckt top vdd vss in_p in_n
xpair in_p in_n vss vss sg13_lv_nmos w=8u l=0.13u
d1 vss in_p dantenna
.ends top
