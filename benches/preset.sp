kasdeg preset, the pump holding vctrl at the search point through the filter
.include header.spice
.include cells.spice
.include stdcells.spice

vsupply vdd 0 {vdd}
.csparam supply_low = {0.95 * vdd}
.csparam supply_high = {1.05 * vdd}
venable bias_en_src 0 {vdd}
rbias_en bias_en_src bias_en 1k
xbias bias_en ib_vco ib_div ib_buf iref vdd 0 kasdeg_bias
xload_vco ib_vco ib_vco 0 0 sg13_lv_nmos w=6u l=1u ng=1 m=1
xload_div ib_div ib_div 0 0 sg13_lv_nmos w=6u l=1u ng=1 m=1
xload_buf ib_buf ib_buf 0 0 sg13_lv_nmos w=6u l=1u ng=1 m=1

* preset asserted and the detector idle, as during band search
rpreset preset_src preset 1k
vpreset preset_src 0 {vdd}
rup up 0 1k
rdn dn 0 1k
rup_b up_b vdd 1k
rdn_b dn_b vdd 1k
ricp0 icp0 0 1k
ricp1 icp1 vdd 1k
ricp2 icp2 0 1k
ricp3 icp3 0 1k
xcp up up_b dn dn_b icp0 icp1 icp2 icp3 preset iref cp_out vdd 0 kasdeg_cp
xlpf cp_out vctrl 0 kasdeg_lpf
cvaractor vctrl 0 0.5p

.control
op
let search_point_v = v(vctrl)
print search_point_v
alter vsupply = $&supply_low
alter venable = $&supply_low
alter vpreset = $&supply_low
op
let search_low_supply_v = v(vctrl)
print search_low_supply_v
alter vsupply = $&supply_high
alter venable = $&supply_high
alter vpreset = $&supply_high
op
let search_high_supply_v = v(vctrl)
print search_high_supply_v
quit
.endc
.end
