kasdeg noise, oscillator device noise with the node voltages of one instant held
.include header.spice
.include cells.spice
.include netlist/vco.sp
.include benches/noise/vco.inc

.param vc = 0.6
.param b0 = 0
.param b1 = 0
.param b2 = 0
.param b3 = 0
.param fosc = 3.5e9
.csparam fosc = {fosc}

* noise input across the tank, the same port as the kicks
ikick xvco.tank_n xvco.tank_p dc 0 ac 1

* every cell node held at its value at this instant, through 1 H so that the hold is open at
* the oscillator frequency
.include held.inc

.control
noise v(xvco.tank_p, xvco.tank_n) ikick lin 1 $&fosc $&fosc 1
setplot noise1
set filetype = ascii
write held.raw
.endc
.end
