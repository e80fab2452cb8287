.subckt div2 vdd vss in_p in_n ibias out_p out_n
* clock coupling
* the coupling cap is about three times the gate-side load, which leaves 75 % of the tank swing on the gates for 16 fF at the tank node
xcouple_p in_p clock_p cap_cmim w=6u l=6u
xcouple_n in_n clock_n cap_cmim w=6u l=6u

* clock bias
* the clock common mode sits at 0.91 vdd because any lower starves the tails at the slow corner
xrtop vdd clock_bias vss rppd w=0.5u l=3u
xrbottom clock_bias vss vss rppd w=0.5u l=30u
xrbias_p clock_bias clock_p vss rppd w=0.5u l=10u
xrbias_n clock_bias clock_n vss rppd w=0.5u l=10u

* tail mirror
* ratio 30 for about 1.1 mA a latch, since the tails run with 0.1 to 0.2 V on the drain and lose a quarter of the mirrored current
xmdiode ibias ibias vss vss sg13_lv_nmos w=4u l=0.5u
xmtail_master master_tail ibias vss vss sg13_lv_nmos w=120u l=0.5u ng=30
xmtail_slave slave_tail ibias vss vss sg13_lv_nmos w=120u l=0.5u ng=30

* master latch, transparent while clock_p is high
* clock devices are held to 4 um by the input capacitance
xmclock_master_track master_track clock_p master_tail vss sg13_lv_nmos w=4u l=0.13u ng=2
xmclock_master_hold master_hold clock_n master_tail vss sg13_lv_nmos w=4u l=0.13u ng=2
xmtrack_master_p master_n out_n master_track vss sg13_lv_nmos w=20u l=0.13u ng=4
xmtrack_master_n master_p out_p master_track vss sg13_lv_nmos w=20u l=0.13u ng=4
xmhold_master_p master_n master_p master_hold vss sg13_lv_nmos w=16u l=0.13u ng=4
xmhold_master_n master_p master_n master_hold vss sg13_lv_nmos w=16u l=0.13u ng=4
* about 600 ohm loads
xrload_master_p vdd master_p vss rppd w=2u l=4.5u
xrload_master_n vdd master_n vss rppd w=2u l=4.5u

* slave latch, transparent while clock_n is high
xmclock_slave_track slave_track clock_n slave_tail vss sg13_lv_nmos w=4u l=0.13u ng=2
xmclock_slave_hold slave_hold clock_p slave_tail vss sg13_lv_nmos w=4u l=0.13u ng=2
xmtrack_slave_p out_n master_p slave_track vss sg13_lv_nmos w=20u l=0.13u ng=4
xmtrack_slave_n out_p master_n slave_track vss sg13_lv_nmos w=20u l=0.13u ng=4
xmhold_slave_p out_n out_p slave_hold vss sg13_lv_nmos w=16u l=0.13u ng=4
xmhold_slave_n out_p out_n slave_hold vss sg13_lv_nmos w=16u l=0.13u ng=4
xrload_slave_p vdd out_p vss rppd w=2u l=4.5u
xrload_slave_n vdd out_n vss rppd w=2u l=4.5u
.ends div2
