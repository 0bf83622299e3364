kasdeg pfd_cp oscillator operating point at the corner with nominal devices
.include nominal.spice
.include cells.spice
.include netlist/vco.sp

.param vc = 0.45
.param vc2 = 0.45
.param tswitch = 1
.param b0 = 0
.param b1 = 0
.param b2 = 0
.param b3 = 1

.include benches/pfd_cp/osc.inc

* level loop started from full pull, its reference 0.3 to 0.5 V below the settled value; no device
* sets this state yet
.ic v(xvco.xlevel.ref) = 0.9

* the bias levels as a starting guess, which the cold fast corner needs
.nodeset v(xvco.ct) = 2.05 v(xvco.tank_p) = 2.05 v(xvco.tank_n) = 2.05 v(xvco.xcell.bias) = 2.08
.nodeset v(xbias.va) = 0.74 v(xbias.vb) = 0.76 v(xbias.vx) = 0.66 v(xbias.pg) = 0.55 v(xbias.nbias) = 0.42 v(xbias.pbias) = 0.58

* reference hold's latch guessed released, as every start finds it
.nodeset v(xvco.xlevel.held) = 0 v(xvco.xlevel.delay) = {vddh} v(xvco.xlevel.hold) = 0

.control
op
wrnodev start.ic
.endc
.end
