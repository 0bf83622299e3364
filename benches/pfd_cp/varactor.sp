kasdeg pfd_cp varactor load, the oscillator's varactors seen from vctrl at two control voltages
.include header.spice
.include cells.spice

.param vc1 = 0.45
.param vc2 = 0.75
.csparam vc2 = {vc2}

vdd vdd 0 {vdd}

* The tank is held at a fixed voltage. The varactors reach it only through MIM capacitors, and at
* 1 MHz its common mode sits about 4 kohm from ground against 160 kohm for 1 pF, so the load needs no
* oscillator operating point.
vtank tank 0 2.15
xvaractor tank tank vctrl vdd 0 kasdeg_varactor

vctl ctl_src 0 dc {vc1} ac 1
rctl ctl_src vctrl 1k
* without a guess Newton lands on a false solution with vctrl near -4.4 V and 4.8 mA in the well diode
.nodeset v(vctrl) = {vc1}

.control
op
let vctrl_low_v = v(vctrl)
print vctrl_low_v
ac lin 1 1meg 1meg
let load_low_ff = imag(-i(vctl)) / (2 * pi * 1e6) * 1e15
print load_low_ff
alter vctl dc = $&vc2
op
let vctrl_high_v = v(vctrl)
print vctrl_high_v
ac lin 1 1meg 1meg
let load_high_ff = imag(-i(vctl)) / (2 * pi * 1e6) * 1e15
print load_high_ff
.endc
.end
