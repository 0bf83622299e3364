* centre-tapped coil, pi model
* The kit has no inductor model, so ideal L, R and C stand in. Two coupled halves
* give 2.0 nH differential (0.667 nH each, k = 0.5, so 0.167 nH to the centre tap in
* common mode). The series resistance is set for Q = 11 at 3.525 GHz with the shunt
* parasitics in place (Rp about 480 ohm). The oxide capacitance and substrate loss
* return to the global ground because the coil has no substrate pin.

.subckt kasdeg_coil tank_p tank_n ct

* windings
lhalf_p tank_p wind_p 0.667n
rhalf_p wind_p ct 1.95
rhalf_n ct wind_n 1.95
lhalf_n wind_n tank_n 0.667n
kwinding lhalf_p lhalf_n 0.5

* turn to turn
cturn tank_p tank_n 8f

* oxide and substrate
cox_p tank_p sub_p 18f
rsub_p sub_p 0 400
cox_n tank_n sub_n 18f
rsub_n sub_n 0 400
cox_ct ct sub_ct 10f
rsub_ct sub_ct 0 400

.ends kasdeg_coil
