* divider counting behind the oscillator, modulus switched every cycle
.include header.spice
.include cells.spice
.include stdcells.spice
.include netlist/vco.sp
.include netlist/divider.sp

.param tstop = 122n
.param tstep = 5p
.param trelease = 7n
.param vc = 0.95
.tran {tstep} {tstop} 0 {tstep}

* supplies, the divider's own rail through a meter
vddh vddh 0 {vddh}
vdd vdd 0 {vdd}
vmeter vddh vddh_div 0

* bias
xbias vdd ib_vco ib_div ib_buf ib_cp vdd 0 kasdeg_bias
vsink_buf ib_buf 0 0
vsink_cp ib_cp 0 0

* oscillator at its highest band and control voltage
vctl ctl_source 0 {vc}
rctl ctl_source vctrl 1k
rband0 band0 0 1k
rband1 band1 0 1k
rband2 band2 0 1k
rband3 band3 0 1k
xvco vctrl band0 band1 band2 band3 ib_vco osc_p osc_n vddh vdd 0 kasdeg_vco

* estimated input load of the output buffer
cbuf_p osc_p 0 20f
cbuf_n osc_n 0 20f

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

* reset held while the oscillator starts, released through a kit buffer
vrst rst_source 0 pwl(0 {vdd} {trelease} {vdd} {trelease + 50p} 0)
xbufrst div_rst rst_source vdd 0 sg13g2_buf_1

* kick one varactor gate so that the tank starts in a few cycles, and because the supply ramp
* that finds the operating point loses that kick, a 0.1 pC pulse into the tank as well
ikick 0 xvco.tank_p pulse(0 1m 0.5n 20p 20p 100p 1)
.ic v(xvco.xvaractor.gate_p3) = 1.3
* level loop started from full pull, its reference 0.3 to 0.5 V below the settled value; no device
* sets this state yet (the whole deck's tail comes up with the bias instead)
.ic v(xvco.xlevel.ref) = 0.9

.nodeset v(xvco.ct) = 2.05 v(xvco.tank_p) = 2.05 v(xvco.tank_n) = 2.05 v(xvco.xcell.bias) = 2.08
.nodeset v(xbias.va) = 0.74 v(xbias.vb) = 0.76 v(xbias.vx) = 0.66 v(xbias.pg) = 0.55 v(xbias.nbias) = 0.42 v(xbias.pbias) = 0.58

* reference hold's latch guessed released, as every start finds it
.nodeset v(xvco.xlevel.held) = 0 v(xvco.xlevel.delay) = {vddh} v(xvco.xlevel.hold) = 0

.control
optran 1 1 1 0.05n 100n 10n
run
meas tran idiv_avg avg i(vmeter) from=20n
let divider_ma = idiv_avg * 1000
print divider_ma
wrdata div_waves.txt v(osc_p)-v(osc_n) v(fdiv) v(p0) v(p1) v(p2) v(p3) v(div_rst) v(xdiv.xc0.q_p)-v(xdiv.xc0.q_n) v(xdiv.f0_p)-v(xdiv.f0_n) v(xdiv.f1_p)-v(xdiv.f1_n) v(xdiv.f2_p)-v(xdiv.f2_n) v(xdiv.mo0_p)-v(xdiv.mo0_n) v(xdiv.mo1_p)-v(xdiv.mo1_n) v(xdiv.mo2_p)-v(xdiv.mo2_n) v(xdiv.mo3_p)-v(xdiv.mo3_n) v(xdiv.pn0)-v(xdiv.vref) v(xdiv.pn1)-v(xdiv.vref) v(xdiv.pn2)-v(xdiv.vref) v(xdiv.pn3)-v(xdiv.vref)
.endc
.end
