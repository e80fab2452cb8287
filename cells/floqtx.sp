.subckt floqtx vdd vss ref_clk en b0 b1 b2 b3 trim0 trim1 trim2 trim3 trim4 force force_sel0 force_sel1 dcc_on
+ clk_i_p clk_i_n clk_q_p clk_q_n fb fb_phase0 fb_phase1 fb_phase2 fb_phase3

* bias
xbias vdd vss en iqvco icml_i icml_q icp vforce_lo vforce_mid vforce_hi vvar bias

* phase detector and pump
xpfd vdd vss ref_clk fb up upb dn dnb pfd
xcp vdd vss up upb dn dnb icp trim0 trim1 trim2 trim3 trim4 force force_sel0 force_sel1
+ vforce_lo vforce_mid vforce_hi cpout c1 cp
xlpf cpout c1 vtune vss lpf

* oscillator
xqvco vdd vss vtune b0 b1 b2 b3 en iqvco vvar vforce_mid i_p i_n q_p q_n qvco

* feedback divider from the i tank
xdivi vdd vss i_p i_n icml_i div_p div_n div2
xdiv16 vdd vss div_p div_n fb fb_phase0 fb_phase1 fb_phase2 fb_phase3 div16

* the q tank sees the same divider and slice, so both tanks are loaded alike
xdivq vdd vss q_p q_n icml_q divq_p divq_n div2
xsliceq vdd vss divq_p divq_n sliceq_out c2c

* output buffers
xiqbuf vdd vss i_p i_n q_p q_n dcc_on clk_i_p clk_i_n clk_q_p clk_q_n iqbuf

* wiring estimates
xwip i_p vss cparasitic c=6f
xwin i_n vss cparasitic c=6f
xwqp q_p vss cparasitic c=6f
xwqn q_n vss cparasitic c=6f
xwdp div_p vss cparasitic c=4f
xwdn div_n vss cparasitic c=4f
xwqdp divq_p vss cparasitic c=4f
xwqdn divq_n vss cparasitic c=4f
xwfb fb vss cparasitic c=8f
xwup up vss cparasitic c=3f
xwdn2 dn vss cparasitic c=3f
xwupb upb vss cparasitic c=3f
xwdnb dnb vss cparasitic c=3f
xwvt vtune vss cparasitic c=10f
xwsl sliceq_out vss cparasitic c=2f
.ends floqtx
