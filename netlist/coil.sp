* centre-tapped coil, pi model
* The kit has no inductor model, so ideal L, R and C stand in. Two coupled halves
* give 2.5 nH differential (0.833 nH each, k = 0.5, so 0.208 nH to the centre tap in
* common mode). The series resistance is set for Q = 11 at 3.525 GHz with the shunt
* parasitics in place (Rp about 630 ohm). The shunt parasitics are those of the 2 nH
* coil scaled by its area, 1.25 times. The oxide capacitance and substrate loss
* return to the global ground because the coil has no substrate pin.

.subckt kasdeg_coil tank_p tank_n ct

* windings
lhalf_p tank_p wind_p 0.833n
rhalf_p wind_p ct 2.39
rhalf_n ct wind_n 2.39
lhalf_n wind_n tank_n 0.833n
kwinding lhalf_p lhalf_n 0.5

* turn to turn
cturn tank_p tank_n 10f

* oxide and substrate
cox_p tank_p sub_p 22.5f
rsub_p sub_p 0 320
cox_n tank_n sub_n 22.5f
rsub_n sub_n 0 320
cox_ct ct sub_ct 12.5f
rsub_ct sub_ct 0 320

.ends kasdeg_coil
