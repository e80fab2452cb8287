.subckt qvco vdd vss vtune b0 b1 b2 b3 en ibias vvar vbank i_p i_n q_p q_n
* band switch drive
* the inverters run from vbank, a ground-referenced level near the tank's common level, so the off switch nodes
* neither follow the supply nor ride the tank's swing to 1.8 V from the grounded gates
xinv0 bb0 b0 vbank vss sg13g2_inv_1
xinv1 bb1 b1 vbank vss sg13g2_inv_1
xinv2 bb2 b2 vbank vss sg13g2_inv_1
xinv3 bb3 b3 vbank vss sg13g2_inv_1

* reference, a replica of one tail and its cascode
* 3 fingers here against 176 in each tail set 5.4 mA a core
* the reference device sees the tail's drain-source voltage whatever pcas does, so the ratio holds over the supply
xmref nref ibias vdd vdd sg13_lv_pmos w=9u l=0.26u ng=3
xmrefcas ibias pcas nref vdd sg13_lv_pmos w=9u l=0.13u ng=3

* cascode gate
* 200 uA here because it charges the gates of every cascode after the start,
* and at 50 uA the tank's frequency still crept 1.3 MHz between 10 and 20 ns
xmcopy ncopy ibias vdd vdd sg13_lv_pmos w=18u l=0.26u ng=4
xmcdiode ncopy ncopy nen vss sg13_lv_nmos w=8u l=0.5u ng=4
xmcsink pcas ncopy nen vss sg13_lv_nmos w=8u l=0.5u ng=4
xmcasdiode pcas pcas vdd vdd sg13_lv_pmos w=1.4u l=0.26u ng=2

* enable
* pulling the cascode gates to vdd stops the tails and their reference
xmen nen en vss vss sg13_lv_nmos w=8u l=0.13u ng=4
xmoff pcas en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* varactor gate bias from the bias cell
xcvar_i vvar_i vss cap_cmim w=8u l=8u
xrvar_i vvar vvar_i vss rppd w=0.5u l=4.8u
xcvar_q vvar_q vss cap_cmim w=8u l=8u
xrvar_q vvar vvar_q vss rppd w=0.5u l=4.8u

* tails
* both cascodes drain into one centre-tap net, because with a tap each the tails' current mismatch set the
* tanks' common levels apart and gave 2.16 degrees of i/q error in a slow mismatch sample (0.11 on one net)
xmtail_i ntail_i ibias vdd vdd sg13_lv_pmos w=528u l=0.26u ng=176
xmcas_i ct pcas ntail_i vdd sg13_lv_pmos w=528u l=0.13u ng=176
xmtail_q ntail_q ibias vdd vdd sg13_lv_pmos w=528u l=0.26u ng=176
xmcas_q ct pcas ntail_q vdd sg13_lv_pmos w=528u l=0.13u ng=176

* cores, q couples in phase into i and i couples inverted into q
xcore_i vss ct i_p i_n gi_p gi_n gq_p gq_n vtune vvar_i b0 b1 b2 b3 bb0 bb1 bb2 bb3 qvco_core
xcore_q vss ct q_p q_n gq_p gq_n gi_n gi_p vtune vvar_q b0 b1 b2 b3 bb0 bb1 bb2 bb3 qvco_core
.ends qvco

.subckt qvco_core vss ct p n gp gn cp cn vtune vvar b0 b1 b2 b3 bb0 bb1 bb2 bb3
xcoil p n gp gn ct cts vss coil

* gate centre tap follows the drain centre tap
* the pair is diode connected at dc, so the drain level is one vgs at every corner
* keep the tap filter pole well above the common-mode loop that the tail current closes on the drain tap,
* because a 2 kohm, 0.5 pF filter squegged near 150 MHz. a direct tie lets a 28 GHz leakage mode take over
xctap ct vss cap_cmim w=82u l=82u
xrtap ct cts vss rppd w=2u l=2.3u
xcgate cts vss cap_cmim w=18u l=18u

* cross-coupled pair, gates from the gate winding
* wide, so the drain level of one vgs leaves the cascoded tail about 0.5 V at the slow corner
xmsw_p p gn vss vss sg13_lv_nmos w=64u l=0.13u ng=32
xmsw_n n gp vss vss sg13_lv_nmos w=64u l=0.13u ng=32

* coupling pair at 0.75 of the switching width
xmcp_p p cp vss vss sg13_lv_nmos w=48u l=0.13u ng=24
xmcp_n n cn vss vss sg13_lv_nmos w=48u l=0.13u ng=24

* fixed tank capacitance
xcfix_d p n cap_cmim w=13.6u l=13.6u
xcfix_g gp gn cap_cmim w=13.6u l=13.6u

* coarse bank on the drain winding
* bias resistors scale inversely with the bit, so every off bit settles in about 5 ns
xbd0 p n b0 bb0 vss qvco_bank wc=4.41u wsw=12u ngsw=6 lr=96u
xbd1 p n b1 bb1 vss qvco_bank wc=6.02u wsw=24u ngsw=12 lr=80u
xbd2 p n b2 bb2 vss qvco_bank wc=8.35u wsw=48u ngsw=24 lr=40u
xbd3 p n b3 bb3 vss qvco_bank wc=11.69u wsw=96u ngsw=48 lr=20u

* coarse bank on the gate winding
xbg0 gp gn b0 bb0 vss qvco_bank wc=4.41u wsw=12u ngsw=6 lr=96u
xbg1 gp gn b1 bb1 vss qvco_bank wc=6.02u wsw=24u ngsw=12 lr=80u
xbg2 gp gn b2 bb2 vss qvco_bank wc=8.35u wsw=48u ngsw=24 lr=40u
xbg3 gp gn b3 bb3 vss qvco_bank wc=11.69u wsw=96u ngsw=48 lr=20u

* fine tuning, inversion-mode nmos
* the gates are ac coupled and held one nmos vgs above the low force level, because the gate winding sits
* one vgs up and a dc-coupled varactor would centre its edge near vtune 0.1 V
xccp gp vp cap_cmim w=22u l=22u
xccn gn vn cap_cmim w=22u l=22u
xrvp vp vvar vss rppd w=0.5u l=4.8u
xrvn vn vvar vss rppd w=0.5u l=4.8u
xmvp vtune vp vtune vss sg13_lv_nmos w=34u l=0.5u ng=17
xmvn vtune vn vtune vss sg13_lv_nmos w=34u l=0.5u ng=17
.ends qvco_core

.subckt qvco_bank a b bit bitb vss wc=4.41u wsw=12u ngsw=6 lr=96u
* switch sized for a q near 40 against its series caps at 6.4 GHz, so the full bank keeps the slow corner amplitude
xca a na cap_cmim w={wc} l={wc}
xsw na bit nb vss sg13_lv_nmos w={wsw} l=0.13u ng={ngsw}
xcb nb b cap_cmim w={wc} l={wc}

* off switch nodes sit at vbank, reverse biasing its junctions
xra na bitb vss rppd w=0.5u l={lr}
xrb nb bitb vss rppd w=0.5u l={lr}
.ends qvco_bank
