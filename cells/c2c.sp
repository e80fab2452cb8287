.subckt c2c vdd vss in_p in_n out
* input coupling, 4 fF seen from each side
xcp in_p ap cap_cmim w=4u l=4u
xcn in_n an cap_cmim w=4u l=4u

* self-biased first inverters
* 80 kohm feedback on rhigh keeps the bias resistor short and barely loads the 3.2 GHz swing
xn1p bp ap vss vss sg13_lv_nmos w=0.8u l=0.13u
xp1p bp ap vdd vdd sg13_lv_pmos w=1.6u l=0.13u
xrp bp ap vss rhigh w=0.5u l=30u
xn1n bn an vss vss sg13_lv_nmos w=0.8u l=0.13u
xp1n bn an vdd vdd sg13_lv_pmos w=1.6u l=0.13u
xrn bn an vss rhigh w=0.5u l=30u

* second inverters
xn2p cp bp vss vss sg13_lv_nmos w=1u l=0.13u
xp2p cp bp vdd vdd sg13_lv_pmos w=2u l=0.13u
xn2n cn bn vss vss sg13_lv_nmos w=1u l=0.13u
xp2n cn bn vdd vdd sg13_lv_pmos w=2u l=0.13u

* weak cross-coupled pair, sets the crossing by the differential input
xnxp cp cn vss vss sg13_lv_nmos w=0.3u l=0.13u
xpxp cp cn vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xnxn cn cp vss vss sg13_lv_nmos w=0.3u l=0.13u
xpxn cn cp vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* output inverter and its twin on the other side for equal loading
xno out cn vss vss sg13_lv_nmos w=1.5u l=0.13u
xpo out cn vdd vdd sg13_lv_pmos w=3u l=0.13u
xnd dummy cp vss vss sg13_lv_nmos w=1.5u l=0.13u
xpd dummy cp vdd vdd sg13_lv_pmos w=3u l=0.13u
.ends c2c
