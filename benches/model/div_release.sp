kasdeg model fit, divider's first edge after release at moduli 28 and 16
.include header.spice
.include cells.spice
.include stdcells.spice
.include netlist/vco.sp
.include netlist/divider.sp

.param tstep = 5.6p
.param late = 0
.param treset = 14n
.param tstop = {37.5n + late}
.param vc = 0.6
.param b0 = 0
.param b1 = 0
.param b2 = 0
.param b3 = 1
.tran {tstep} {tstop} 0 {tstep}

vddh vddh 0 {vddh}
vdd vdd 0 {vdd}

xbias vdd ib_vco ib_div ib_buf ib_cp vdd 0 kasdeg_bias
vsink_buf ib_buf 0 0
vsink_cp ib_cp 0 0

vctl ctl_source 0 {vc}
rctl ctl_source vctrl 1k
vband0 b0_source 0 {b0 * vdd}
vband1 b1_source 0 {b1 * vdd}
vband2 b2_source 0 {b2 * vdd}
vband3 b3_source 0 {b3 * vdd}
rband0 b0_source band0 1k
rband1 b1_source band1 1k
rband2 b2_source band2 1k
rband3 b3_source band3 1k
xvco vctrl band0 band1 band2 band3 ib_vco osc_p osc_n vddh vdd 0 kasdeg_vco
cbuf_p osc_p 0 20f
cbuf_n osc_n 0 20f

xdiv osc_p osc_n p0 p1 p2 p3 div_rst ib_div fdiv vddh vdd 0 kasdeg_divider
xpfd_load pfd_q pfd_qn fdiv vdd vdd vdd 0 sg13g2_dfrbp_1
xreg_load reg_q reg_qn fdiv vdd vdd vdd 0 sg13g2_dfrbp_1

* modulus 28 (p2 and p3 set) for the releases at 8 and 18 ns, 16 for the one at 30 ns, all moved
* LATE when the oscillator starts late. The first release after power-up is not measured, because
* fdiv can start high in reset and glitch there.
vp0 q0 0 0
vp1 q1 0 0
vp2 q2 0 pwl(0 {vdd} {26.5n + late} {vdd} {26.55n + late} 0)
vp3 q3 0 pwl(0 {vdd} {26.5n + late} {vdd} {26.55n + late} 0)
xbuf0 p0 q0 vdd 0 sg13g2_buf_1
xbuf1 p1 q1 vdd 0 sg13g2_buf_1
xbuf2 p2 q2 vdd 0 sg13g2_buf_1
xbuf3 p3 q3 vdd 0 sg13g2_buf_1
vrst rst_source 0 pwl(0 {vdd} {8n + late} {vdd} {8.05n + late} 0 {treset + late} 0 {treset + 50p + late} {vdd}
+ {18n + late} {vdd} {18.05n + late} 0 {26n + late} 0 {26.05n + late} {vdd} {30n + late} {vdd} {30.05n + late} 0)
xbufrst div_rst rst_source vdd 0 sg13g2_buf_1

* the operating point with the divider needs the supply ramp, which loses an initial condition, so
* a 0.1 pC kick into one side of the tank starts the oscillator
ikick 0 xvco.tank_p pulse(0 1m 0.3n 20p 20p 100p 1)
* level loop started from full pull, its reference 0.3 to 0.5 V below the settled value; no device
* sets this state yet (the whole deck's tail comes up with the bias instead)
.ic v(xvco.xlevel.ref) = 0.9

.nodeset v(xvco.ct) = 2.05 v(xvco.tank_p) = 2.05 v(xvco.tank_n) = 2.05 v(xvco.xcell.bias) = 2.08
.nodeset v(xbias.va) = 0.74 v(xbias.vb) = 0.76 v(xbias.vx) = 0.66 v(xbias.pg) = 0.55 v(xbias.nbias) = 0.42 v(xbias.pbias) = 0.58

* reference hold's latch guessed released, as every start finds it
.nodeset v(xvco.xlevel.held) = 0 v(xvco.xlevel.delay) = {vddh} v(xvco.xlevel.hold) = 0

.control
optran 1 1 1 0.05n 20n 10n
run
* the steps just after a breakpoint can be shorter than ten digits of time resolve
set numdgt=15
wrdata div_release.dat v(osc_p)-v(osc_n) v(fdiv) v(div_rst)
.endc
.end
