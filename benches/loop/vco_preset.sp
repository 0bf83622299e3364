kasdeg loop presets: free-running oscillator at one band and control voltage
.include header.spice
.include cells.spice
.include netlist/vco.sp
.param vc=0.6 b0=0 b1=0 b2=0 b3=1 tstep=5.6p tstop=70n

vvddh vddh 0 {vddh}
vvdd vdd 0 {vdd}
ven en 0 {vdd}
xbias en ib_vco ib_div ib_buf ib_cp vdd 0 kasdeg_bias
vsink_div ib_div 0 0
vsink_buf ib_buf 0 0
vsink_cp ib_cp 0 0

vctl ctl_src 0 dc {vc} ac 1
rctl ctl_src vctrl 1k
vb0 band0_src 0 {b0*vdd}
rb0 band0_src band0 1k
vb1 band1_src 0 {b1*vdd}
rb1 band1_src band1 1k
vb2 band2_src 0 {b2*vdd}
rb2 band2_src band2 1k
vb3 band3_src 0 {b3*vdd}
rb3 band3_src band3 1k

xvco vctrl band0 band1 band2 band3 ib_vco out_p out_n vddh vdd 0 kasdeg_vco
* divider clock pair and output buffer input
cload_p out_p 0 30f
cload_n out_n 0 30f
ikick 0 xvco.tank_p pulse(0 1m 0.3n 20p 20p 100p 1)

* level loop started from full pull, its reference 0.3 to 0.5 V below the settled value; no device
* sets this state yet (the whole deck's tail comes up with the bias instead)
.ic v(xvco.xlevel.ref) = 0.9

* the bias levels as a starting guess
.nodeset v(xvco.ct) = 2.05 v(xvco.tank_p) = 2.05 v(xvco.tank_n) = 2.05 v(xvco.xcell.bias) = 2.08
.nodeset v(xbias.va) = 0.74 v(xbias.vb) = 0.76 v(xbias.vx) = 0.66 v(xbias.pg) = 0.55 v(xbias.nbias) = 0.42 v(xbias.pbias) = 0.58

* reference hold's latch guessed released, as every start finds it
.nodeset v(xvco.xlevel.held) = 0 v(xvco.xlevel.delay) = {vddh} v(xvco.xlevel.hold) = 0

.csparam tstep={tstep}
.csparam tstop={tstop}
.control
ac lin 1 1meg 1meg
let vctrl_load_ff = imag(-i(vctl)) / (2 * pi * 1e6) * 1e15
print vctrl_load_ff
wrnodev op_nodes.ic
tran $&tstep $&tstop 0 $&tstep
wrdata vco_preset.txt v(out_p)-v(out_n)
.endc
.end
