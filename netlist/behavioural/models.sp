* behavioural stand-ins with the ports of the transistor blocks, for bringing the loop up

.subckt kasdeg_vco_model vctrl band0 band1 band2 band3 ibias out_p out_n vddh vdd vss
+ f0=3.525g kvco=113meg v0=0.6
aosc vctrl osc osc_model
.model osc_model d_osc cntl_array=[0 1.2] freq_array=[{f0-kvco*v0} {f0+kvco*(1.2-v0)}]
+ duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12
aout [osc] [out_p] out_model
.model out_model dac_bridge out_low=1.0 out_high=1.4 t_rise=30p t_fall=30p
bout_n out_n vss v = 2.4 - v(out_p)
rload ibias vss 5k
.ends kasdeg_vco_model

.subckt kasdeg_divider_model clk_p clk_n p0 p1 p2 p3 div_rst ibias fdiv vddh vdd vss
* the counter and the modulator run in one co-simulation, so p0 to p3 are not read here
bclk clk_diff vss v = v(clk_p) - v(clk_n)
aclk [clk_diff] [clk_d] clk_model
.model clk_model adc_bridge in_low=0.0 in_high=0.0 rise_delay=1p fall_delay=1p
actl [div_rst mash_rst] [rst_d mash_rst_d] ctl_model
.model ctl_model adc_bridge in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p
vmash_rst mash_rst vss pwl(0 1.2 0.5n 1.2 0.55n 0 1n 0 1.05n 1.2)
amodels [clk_d rst_d mash_rst_d] [fdiv_d m3 m2 m1 m0] models
.model models d_cosim simulation="ivlng" sim_args=["rtl/loop_models.vvp" "+chan_word=473117491"]
aout [fdiv_d m3 m2 m1 m0] [fdiv q3 q2 q1 q0] fdiv_model
.model fdiv_model dac_bridge out_low=0 out_high=1.2 t_rise=40p t_fall=40p
rq3 q3 vss 10k
rq2 q2 vss 10k
rq1 q1 vss 10k
rq0 q0 vss 10k
rload ibias vss 5k
.ends kasdeg_divider_model

.subckt kasdeg_pfd_model ref fb en up up_b dn dn_b vdd vss
ain [ref fb en] [ref_d fb_d en_d] in_model
.model in_model adc_bridge in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p
ahigh one high_model
.model high_model d_pullup
aup one ref_d NULL rst_d up_d upn_d ff_model
adn one fb_d NULL rst_d dn_d dnn_d ff_model
.model ff_model d_dff clk_delay=60p set_delay=60p reset_delay=60p rise_delay=20p fall_delay=20p
aboth [up_d dn_d] both_d and_model
.model and_model d_and rise_delay=100p fall_delay=100p
aclear en_d en_n inv_model
.model inv_model d_inverter rise_delay=10p fall_delay=10p
areset [both_d en_n] rst_d or_model
.model or_model d_or rise_delay=10p fall_delay=10p
aout [up_d upn_d dn_d dnn_d] [up up_b dn dn_b] out_model
.model out_model dac_bridge out_low=0 out_high=1.2 t_rise=40p t_fall=40p
.ends kasdeg_pfd_model

.subckt kasdeg_cp_model up up_b dn dn_b icp0 icp1 icp2 icp3 preset iref out vdd vss icp=300u
bpump vss out i = {icp} * (0.5 + 0.5 * tanh(40 * (v(up) - 0.6)) - 0.5 - 0.5 * tanh(40 * (v(dn) - 0.6)))
rload iref vss 5k
.ends kasdeg_cp_model

.subckt kasdeg_lpf_model in vctrl vss
r1 in zero 11.6k
c1 zero vss 30p
c2 in vss 0.3p
r3 in vctrl 1k
c3 vctrl vss 1.7p
.ends kasdeg_lpf_model

.subckt kasdeg_bias_model en ib_vco ib_div ib_buf ib_cp vdd vss
ivco vdd ib_vco 100u
idiv vdd ib_div 100u
ibuf vdd ib_buf 100u
icp vdd ib_cp 100u
.ends kasdeg_bias_model

.subckt kasdeg_outbuf_model in_p in_n ibias out_p out_n vddh vss
bp out_p vss v = 2.3 + 0.5 * (v(in_p) - v(in_n))
bn out_n vss v = 2.3 - 0.5 * (v(in_p) - v(in_n))
rload ibias vss 5k
.ends kasdeg_outbuf_model
