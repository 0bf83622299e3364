kasdeg noise, tail gate noise at the settled oscillator's mean operating point
.include header.spice
.include cells.spice
.include netlist/vco.sp
.include benches/noise/vco.inc

.param vc = 0.6
.param b0 = 0
.param b1 = 0
.param b2 = 0
.param b3 = 0

* noise input, a current into the tail's gate
iin 0 xvco.trim dc 0 ac 1

* every cell node held at its mean over whole settled cycles, through 1 MH so that the hold is open
* from 10 kHz up
.include held.inc

.control
noise v(xvco.tail) iin dec 10 10k 100meg 1
setplot noise1
set filetype = ascii
write trim_noise.raw
.endc
.end
