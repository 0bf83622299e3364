kasdeg model fit, pump currents against output voltage and the preset's output
.include header.spice
.include cells.spice
.include stdcells.spice

vsupply vdd 0 {vdd}

* bias, receiving diodes on the outputs this bench does not use
venable bias_en_src 0 {vdd}
rbias_en bias_en_src bias_en 1k
xbias bias_en ib_vco ib_div ib_buf iref vdd 0 kasdeg_bias
xload_vco ib_vco ib_vco 0 0 sg13_lv_nmos w=6u l=1u ng=1 m=1
xload_div ib_div ib_div 0 0 sg13_lv_nmos w=6u l=1u ng=1 m=1
xload_buf ib_buf ib_buf 0 0 sg13_lv_nmos w=6u l=1u ng=1 m=1

* pump code 2
ricp0 icp0 0 1k
ricp1 icp1 vdd 1k
ricp2 icp2 0 1k
ricp3 icp3 0 1k

* steering from two sources through kit inverters, preset from a third
vselect select 0 0
vpreset preset_src 0 0
bup up_drive 0 v = {vdd} * v(select)
bdown dn_drive 0 v = {vdd} * (1 - v(select))
rup up_drive up 1k
rup_b up_drive up_b_in 1k
xup_b up_b up_b_in vdd 0 sg13g2_inv_1
rdown dn_drive dn 1k
rdown_b dn_drive dn_b_in 1k
xdn_b dn_b dn_b_in vdd 0 sg13g2_inv_1
rpreset preset_src preset 1k
xcp up up_b dn dn_b icp0 icp1 icp2 icp3 preset iref out_sense vdd 0 kasdeg_cp

* output held by a source, which also reads the preset's voltage and resistance with the legs off
vout out 0 0.6
vsense out out_sense 0

.csparam vdd_value = {vdd}
.control
alter vselect = 1
dc vout 0 1.2 0.025
let iup = -i(vsense)
alter vselect = 0
dc vout 0 1.2 0.025
let idown = i(vsense)
let iup = dc1.iup
wrdata pump_currents.dat iup idown

alter vpreset = $&vdd_value
dc vout 0.2 1.0 0.01
let ipreset = -i(vsense)
wrdata pump_preset.dat ipreset
.endc
.end
