* pair, extracted
.subckt pair a b g vss
X0 a g vss vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.38p ps=2.38u w=4u l=0.13u pre_layout=0
X1 vss g a vss sg13_lv_nmos ad=0.2p pd=1.5u as=0.9p ps=5u w=2u l=0.13u pre_layout=0
X2 b g vss vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.5u pre_layout=0
X3 b g vss vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X4 a b cap_cmim l=6u w=6u
Cw0 a b 4.3e-17
.ends pair
