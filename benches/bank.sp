* bank switches held off while the oscillator runs
.include header.spice
.include cells.spice
.include netlist/vco.sp

.param vc = 0.6
.param b0 = 0
.param b1 = 0
.param b2 = 0
.param b3 = 0
.param tstop = 10n
.param tstep = 5.6p
.tran {tstep} {tstop} 0 {tstep}

* supplies
vddh vddh 0 {vddh}
vdd vdd 0 {vdd}

* bias, the other outputs return to ground
ven en 0 {vdd}
xbias en ibias ib_div ib_buf ib_cp vdd 0 kasdeg_bias
vsink_div ib_div 0 0
vsink_buf ib_buf 0 0
vsink_cp ib_cp 0 0

* control voltage from the filter's impedance level
vctl ctl_source 0 dc {vc} ac 1
rctl ctl_source vctrl 1k

* band bits through inverter-like source impedance
vband0 b0_source 0 {b0 * vdd}
vband1 b1_source 0 {b1 * vdd}
vband2 b2_source 0 {b2 * vdd}
vband3 b3_source 0 {b3 * vdd}
rband0 b0_source band0 1k
rband1 b1_source band1 1k
rband2 b2_source band2 1k
rband3 b3_source band3 1k

xvco vctrl band0 band1 band2 band3 ibias out_p out_n vddh vdd 0 kasdeg_vco

* estimated load of the divider's first cell and the output buffer
cload_p out_p 0 30f
cload_n out_n 0 30f

* kick one varactor gate so that the tank starts in a few cycles
.ic v(xvco.xvaractor.gate_p3) = 1.3

* level loop started from full pull, its reference 0.3 to 0.5 V below the settled value; no device
* sets this state yet (the whole deck's tail comes up with the bias instead)
.ic v(xvco.xlevel.ref) = 0.9

* cold fast corner needs the bias levels as a starting guess
.nodeset v(xvco.ct) = 2.05 v(xvco.tank_p) = 2.05 v(xvco.tank_n) = 2.05 v(xvco.xcell.bias) = 2.08
.nodeset v(xbias.va) = 0.74 v(xbias.vb) = 0.76 v(xbias.vx) = 0.66 v(xbias.pg) = 0.55 v(xbias.nbias) = 0.42 v(xbias.pbias) = 0.58

* reference hold's latch guessed released, as every start finds it
.nodeset v(xvco.xlevel.held) = 0 v(xvco.xlevel.delay) = {vddh} v(xvco.xlevel.hold) = 0

.control
option noinit
run
wrdata bank.txt v(band0) v(band1) v(band2) v(band3) v(xvco.xcell.bot_p0) v(xvco.xcell.bot_p1) v(xvco.xcell.bot_p2) v(xvco.xcell.bot_p3) v(xvco.xcell.bot_n0) v(xvco.xcell.bot_n1) v(xvco.xcell.bot_n2) v(xvco.xcell.bot_n3)
.endc
.end
