* cells as signoff writes them for a command bench
.subckt sg13g2_inv_1 Y A VDD VSS
.ends sg13g2_inv_1
.subckt pfd vdd vss ref fb up upb dn dnb
x1 n1 ref vdd vss sg13g2_nor3_1
.ends pfd
