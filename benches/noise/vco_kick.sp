kasdeg noise, charge kicks across the oscillator tank
.include header.spice
.include cells.spice
.include netlist/vco.sp
.include benches/noise/vco.inc

.param vc = 0.6
.param b0 = 0
.param b1 = 0
.param b2 = 0
.param b3 = 0
.param tstep = 1.4p
.param tstop = 100n
.param tstart = 0
.param tfine = 0
.param tcycle = 0
.csparam tstop = {tstop}
.csparam tstep = {tstep}
.csparam tstart = {tstart}
.csparam tfine = {tfine}
.csparam tcycle = {tcycle}

* kicks into tank_p out of tank_n
* The node names reach inside the oscillator so that vco.sp stays as the loop uses it.
.include kicks.inc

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
ac lin 1 1meg 1meg
let vctrl_load_ff = imag(-i(vctl)) / (2 * pi * 1e6) * 1e15
print vctrl_load_ff
wrnodev op_nodes.ic

* With tfine set, the start-up runs at the steps that the truncation error allows and the fixed step
* takes over at tfine. Resuming re-reads the step limit, and the tank carries its state across. With
* tcycle set, every node from tstart to tcycle goes to cycle.raw at a second pause. Deleting all
* debug entries is safe only because this deck has no save command (see vco_trim.sp).
if tfine > 0
  set nostepsizelimit
  stop when time > $&tfine
end
tran $&tstep $&tstop $&tstart
if tfine > 0
  unset nostepsizelimit
  delete all
  if tcycle > 0
    stop when time > $&tcycle
    resume
    set filetype = ascii
    write cycle.raw
    delete all
  end
  resume
end
wrdata kick.txt v(xvco.tank_p)-v(xvco.tank_n) i(vddh)
.endc
.end
