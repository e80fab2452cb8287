.subckt bias vdd vss en iqvco icml_i icml_q icp vforce_lo vforce_mid vforce_hi vvar

* enable
xm_enb_p enb en vdd vdd sg13_lv_pmos w=1u l=0.13u
xm_enb_n enb en vss vss sg13_lv_nmos w=0.5u l=0.13u

* banba core, 20 uA a branch
* self-heating off in every hbt: at 20 uA it is under 0.1 K, and its thermal node gives a nan operating point at 125 c
xm_core_a va pbias vdd vdd sg13_lv_pmos w=16u l=2u ng=4
xm_core_b vb pbias vdd vdd sg13_lv_pmos w=16u l=2u ng=4
xq1 va va vss vss npn13G2 Nx=1 selft=0
* r2 at 53 kohm sets the branch current, r2/r1 near 6.4 cancels the vbe slope
xr2_a va vss vss rppd w=1u l=207u
xr1 vb vq2 vss rppd w=1u l=32.3u
xq2 vq2 vq2 vss vss npn13G2 Nx=8 selft=0
xr2_b vb vss vss rppd w=1u l=207u

* core amplifier
* the loads run at the current density of the core pmos, so the output rests at pbias with no systematic offset
xm_core_in_p ota_core_d vb ota_core_tail vss sg13_lv_nmos w=8u l=1u ng=2
xm_core_in_n pbias va ota_core_tail vss sg13_lv_nmos w=8u l=1u ng=2
xm_core_load_d ota_core_d ota_core_d vdd vdd sg13_lv_pmos w=2u l=1u
xm_core_load_o pbias ota_core_d vdd vdd sg13_lv_pmos w=2u l=1u
xm_core_tail ota_core_tail nbias vss vss sg13_lv_nmos w=4u l=4u
* dominant pole of the core loop
xc_core vdd pbias cap_cmim w=20u l=20u

* start-up
* the sense hbt copies the q1 current, so start-up holds until the core hbts conduct and not merely until va passes a mos threshold
xq_sense sense_d va vss vss npn13G2 Nx=1 selft=0
xm_sense_d sense_d sense_d vdd vdd sg13_lv_pmos w=1u l=1u
xm_sense_m start_n sense_d vdd vdd sg13_lv_pmos w=1u l=1u
* the sink must stay weaker than the sense copy at ff and -40 C, or start stays half on and pulls an offset into the core
xm_sense_sink start_n en vss vss sg13_lv_nmos w=0.3u l=40u
xm_start_n_off start_n en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xm_start_inv_p start start_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xm_start_inv_n start start_n vss vss sg13_lv_nmos w=0.5u l=0.13u
xm_start pbias start vss vss sg13_lv_nmos w=0.5u l=1u

* tail bias line
xm_nfeed nbias pbias vdd vdd sg13_lv_pmos w=16u l=2u ng=4
xm_ndiode nbias nbias vss vss sg13_lv_nmos w=8u l=4u ng=2

* reference for the ladder top
xm_ref ref pbias vdd vdd sg13_lv_pmos w=16u l=2u ng=4
* sets the ladder top at 0.80 V
xr3 ref vss vss rppd w=1u l=155.95u

* v/r stage
xm_vr_in_p ota_vr_d ladder_hi ota_vr_tail vss sg13_lv_nmos w=8u l=1u ng=2
xm_vr_in_n pgate ref ota_vr_tail vss sg13_lv_nmos w=8u l=1u ng=2
xm_vr_load_d ota_vr_d ota_vr_d vdd vdd sg13_lv_pmos w=2u l=1u
xm_vr_load_o pgate ota_vr_d vdd vdd sg13_lv_pmos w=2u l=1u
xm_vr_tail ota_vr_tail nbias vss vss sg13_lv_nmos w=4u l=4u
* at the core current density, so it stays saturated with 0.35 V across it at 1.14 V
xm_vr ladder_hi pgate vdd vdd sg13_lv_pmos w=16u l=2u ng=4
* miller compensation
xc_vr pgate ladder_hi cap_cmim w=26u l=26u

* force ladder, 20 uA, also the v/r resistor for icp
* taps are centred for the buffer offsets, -10 mV at hi and +8 mV at lo, so the outputs sit at 0.35, 0.57 and 0.79 V
xr_hi ladder_hi ladder_mid vss rppd w=1u l=43.85u
xr_mid ladder_mid ladder_lo vss rppd w=1u l=45.59u
xr_lo ladder_lo vss vss rppd w=1u l=66.81u

* force buffers
* each is a load-compensated mirror ota in unity gain, so the 30 pF filter node only lowers its bandwidth
* the output mirrors are 6x for 120 uA of slew, the output cap keeps it stable with the pass gates open

* hi buffer, nmos pair
xm_hi_tail hi_tail nbias vss vss sg13_lv_nmos w=8u l=4u ng=2
xm_hi_in hi_src ladder_hi hi_tail vss sg13_lv_nmos w=20u l=0.5u ng=4
xm_hi_fb hi_turn_in vforce_hi hi_tail vss sg13_lv_nmos w=20u l=0.5u ng=4
xm_hi_src_d hi_src hi_src vdd vdd sg13_lv_pmos w=8u l=1u
xm_hi_turn_d hi_turn_in hi_turn_in vdd vdd sg13_lv_pmos w=8u l=1u
xm_hi_turn hi_turn hi_turn_in vdd vdd sg13_lv_pmos w=8u l=1u
xm_hi_turn_n hi_turn hi_turn vss vss sg13_lv_nmos w=4u l=1u
xm_hi_src vforce_hi hi_src vdd vdd sg13_lv_pmos w=48u l=1u ng=6
xm_hi_snk vforce_hi hi_turn vss vss sg13_lv_nmos w=24u l=1u ng=6
xc_hi vforce_hi vss cap_cmim w=36u l=36u

* mid buffer, nmos pair
xm_mid_tail mid_tail nbias vss vss sg13_lv_nmos w=8u l=4u ng=2
xm_mid_in mid_src ladder_mid mid_tail vss sg13_lv_nmos w=20u l=0.5u ng=4
xm_mid_fb mid_turn_in vforce_mid mid_tail vss sg13_lv_nmos w=20u l=0.5u ng=4
xm_mid_src_d mid_src mid_src vdd vdd sg13_lv_pmos w=8u l=1u
xm_mid_turn_d mid_turn_in mid_turn_in vdd vdd sg13_lv_pmos w=8u l=1u
xm_mid_turn mid_turn mid_turn_in vdd vdd sg13_lv_pmos w=8u l=1u
xm_mid_turn_n mid_turn mid_turn vss vss sg13_lv_nmos w=4u l=1u
xm_mid_src vforce_mid mid_src vdd vdd sg13_lv_pmos w=48u l=1u ng=6
xm_mid_snk vforce_mid mid_turn vss vss sg13_lv_nmos w=24u l=1u ng=6
xc_mid vforce_mid vss cap_cmim w=36u l=36u

* lo buffer, pmos pair in its own well
xm_lo_tail lo_tail pbias vdd vdd sg13_lv_pmos w=16u l=2u ng=4
xm_lo_in lo_snk ladder_lo lo_tail lo_tail sg13_lv_pmos w=40u l=0.5u ng=8
xm_lo_fb lo_turn_in vforce_lo lo_tail lo_tail sg13_lv_pmos w=40u l=0.5u ng=8
xm_lo_snk_d lo_snk lo_snk vss vss sg13_lv_nmos w=4u l=1u
xm_lo_turn_d lo_turn_in lo_turn_in vss vss sg13_lv_nmos w=4u l=1u
xm_lo_turn lo_turn lo_turn_in vss vss sg13_lv_nmos w=4u l=1u
xm_lo_turn_p lo_turn lo_turn vdd vdd sg13_lv_pmos w=8u l=1u
xm_lo_snk vforce_lo lo_snk vss vss sg13_lv_nmos w=24u l=1u ng=6
xm_lo_src vforce_lo lo_turn vdd vdd sg13_lv_pmos w=48u l=1u ng=6
xc_lo vforce_lo vss cap_cmim w=36u l=36u

* qvco sink, cascoded
* the qvco pin follows vdd one pmos vgs down, so an uncascoded sink moved 0.83 % for 50 mV
* the sink runs at a quarter of the usual density to stay saturated under its cascode at the slow corner
xm_qfeed qbias pbias vdd vdd sg13_lv_pmos w=16u l=2u ng=4
xm_qdiode qbias qbias vss vss sg13_lv_nmos w=16u l=4u ng=4
xm_iqvco iqvco_d qbias vss vss sg13_lv_nmos w=79.2u l=4u ng=20
xm_iqvco_cas iqvco qcas iqvco_d vss sg13_lv_nmos w=40u l=0.5u ng=8
* cascode gate one narrow diode up, which leaves the cascode 0.2 V at the slow corner with the pin at 0.43 V
xm_qcfeed qcas pbias vdd vdd sg13_lv_pmos w=16u l=2u ng=4
xm_qcdiode qcas qcas vss vss sg13_lv_nmos w=2u l=2u

* varactor gate bias
* one vgs of an nmos of the varactors' type above a resistor drop, so vvar tracks the varactor threshold and
* not the supply. the force ladder follows vdd at the slow corner, so it is not used here
* the drop carries 400 uA of the bandgap current and the diode's 40 uA, which has only 0.23 V of headroom at
* the slow corner and follows the supply most, so the drop's share of it stays at 35 mV
xm_vlow_feed vvar_low pbias vdd vdd sg13_lv_pmos w=320u l=2u ng=80
xr_vlow vvar_low vss vss rppd w=4u l=15.3u
* the diode's feed is a wide mirror of a cascoded sink of the bandgap current
xm_vsink vmirror_s qbias vss vss sg13_lv_nmos w=32u l=4u ng=8
xm_vsink_cas vmirror qcas vmirror_s vss sg13_lv_nmos w=8u l=1u ng=2
xm_vmirror vmirror vmirror vdd vdd sg13_lv_pmos w=640u l=2u ng=64
xm_vfeed vvar_src vmirror vdd vdd sg13_lv_pmos w=640u l=2u ng=64
xm_vdiode vvar_src vvar_src vvar_low vss sg13_lv_nmos w=12u l=0.5u ng=6
* filter pole near 0.2 MHz with the varactors' coupling caps, about 7.5 pF in all
* the tank's common level falls about 0.17 V as it starts and the coupling caps pass that to vvar, so the filter
* cap is large to keep the dip and its recovery inside the start-up settling
xr_vvar vvar_src vvar vss rppd w=0.5u l=192u
xc_vvar vvar vss cap_cmim w=54u l=54u
* the filter resistor is shorted from en rising for 0.68 to 1.05 us over the corners, so vvar is settled when the
* first search window opens 0.7 us after en; a short into the search only leaves the filter out a little longer
xm_vvar_short vvar_src short_n vvar vdd sg13_lv_pmos w=4u l=0.13u
xm_dly_p dly_in en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xm_dly_n dly_in en vss vss sg13_lv_nmos w=0.5u l=0.13u
xr_dly dly_in dly vss rppd w=0.5u l=520u
xc_dly dly vss cap_cmim w=54u l=54u
xm_late_p late dly vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xm_late_n late dly vss vss sg13_lv_nmos w=0.5u l=0.13u
xm_early_p early late vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xm_early_n early late vss vss sg13_lv_nmos w=0.5u l=0.13u
* short_n is low while en is high and its delayed copy still low
xm_short_pa short_n en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xm_short_pb short_n early vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xm_short_na short_n en short_m vss sg13_lv_nmos w=1u l=0.13u
xm_short_nb short_m early vss vss sg13_lv_nmos w=1u l=0.13u

* sources
* output widths are centred for the drain voltage of the load against that of the reference device
xm_icml_i icml_i pbias vdd vdd sg13_lv_pmos w=39.4u l=2u ng=10
xm_icml_q icml_q pbias vdd vdd sg13_lv_pmos w=39.4u l=2u ng=10
xm_icp icp pgate vdd vdd sg13_lv_pmos w=15.9u l=2u ng=4

* shutdown
xm_off_pbias pbias en vdd vdd sg13_lv_pmos w=1u l=0.13u
xm_off_pgate pgate en vdd vdd sg13_lv_pmos w=1u l=0.13u
xm_off_nbias nbias enb vss vss sg13_lv_nmos w=1u l=0.13u
xm_off_qbias qbias enb vss vss sg13_lv_nmos w=1u l=0.13u
xm_off_qcas qcas enb vss vss sg13_lv_nmos w=1u l=0.13u
xm_off_vmirror vmirror en vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends bias
