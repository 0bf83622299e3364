* level loop, small-signal path from the detector to the tail gate at its held point
.include header.spice
.include cells.spice
.include netlist/coil.sp

.param vc = 0.6

vddh vddh 0 {vddh}
vdd vdd 0 {vdd}

* bias, the other outputs return to ground
ven en 0 {vdd}
xbias en ibias ib_div ib_buf ib_cp vdd 0 kasdeg_bias
vsink_div ib_div 0 0
vsink_buf ib_buf 0 0
vsink_cp ib_cp 0 0

* oscillator at the middle band, for the tail gate's load and the centre tap's bias
xcell tank_p tank_n ct out_p out_n ibias trim tail 0 0 0 vdd vddh vdd 0 kasdeg_vco_cell
xwell tail vddh 0 isolbox l=20u w=15u
xvaractor tank_p tank_n vctrl vdd 0 kasdeg_varactor
xcoil tank_p tank_n ct kasdeg_coil
vctl vctrl 0 {vc}
cload_p out_p 0 30f
cload_n out_n 0 30f

* The detector's bases leave the tank and follow ct with a DC offset, which stands for the held
* swing's peak. The offset is swept to the held point (steepest pull) before the AC run.
xlevel det det ct trim vddh 0 kasdeg_level
edet det_cm 0 ct 0 1
vdet det det_cm dc 0 ac 1

.nodeset v(ct) = 2.05 v(tank_p) = 2.05 v(tank_n) = 2.05 v(xcell.bias) = 2.08
.nodeset v(xbias.va) = 0.74 v(xbias.vb) = 0.76 v(xbias.vx) = 0.66 v(xbias.pg) = 0.55 v(xbias.nbias) = 0.42 v(xbias.pbias) = 0.58

* reference hold's latch guessed released, as every start finds it
.nodeset v(xlevel.held) = 0 v(xlevel.delay) = {vddh} v(xlevel.hold) = 0

.control
option noinit
let first = 0
let step = 0.002
dc vdet 0 0.6 0.002
let drop = v(ibias) - v(trim)
let slope = deriv(drop)
let count = length(slope)
let k = 0
let best = 0
while k < count
  if slope[k] > slope[best]
    let best = k
  end
  let k = k + 1
end
let level_held_offset_v = first + best * step
let level_held_pull_ua = drop[best] / 10k * 1e6
print level_held_offset_v level_held_pull_ua

alter vdet dc = $&level_held_offset_v
ac dec 50 10k 10g
let response = v(trim) / (v(det) - v(det_cm))
let magnitude = abs(response)
let phase = 180 / pi * cph(response)
let lag = phase[0] - phase
let level_gain_db = db(magnitude[0])
let corner_level = magnitude[0] / sqrt(2)
meas ac pole_hz when magnitude = $&corner_level fall = 1
meas ac lag_90_hz when lag = 90 rise = 1
meas ac lag_135_hz when lag = 135 rise = 1
let level_pole_mhz = pole_hz / 1e6
let level_lag_90_mhz = lag_90_hz / 1e6
let level_lag_135_mhz = lag_135_hz / 1e6
print level_gain_db level_pole_mhz level_lag_90_mhz level_lag_135_mhz
.endc
.end
