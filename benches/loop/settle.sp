kasdeg loop settling run: transistor detector, pump, filter and bias; oscillator and divider behavioural, fitted at the corner
.include header.spice
.include cells.spice
.include stdcells.spice
.param b0=0 b1=0 b2=0 b3=1 vstart=0.6 trel=5n tref=14n tstop=3u
.param f0=3.4g f1=3.45g f2=3.5g f3=3.55g f4=3.6g
.param cvar=534f

xbias enable ib_vco ib_div ib_buf ib_cp vdd 0 kasdeg_bias
xpfd ref_clk fdiv pfd_en up up_b dn dn_b vdd 0 kasdeg_pfd
xcp up up_b dn dn_b icp0 icp1 icp2 icp3 preset ib_cp cp_out vdd 0 kasdeg_cp
xlpf cp_out vctrl 0 kasdeg_lpf

* varactor gates and wiring on vctrl as in the analog top, the gates at the oscillator bench's load
cvaractor vctrl 0 {cvar}
cw_cp cp_out 0 20f
cw_vctrl vctrl 0 30f
.ic v(vctrl)={vstart} v(cp_out)={vstart} v(xlpf.zero)={vstart}
.nodeset v(xpfd.up_q)=0 v(xpfd.dn_q)=0 v(xpfd.clear_b)=0

* the bias outputs land on the receiving blocks' diodes
xload_vco ib_vco ib_vco 0 0 sg13_lv_nmos w=6u l=1u ng=1 m=1
xload_div ib_div ib_div 0 0 sg13_lv_nmos w=6u l=1u ng=1 m=1
xload_buf ib_buf ib_buf 0 0 sg13_lv_nmos w=6u l=1u ng=1 m=1

* oscillator: frequency against vctrl from the transistor oscillator in the preset band
aosc vctrl vco_d osc_model
.model osc_model d_osc cntl_array=[0.25 0.45 0.6 0.75 0.95] freq_array=[{f0} {f1} {f2} {f3} {f4}]
+ duty_cycle=0.5 init_phase=0 rise_delay=1e-13 fall_delay=1e-13

* divider and modulator
actl [div_rst mash_rst_src] [rst_d mash_rst_d] ctl_model
.model ctl_model adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
vmrst mash_rst_src 0 pwl(0 {vdd} 0.5n {vdd} 0.56n 0 {trel} 0 {trel+60p} {vdd})
adivider [vco_d rst_d mash_rst_d] [fdiv_d] settle_model
.model settle_model d_cosim simulation="ivlng" sim_args=["rtl/loop_settle.vvp" "+chan_word=473117491" "+window_ns=0"]
afdiv [fdiv_d] [fdiv_src] fdiv_model
.model fdiv_model dac_bridge out_low=0 out_high={vdd} t_rise=40p t_fall=40p
xfdiv fdiv fdiv_src vddb 0 sg13g2_buf_2

* supplies
vvddh vddh 0 {vddh}
vvdd vdd 0 {vdd}
vvddb vddb 0 {vdd}

.include benches/loop/bench.inc

.csparam tstop={tstop}
.control
* d_osc predicts only its next edge from the last time point, so the ceiling stays below the
* spacing of its edges (139 ps at 3.6 GHz)
save v(vctrl) v(fdiv) v(ref_clk)
tran 10p $&tstop 0 100p
wrdata loop_settle.txt v(vctrl) v(fdiv) v(ref_clk)
.endc
.end
