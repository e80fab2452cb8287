* behavioural stand-ins with the ports of the cells; benches/loop.py swaps them in by name for loop bring-up only

.model standin_adc adc_bridge(in_low=0.55 in_high=0.65 rise_delay=1p fall_delay=1p)
.model standin_adc_diff adc_bridge(in_low=-0.02 in_high=0.02 rise_delay=1p fall_delay=1p)
.model standin_dac dac_bridge(out_low=0 out_high=1.2 t_rise=30p t_fall=30p)
.model standin_dac_cml dac_bridge(out_low=0.8 out_high=1.2 t_rise=20p t_fall=20p)
.model standin_dff d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=1p fall_delay=1p)
.model standin_tff d_tff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=1p fall_delay=1p)
.model standin_inv d_inverter(rise_delay=1p fall_delay=1p)
.model standin_and d_and(rise_delay=150p fall_delay=10p)

.subckt qvco_standin vdd vss vtune b0 b1 b2 b3 en ibias i_p i_n q_p q_n
.param f0=6.4g kvco=300meg v0=0.57 band_step=0.011 band0=7 vcm=0.6 amp=0.4
* phase in cycles, integrated from zero
.model standin_integrator int(gain=1 out_lower_limit=-1e12 out_upper_limit=1e12 limit_range=1e-6 out_ic=0)
bfreq frequency vss v = {f0}*(1 - {band_step}*((v(b0)>0.6) + 2*(v(b1)>0.6) + 4*(v(b2)>0.6) + 8*(v(b3)>0.6) - {band0})) + {kvco}*(v(vtune)-{v0})
aphase frequency phase standin_integrator
bip ip vss v = {vcm} + {amp}*sin(2*pi*v(phase))
bin in vss v = {vcm} - {amp}*sin(2*pi*v(phase))
bqp qp vss v = {vcm} - {amp}*cos(2*pi*v(phase))
bqn qn vss v = {vcm} + {amp}*cos(2*pi*v(phase))
rip ip i_p 200
rin in i_n 200
rqp qp q_p 200
rqn qn q_n 200
cvt vtune vss 0.2p
rib ibias vdd 6k
.ends qvco_standin

.subckt div2_standin vdd vss in_p in_n ibias out_p out_n
bdiff diff vss v = v(in_p) - v(in_n)
aadc [diff] [clock] standin_adc_diff
aone [one_analog] [one] standin_adc
vone one_analog vss 1.2
atff one clock null null state statebar standin_tff
adac [state statebar] [out_p out_n] standin_dac_cml
cinp in_p vss 10f
cinn in_n vss 10f
rib ibias vss 10k
.ends div2_standin

.subckt div16_standin vdd vss in_p in_n fb fb_phase0 fb_phase1 fb_phase2 fb_phase3 fb_phase4 fb_phase5 fb_phase6 fb_phase7
bdiff diff vss v = v(in_p) - v(in_n)
aadc [diff] [clock] standin_adc_diff
aff0 s7bar clock null null s0 s0bar standin_dff
aff1 s0 clock null null s1 s1bar standin_dff
aff2 s1 clock null null s2 s2bar standin_dff
aff3 s2 clock null null s3 s3bar standin_dff
aff4 s3 clock null null s4 s4bar standin_dff
aff5 s4 clock null null s5 s5bar standin_dff
aff6 s5 clock null null s6 s6bar standin_dff
aff7 s6 clock null null s7 s7bar standin_dff
adac [s0 s1 s2 s3 s4 s5 s6 s7 s7] [fb_phase0 fb_phase1 fb_phase2 fb_phase3 fb_phase4 fb_phase5 fb_phase6 fb_phase7 fb] standin_dac
cinp in_p vss 5f
cinn in_n vss 5f
.ends div16_standin

.subckt c2c_standin vdd vss in_p in_n out
cinp in_p vss 5f
cinn in_n vss 5f
rout out vss 100k
.ends c2c_standin

.subckt pfd_standin vdd vss ref fb up upb dn dnb
aadc [ref fb] [refd fbd] standin_adc
aone [one_analog] [one] standin_adc
vone one_analog vss 1.2
aup one refd null reset upd upbd standin_dff
adn one fbd null reset dnd dnbd standin_dff
aand [upd dnd] reset standin_and
adac [upd upbd dnd dnbd] [up upb dn dnb] standin_dac
.ends pfd_standin

.subckt cp_standin vdd vss up upb dn dnb ibias trim0 trim1 trim2 trim3 trim4 force force_sel0 force_sel1 vforce_lo vforce_mid vforce_hi out c1
* pump current 20 uA x (8 + code), off while forced
bpump vss out i = 20u*(8 + (v(trim0)>0.6) + 2*(v(trim1)>0.6) + 4*(v(trim2)>0.6) + 8*(v(trim3)>0.6) + 16*(v(trim4)>0.6))
+ * (v(force)<0.6) * (v(up) - v(dn))/1.2
bselect sel vss v = (v(force_sel1)>0.6) ? v(vforce_hi) : ((v(force_sel0)>0.6) ? v(vforce_mid) : v(vforce_lo))
bforce_out vss out i = (v(force)>0.6) * (v(sel) - v(out))/1k
bforce_c1 vss c1 i = (v(force)>0.6) * (v(sel) - v(c1))/1k
rleak out vss 1g
rib ibias vss 10k
.ends cp_standin

.subckt bias_standin vdd vss en iqvco icml_i icml_q icp vforce_lo vforce_mid vforce_hi
vlo vforce_lo vss 0.37
vmid vforce_mid vss 0.57
vhi vforce_hi vss 0.77
iqv iqvco vss 100u
ici vdd icml_i 50u
icq vdd icml_q 50u
icpb vdd icp 20u
.ends bias_standin

.subckt iqbuf_standin vdd vss i_p i_n q_p q_n clk_i_p clk_i_n clk_q_p clk_q_n
bip clk_i_p vss v = 0.6 + 0.6*tanh(20*(v(i_p)-v(i_n)))
bin clk_i_n vss v = 0.6 - 0.6*tanh(20*(v(i_p)-v(i_n)))
bqp clk_q_p vss v = 0.6 + 0.6*tanh(20*(v(q_p)-v(q_n)))
bqn clk_q_n vss v = 0.6 - 0.6*tanh(20*(v(q_p)-v(q_n)))
cip i_p vss 10f
cin i_n vss 10f
cqp q_p vss 10f
cqn q_n vss 10f
.ends iqbuf_standin
