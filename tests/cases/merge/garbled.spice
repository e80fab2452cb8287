* pair, extracted
.subckt pair a b g vss
X0 a g vss vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.38q ps=2.38u w=4u l=0.13u pre_layout=0
.ends pair
