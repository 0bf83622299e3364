kasdeg model fit, the filter's resistors and capacitors at the corner, one device a probe
.include header.spice
.include filter_devices.spice

vr1 r1_a 0 dc 0.1
vr3 r3_a 0 dc 0.1
vc1 c1_a 0 dc 0 ac 1
vc2 c2_a 0 dc 0 ac 1
vc3 c3_a 0 dc 0 ac 1

.control
op
let r1_ohm = 0.1 / abs(i(vr1))
let r3_ohm = 0.1 / abs(i(vr3))
print r1_ohm r3_ohm
ac lin 1 1meg 1meg
let c1_ff = abs(imag(i(vc1))) / (2 * pi * 1e6) * 1e15
let c2_ff = abs(imag(i(vc2))) / (2 * pi * 1e6) * 1e15
let c3_ff = abs(imag(i(vc3))) / (2 * pi * 1e6) * 1e15
print c1_ff c2_ff c3_ff
.endc
.end
