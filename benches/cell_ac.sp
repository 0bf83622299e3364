* negative-resistance cell, its core alone and the tank by ac admittance
.include header.spice
.include core.spice
.include core_alone.spice
.include netlist/coil.sp

.param vtrim = 0.4

vddh vddh 0 {vddh}
vdd vdd 0 {vdd}

* bias from the chip's own reference, the other outputs return to ground
ven en 0 {vdd}
xbias en ibias ib_div ib_buf ib_cp vdd 0 kasdeg_bias
vsink_div ib_div 0 0
vsink_buf ib_buf 0 0
vsink_cp ib_cp 0 0

* cell at its operating point and lowest band, bases driven about the centre tap
xcell cell_p cell_n ct ef_p ef_n ibias trim tail vdd vdd vdd vdd vddh vdd 0 kasdeg_vco_cell
vcell_p cell_p ct dc 0 ac 0.5
vcell_n cell_n ct dc 0 ac -0.5
xwell tail vddh 0 isolbox l=20u w=15u
xlevel cell_p cell_n ct trim vddh 0 kasdeg_level
cload_p ef_p 0 30f
cload_n ef_n 0 30f

* tank at the lowest band, lowest control voltage; the drawn cell's bank comes with a second copy
* of the cell whose core has no bias, so its unbiased core counts as tank loss, and the cell's own
* admittance is the first copy's less this one's
xcoil tank_p tank_n tank_ct kasdeg_coil
xpassive tank_p tank_n passive_ct passive_p passive_n 0 0 passive_tail vdd vdd vdd vdd vddh vdd 0 kasdeg_vco_cell
xvaractor tank_p tank_n low_ctrl vdd 0 kasdeg_varactor
vlow low_ctrl 0 0.25
xwell_passive passive_tail vddh 0 isolbox l=20u w=15u
cwire_p tank_p 0 40f
cwire_n tank_n 0 40f
cwire_pn tank_p tank_n 2f
vtank_ct tank_ct 0 2.0
vtank_p tank_p tank_ref dc 0 ac 0.5
vtank_n tank_n tank_ref dc 0 ac -0.5
vtank_ref tank_ref 0 2.0
rtank_ref tank_ct tank_ref 1g

* a third copy alone, unbiased like the one in the tank, for the admittance to take off the cell's
xalone alone_p alone_n alone_ct alone_ef_p alone_ef_n 0 0 alone_tail vdd vdd vdd vdd vddh vdd 0 kasdeg_vco_cell
xwell_alone alone_tail vddh 0 isolbox l=20u w=15u
valone_p alone_p tank_ref dc 0 ac 0.5
valone_n alone_n tank_ref dc 0 ac -0.5

* the core alone, without bank, fixed MIM or the bank's divider, on its own bias cell; the tail's gate
* is forced to its mean in the settled lowest band, where the amplitude hold has lowered the tail
xbias_core en core_ibias core_ib_div core_ib_buf core_ib_cp vdd 0 kasdeg_bias
vcore_sink_div core_ib_div 0 0
vcore_sink_buf core_ib_buf 0 0
vcore_sink_cp core_ib_cp 0 0
xcore core_p core_n core_ct core_ef_p core_ef_n core_ibias core_trim core_tail vdd vdd vdd vdd vddh vdd 0 kasdeg_vco_core
vcore_trim core_trim 0 {vtrim}
vcore_p core_p core_ct dc 0 ac 0.5
vcore_n core_n core_ct dc 0 ac -0.5
xwell_core core_tail vddh 0 isolbox l=20u w=15u
ccore_load_p core_ef_p 0 30f
ccore_load_n core_ef_n 0 30f

* the same core at the tail it starts with, its gate following the cell's above
xstart start_p start_n start_ct start_ef_p start_ef_n start_ibias start_trim start_tail vdd vdd vdd vdd vddh vdd 0 kasdeg_vco_core
estart_trim start_trim 0 trim 0 1
xbias_start en start_ibias start_ib_div start_ib_buf start_ib_cp vdd 0 kasdeg_bias
vstart_sink_div start_ib_div 0 0
vstart_sink_buf start_ib_buf 0 0
vstart_sink_cp start_ib_cp 0 0
vstart_p start_p start_ct dc 0 ac 0.5
vstart_n start_n start_ct dc 0 ac -0.5
xwell_start start_tail vddh 0 isolbox l=20u w=15u
cstart_load_p start_ef_p 0 30f
cstart_load_n start_ef_n 0 30f

* the same core unbiased, for the bias-dependent part
xoff off_p off_n off_ct off_ef_p off_ef_n 0 0 off_tail vdd vdd vdd vdd vddh vdd 0 kasdeg_vco_core
voff_p off_p off_ct dc 0 ac 0.5
voff_n off_n off_ct dc 0 ac -0.5
xwell_off off_tail vddh 0 isolbox l=20u w=15u
coff_load_p off_ef_p 0 30f
coff_load_n off_ef_n 0 30f

* the hot slow corner diverges to nan from the diode's node without a guess there
.nodeset v(ibias) = 0.45 v(ct) = 2.0 v(cell_p) = 2.0 v(cell_n) = 2.0
.nodeset v(xcell.drain_p) = 1.0 v(xcell.drain_n) = 1.0 v(tail) = 0.45
.nodeset v(core_ibias) = 0.45 v(core_ct) = 2.0 v(core_p) = 2.0 v(core_n) = 2.0
.nodeset v(xcore.drain_p) = 1.0 v(xcore.drain_n) = 1.0 v(core_tail) = 0.45
.nodeset v(start_ibias) = 0.45 v(start_ct) = 2.0 v(start_p) = 2.0 v(start_n) = 2.0
.nodeset v(xstart.drain_p) = 1.0 v(xstart.drain_n) = 1.0 v(start_tail) = 0.45

* reference hold's latch guessed released, as every start finds it
.nodeset v(xlevel.held) = 0 v(xlevel.delay) = {vddh} v(xlevel.hold) = 0

* operating point of the nominal cell, written by the script, so that the sweep starts beside its answer
.include nodeset.spice

.control
op
print all > operating_point.txt
let gm_hbt = @q.xcell.xq1a.qnpn13g2[gm] + @q.xcell.xq1b.qnpn13g2[gm]
let gm_nmos = @n.xcell.xm1.nsg13_lv_nmos[gm]
let gm_ratio = gm_hbt / gm_nmos
print gm_hbt gm_nmos gm_ratio
let core_base_v = v(core_ct)
let start_tail_ma = @n.xcell.xm4.nsg13_lv_nmos[ids] * 1e3
print core_base_v start_tail_ma
ac lin 161 2.9e9 3.7e9
let ycell = -i(vcell_p)
let ytank = -i(vtank_p)
let yalone = -i(valone_p)
let ycore = -i(vcore_p)
let yoff = -i(voff_p)
let ystart = -i(vstart_p)
wrdata admittance.txt real(ycell) imag(ycell) real(ytank) imag(ytank) real(yalone) imag(yalone) real(ycore) imag(ycore) real(yoff) imag(yoff) real(ystart) imag(ystart)
.endc
.end
