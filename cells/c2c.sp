.subckt c2c vdd vss in_p in_n out
* preamp bias, 45 to 75 uA in the diode and four times that in the tail
xrref vdd ref vss rppd w=0.5u l=20u
xmref ref ref vss vss sg13_lv_nmos w=2u l=0.5u
xmtail tail ref vss vss sg13_lv_nmos w=8u l=0.5u ng=2

* nmos preamp, dc-coupled to the /2 outputs
* at the slow corner and -40 C vtn+vtp nearly reaches vdd and the self-biased inverters alone give a gain near one at 3.6 GHz, so this stage supplies the gain
xmin_p amp_n in_p tail vss sg13_lv_nmos w=3u l=0.13u
xmin_n amp_p in_n tail vss sg13_lv_nmos w=3u l=0.13u
* 4 kohm loads
xrload_p vdd amp_p vss rppd w=0.5u l=7.7u
xrload_n vdd amp_n vss rppd w=0.5u l=7.7u

* coupling into the inverters
xcp amp_p ap cap_cmim w=4u l=4u
xcn amp_n an cap_cmim w=4u l=4u

* self-biased first inverters
* 80 kohm feedback on rhigh keeps the bias resistor short and barely loads the 3.2 GHz swing
xn1p bp ap vss vss sg13_lv_nmos w=1.6u l=0.13u
xp1p bp ap vdd vdd sg13_lv_pmos w=3.2u l=0.13u
xrp bp ap vss rhigh w=0.5u l=30u
xn1n bn an vss vss sg13_lv_nmos w=1.6u l=0.13u
xp1n bn an vdd vdd sg13_lv_pmos w=3.2u l=0.13u
xrn bn an vss rhigh w=0.5u l=30u

* second inverters
xn2p cp bp vss vss sg13_lv_nmos w=1u l=0.13u
xp2p cp bp vdd vdd sg13_lv_pmos w=2u l=0.13u
xn2n cn bn vss vss sg13_lv_nmos w=1u l=0.13u
xp2n cn bn vdd vdd sg13_lv_pmos w=2u l=0.13u

* weak cross-coupled pair, sets the crossing by the differential input
* minimum width and long, because a stronger pair holds its state against the 0.3 V swing of the slow corner
xnxp cp cn vss vss sg13_lv_nmos w=0.15u l=0.5u
xpxp cp cn vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xnxn cn cp vss vss sg13_lv_nmos w=0.15u l=0.5u
xpxn cn cp vdd vdd sg13_lv_pmos w=0.15u l=0.5u

* output inverter and its twin on the other side for equal loading
xno out cn vss vss sg13_lv_nmos w=1.5u l=0.13u
xpo out cn vdd vdd sg13_lv_pmos w=3u l=0.13u
xnd dummy cp vss vss sg13_lv_nmos w=1.5u l=0.13u
xpd dummy cp vdd vdd sg13_lv_pmos w=3u l=0.13u
.ends c2c
