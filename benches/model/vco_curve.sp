kasdeg model fit, oscillator frequency of one band at eight control voltages in one transient
.include header.spice
.include cells.spice
.include netlist/vco.sp

.param v1 = 0.1
.param v2 = 0.25
.param v3 = 0.4
.param v4 = 0.52
.param v5 = 0.65
.param v6 = 0.8
.param v7 = 0.95
.param v8 = 1.1
.param first = 60n
.param hold = 15n
.param hold2 = {hold}
.param hold3 = {hold}
.param hold4 = {hold}
.param hold5 = {hold}
.param hold6 = {hold}
.param hold7 = {hold}
.param hold8 = {hold}
.param end2 = {first + hold2}
.param end3 = {end2 + hold3}
.param end4 = {end3 + hold4}
.param end5 = {end4 + hold5}
.param end6 = {end5 + hold6}
.param end7 = {end6 + hold7}
.param end8 = {end7 + hold8}
.param edge = 1n
.param b0 = 0
.param b1 = 0
.param b2 = 0
.param b3 = 0
.param tstop = {end8}
.param tstep = 5.6p
.tran {tstep} {tstop} 0 {tstep}

.csparam load_v1 = {v1}
.csparam load_v2 = {v2}
.csparam load_v3 = {v3}
.csparam load_v4 = {v4}
.csparam load_v5 = {v5}
.csparam load_v6 = {v6}
.csparam load_v7 = {v7}
.csparam load_v8 = {v8}

* supplies
vddh vddh 0 {vddh}
vdd vdd 0 {vdd}

* bias, the other outputs return to ground
ven en 0 {vdd}
xbias en ibias ib_div ib_buf ib_cp vdd 0 kasdeg_bias
vsink_div ib_div 0 0
vsink_buf ib_buf 0 0
vsink_cp ib_cp 0 0

* control voltage stepped through the filter's impedance level. The first hold also covers the
* start-up, and the dc value biases the load measurement.
vctl ctl_source 0 dc {v1} ac 1 pwl(0 {v1} {first} {v1}
+ {first + edge} {v2} {end2} {v2} {end2 + edge} {v3}
+ {end3} {v3} {end3 + edge} {v4}
+ {end4} {v4} {end4 + edge} {v5}
+ {end5} {v5} {end5 + edge} {v6}
+ {end6} {v6} {end6 + edge} {v7}
+ {end7} {v7} {end7 + edge} {v8})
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

* a 0.1 pC kick into one side of the tank starts it without disturbing the varactor bias
ikick 0 xvco.tank_p pulse(0 1m 0.3n 20p 20p 100p 1)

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

* varactor load at every level
ac lin 1 1meg 1meg
let vctrl_load_ff_1 = imag(-i(vctl)) / (2 * pi * 1e6) * 1e15
print vctrl_load_ff_1
wrnodev op_nodes.ic
foreach k 2 3 4 5 6 7 8
  let level = load_v$k
  alter vctl dc = $&level
  ac lin 1 1meg 1meg
  let vctrl_load_ff_$k = imag(-i(vctl)) / (2 * pi * 1e6) * 1e15
  print vctrl_load_ff_$k
end

run
* the steps just after a breakpoint can be shorter than ten digits of time resolve
set numdgt=15
wrdata waves.txt v(out_p)-v(out_n)
.endc
.end
