kasdeg noise, settled oscillator with a current into the tail's gate
.include header.spice
.include cells.spice
.include netlist/vco.sp
.include benches/noise/vco.inc

.param vc = 0.6
.param b0 = 0
.param b1 = 0
.param b2 = 0
.param b3 = 0
.param itrim = 0
.param tstep = 5.6p
.param tstop = 100n
.param tstart = 75n
.param tfine = 0
.csparam tstep = {tstep}
.csparam tstop = {tstop}
.csparam tstart = {tstart}
.csparam tfine = {tfine}

* current into the tail's gate, whichever cell drives it; it steps in after the operating point, so
* that every run starts from the same one
itrim 0 xvco.trim pwl(0 0 1n {itrim})

* a 0.1 pC kick into one side of the tank starts it without disturbing the varactor bias
ikick_start 0 xvco.tank_p pulse(0 1m 0.3n 20p 20p 100p 1)
* level loop started from full pull, its reference 0.3 to 0.5 V below the settled value; no device
* sets this state yet (the whole deck's tail comes up with the bias instead)
.ic v(xvco.xlevel.ref) = 0.9

.nodeset v(xvco.ct) = 2.05 v(xvco.tank_p) = 2.05 v(xvco.tank_n) = 2.05 v(xvco.xcell.bias) = 2.08
.nodeset v(xbias.va) = 0.74 v(xbias.vb) = 0.76 v(xbias.vx) = 0.66 v(xbias.pg) = 0.55 v(xbias.nbias) = 0.42 v(xbias.pbias) = 0.58

* reference hold's latch guessed released, as every start finds it
.nodeset v(xvco.xlevel.held) = 0 v(xvco.xlevel.delay) = {vddh} v(xvco.xlevel.hold) = 0

.control
option noinit
op
wrnodev op_nodes.ic

* start-up at the truncation error's steps up to tfine, when set, as in the kick deck
* The stop is the first debug entry and comes after the operating point, which has no time. Only
* the stop is deleted, because deleting a save during the run garbles the saved vectors' names.
if tfine > 0
  set nostepsizelimit
  stop when time > $&tfine
end
save all @n.xvco.xcell.xm4.nsg13_lv_nmos[ids]
tran $&tstep $&tstop $&tstart
if tfine > 0
  unset nostepsizelimit
  delete 1
  resume
end
set filetype = ascii
write settled.raw
.endc
.end
