* divider counting behind the oscillator's followers, modulus switched every cycle
.include header.spice
.include cells.spice
.include stdcells.spice
.include netlist/divider.sp

.param tstop = 150n
.param tstep = 6p
.param trelease = 15n
.param fclk = 3.918g
.param swing = 0.9
.param common = 1.3
.param rsource = 20
.param cbuf = 55f
* about 40 points a drive cycle; a run at 3 ps (typ) moved the sampling margin by 3 ps and the
* restart by 0.0005 periods, and no count
.tran {tstep} {tstop} 0 {tstep}

* supplies, the divider's own rail through a meter
vddh vddh 0 {vddh}
vdd vdd 0 {vdd}
vmeter vddh vddh_div 0

* bias
xbias vdd ib_vco ib_div ib_buf ib_cp vdd 0 kasdeg_bias
vsink_vco ib_vco 0 0
vsink_buf ib_buf 0 0
vsink_cp ib_cp 0 0

* The pseudo-transient's last state, where the transient starts, has the bias cell off and the
* reset buffer part-way. The cell's own start-up takes 110 to 220 ns, so a 0.5 pC pull on pbias
* starts it at once, and the divider's bias then settles in about 10 ns.
istart xbias.pbias 0 pulse(0 500u 0 50p 50p 1n)

* The oscillator's followers as sines behind their output resistance, SWING volts peak to peak
* differential. They start at a quarter period, so the operating point sees the clock unbalanced,
* because a cell at 125 C finds no operating point with a balanced clock.
vclk_p clk_source_p 0 sin({common} {swing / 4} {fclk} 0 0 90)
vclk_n clk_source_n 0 sin({common} {swing / 4} {fclk} 0 0 270)
rclk_p clk_source_p osc_p {rsource}
rclk_n clk_source_n osc_n {rsource}

* output buffer's input, 50 to 57 fF a side at 3.9 GHz over the corners (AC run, differential drive)
cbuf_p osc_p 0 {cbuf}
cbuf_n osc_n 0 {cbuf}

xdiv osc_p osc_n p0 p1 p2 p3 div_rst ib_div fdiv vddh_div vdd 0 kasdeg_divider

* loads on fdiv: the detector's flip-flop and the modulus register's own
xpfd_load pfd_q pfd_qn fdiv vdd vdd vdd 0 sg13g2_dfrbp_1
xreg_load reg_q reg_qn fdiv vdd vdd vdd 0 sg13g2_dfrbp_1

* modulus register clocked by fdiv, through kit buffers
afdiv [fdiv] [fdiv_d] fdiv_bridge
.model fdiv_bridge adc_bridge in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p
aregister [fdiv_d] [q3_d q2_d q1_d q0_d] moduli
.model moduli d_cosim simulation="ivlng" sim_args=["div_moduli"] delay=1p
adrive [q3_d q2_d q1_d q0_d] [q3 q2 q1 q0] drive_bridge
.model drive_bridge dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p
xbuf0 p0 q0 vdd 0 sg13g2_buf_1
xbuf1 p1 q1 vdd 0 sg13g2_buf_1
xbuf2 p2 q2 vdd 0 sg13g2_buf_1
xbuf3 p3 q3 vdd 0 sg13g2_buf_1

* reset held for the first cycles, released through a kit buffer
vrst rst_source 0 pwl(0 {vdd} {trelease} {vdd} {trelease + 50p} 0)
xbufrst div_rst rst_source vdd 0 sg13g2_buf_1

.nodeset v(xbias.va) = 0.74 v(xbias.vb) = 0.76 v(xbias.vx) = 0.66 v(xbias.pg) = 0.55 v(xbias.nbias) = 0.42 v(xbias.pbias) = 0.58

* KLU takes a quarter off the run's CPU, but Newton's path alone then finds no operating point,
* and neither does the sparse solver at slow.
.option klu

.control
optran 1 1 1 0.05n 100n 10n
run
meas tran idiv_avg avg i(vmeter) from=20n
let divider_ma = idiv_avg * 1000
print divider_ma
wrdata div_waves.txt v(osc_p)-v(osc_n) v(fdiv) v(p0) v(p1) v(p2) v(p3) v(div_rst) v(xdiv.xc0.q_p)-v(xdiv.xc0.q_n) v(xdiv.f0_p)-v(xdiv.f0_n) v(xdiv.f1_p)-v(xdiv.f1_n) v(xdiv.f2_p)-v(xdiv.f2_n) v(xdiv.mo0_p)-v(xdiv.mo0_n) v(xdiv.mo1_p)-v(xdiv.mo1_n) v(xdiv.mo2_p)-v(xdiv.mo2_n) v(xdiv.mo3_p)-v(xdiv.mo3_n) v(xdiv.pn0)-v(xdiv.vref) v(xdiv.pn1)-v(xdiv.vref) v(xdiv.pn2)-v(xdiv.vref) v(xdiv.pn3)-v(xdiv.vref)
.endc
.end
