kasdeg model fit, divider's first edge after release at moduli 28 and 16
.include header.spice
.include cells.spice
.include stdcells.spice
.include netlist/divider.sp

.param tstep = 5.6p
.param treset = 14n
.param tstop = 37.5n
.param fclk = 3.476g
.param swing = 0.9
.param common = 1.3
.param rsource = 20
.param cbuf = 55f
* a run at 2.8 ps (typ) moved neither release by 0.0001 periods
.tran {tstep} {tstop} 0 {tstep}

vddh vddh 0 {vddh}
vdd vdd 0 {vdd}

xbias vdd ib_vco ib_div ib_buf ib_cp vdd 0 kasdeg_bias
vsink_vco ib_vco 0 0
vsink_buf ib_buf 0 0
vsink_cp ib_cp 0 0

* The pseudo-transient's last state, where the transient starts, has the bias cell off and the
* reset buffer part-way. The cell's own start-up takes 110 to 220 ns, so a 0.5 pC pull on pbias
* starts it at once, and the divider's bias then settles in about 10 ns.
istart xbias.pbias 0 pulse(0 500u 0 50p 50p 1n)

* the oscillator's followers as in the divider bench, started unbalanced for the operating point
vclk_p clk_source_p 0 sin({common} {swing / 4} {fclk} 0 0 90)
vclk_n clk_source_n 0 sin({common} {swing / 4} {fclk} 0 0 270)
rclk_p clk_source_p osc_p {rsource}
rclk_n clk_source_n osc_n {rsource}
cbuf_p osc_p 0 {cbuf}
cbuf_n osc_n 0 {cbuf}

xdiv osc_p osc_n p0 p1 p2 p3 div_rst ib_div fdiv vddh vdd 0 kasdeg_divider
xpfd_load pfd_q pfd_qn fdiv vdd vdd vdd 0 sg13g2_dfrbp_1
xreg_load reg_q reg_qn fdiv vdd vdd vdd 0 sg13g2_dfrbp_1

* modulus 28 (p2 and p3 set) for the releases at 8 and 18 ns, 16 for the one at 30 ns. The first
* release is not measured, because fdiv can start high in reset and glitch there.
vp0 q0 0 0
vp1 q1 0 0
vp2 q2 0 pwl(0 {vdd} 26.5n {vdd} 26.55n 0)
vp3 q3 0 pwl(0 {vdd} 26.5n {vdd} 26.55n 0)
xbuf0 p0 q0 vdd 0 sg13g2_buf_1
xbuf1 p1 q1 vdd 0 sg13g2_buf_1
xbuf2 p2 q2 vdd 0 sg13g2_buf_1
xbuf3 p3 q3 vdd 0 sg13g2_buf_1
vrst rst_source 0 pwl(0 {vdd} 8n {vdd} 8.05n 0 {treset} 0 {treset + 50p} {vdd}
+ 18n {vdd} 18.05n 0 26n 0 26.05n {vdd} 30n {vdd} 30.05n 0)
xbufrst div_rst rst_source vdd 0 sg13g2_buf_1

.nodeset v(xbias.va) = 0.74 v(xbias.vb) = 0.76 v(xbias.vx) = 0.66 v(xbias.pg) = 0.55 v(xbias.nbias) = 0.42 v(xbias.pbias) = 0.58

* KLU takes a quarter off the run's CPU, but Newton's path alone then finds no operating point,
* and neither does the sparse solver at slow.
.option klu

.control
optran 1 1 1 0.05n 100n 10n
run
* the steps just after a breakpoint can be shorter than ten digits of time resolve
set numdgt=15
wrdata div_release.dat v(osc_p)-v(osc_n) v(fdiv) v(div_rst)
.endc
.end
