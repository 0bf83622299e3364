* oscillator band set, one band and control voltage a run
.include header.spice
.include cells.spice
.include netlist/vco.sp

.param vc = 0.6
.param b0 = 0
.param b1 = 0
.param b2 = 0
.param b3 = 0
.param b0_after = 0
.param tband = 1
.param tstop = 31n
.param tstep = 5.6p
.param dvdd = 0
.param dvddh = 0
.param wiring = 1
.tran {tstep} {tstop} 0 {tstep}

* supplies, each with an offset for pushing
vddh vddh 0 {vddh + dvddh}
vdd vdd 0 {vdd + dvdd}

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
vband0 b0_source 0 pwl(0 {b0 * vdd} {tband} {b0 * vdd} {tband + 56p} {b0_after * vdd})
vband1 b1_source 0 {b1 * vdd}
vband2 b2_source 0 {b2 * vdd}
vband3 b3_source 0 {b3 * vdd}
rband0 b0_source band0 1k
rband1 b1_source band1 1k
rband2 b2_source band2 1k
rband3 b3_source band3 1k

xvco vctrl band0 band1 band2 band3 ibias out_p out_n vddh vdd 0 kasdeg_vco wiring={wiring}

* estimated load of the divider's first cell and the output buffer
cload_p out_p 0 30f
cload_n out_n 0 30f

* kick the tank through one follower, so that the oscillation starts without waiting on noise
ikick out_p 0 pulse(0 1m 0.1n 20p 20p 200p)

* level loop started from full pull, its reference 0.3 to 0.5 V below the settled value, as the
* reference hold leaves it at power-up
.ic v(xvco.xlevel.ref) = 0.9

* cold fast corner needs the bias levels as a starting guess
.nodeset v(xvco.ct) = 2.05 v(xvco.tank_p) = 2.05 v(xvco.tank_n) = 2.05 v(xvco.xcell.bias) = 2.08
.nodeset v(xbias.va) = 0.74 v(xbias.vb) = 0.76 v(xbias.vx) = 0.66 v(xbias.pg) = 0.55 v(xbias.nbias) = 0.42 v(xbias.pbias) = 0.58

* The reference hold's latch is guessed released, as every start finds it, because Newton's path
* through its high-impedance nodes fails on the pushing decks at fast.
.nodeset v(xvco.xlevel.held) = 0 v(xvco.xlevel.delay) = {vddh} v(xvco.xlevel.hold) = 0

* only what the bench reads, which cuts ngspice's memory from about 90 to 30 MB and its CPU by about 5%
.save v(out_p) v(out_n) v(vddh) v(xvco.tank_p) v(xvco.tank_n) v(xvco.xcell.emit_p) v(xvco.xcell.emit_n)
+ v(xvco.xcell.drain_p) v(xvco.xcell.drain_n) v(xvco.tail) v(ibias) v(xvco.xcell.sink_p) v(xvco.xcell.sink_n) v(vctrl)
+ v(xvco.xvaractor.gate_p0) v(xvco.xvaractor.gate_n0) v(xvco.xvaractor.gate_p1) v(xvco.xvaractor.gate_n1)
+ v(xvco.xvaractor.gate_p2) v(xvco.xvaractor.gate_n2) v(xvco.xvaractor.gate_p3) v(xvco.xvaractor.gate_n3) i(vctl)

.control
option noinit
ac lin 1 1meg 1meg
let vctrl_load_ff = imag(-i(vctl)) / (2 * pi * 1e6) * 1e15
print vctrl_load_ff
op
wrnodev op_nodes.ic
let dc_vddh = v(vddh)
let dc_base_p = v(xvco.tank_p)
let dc_base_n = v(xvco.tank_n)
let dc_emit_p = v(xvco.xcell.emit_p)
let dc_emit_n = v(xvco.xcell.emit_n)
let dc_out_p = v(out_p)
let dc_out_n = v(out_n)
let dc_tail = v(xvco.tail)
run
wrdata waves.txt v(out_p) v(out_n)
wrdata limits.txt v(vddh) v(xvco.tank_p) v(xvco.tank_n) v(xvco.xcell.emit_p) v(xvco.xcell.emit_n) v(out_p) v(out_n) v(xvco.xcell.drain_p) v(xvco.xcell.drain_n) v(xvco.tail) v(ibias) v(xvco.xcell.sink_p) v(xvco.xcell.sink_n) v(vctrl) v(xvco.xvaractor.gate_p0) v(xvco.xvaractor.gate_n0) v(xvco.xvaractor.gate_p1) v(xvco.xvaractor.gate_n1) v(xvco.xvaractor.gate_p2) v(xvco.xvaractor.gate_n2) v(xvco.xvaractor.gate_p3) v(xvco.xvaractor.gate_n3)
* printed after the run, because the notes of the transient's own operating point (the .ic above)
* can land inside a line printed before it
setplot op1
print dc_vddh dc_base_p dc_base_n dc_emit_p dc_emit_n dc_out_p dc_out_n dc_tail
.endc
.end
