* negative-resistance cell, tank and cross-coupled reference by ac admittance
.include header.spice
.include core.spice
.include netlist/coil.sp

.param ix = 0.5m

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

* cross-coupled reference pair with the same followers; its tail is a bench source
vx_cm x_cm 0 1.7
vx_p x_p x_cm dc 0 ac 0.5
vx_n x_n x_cm dc 0 ac -0.5
xqx_p x_n x_p x_tail 0 npn13G2 Nx=2
xqx_n x_p x_n x_tail 0 npn13G2 Nx=2
ix x_tail 0 {ix}
xqf_p vddh x_p xf_p 0 npn13G2 Nx=2
xqf_n vddh x_n xf_n 0 npn13G2 Nx=2
if_p xf_p 0 1.5m
if_n xf_n 0 1.5m
cxload_p xf_p 0 30f
cxload_n xf_n 0 30f

* the hot slow corner diverges to nan from the diode's node without a guess there
.nodeset v(ibias) = 0.45 v(ct) = 2.0 v(cell_p) = 2.0 v(cell_n) = 2.0 v(x_tail) = 0.95 v(xf_p) = 0.95 v(xf_n) = 0.95
.nodeset v(xcell.drain_p) = 1.0 v(xcell.drain_n) = 1.0 v(tail) = 0.45

* operating point of the nominal cell, written by the script, so that the sweep starts beside its answer
.include nodeset.spice

.control
op
print all > operating_point.txt
let gm_hbt = @q.xcell.xq1a.qnpn13g2[gm] + @q.xcell.xq1b.qnpn13g2[gm]
let gm_nmos = @n.xcell.xm1.nsg13_lv_nmos[gm]
let gm_ratio = gm_hbt / gm_nmos
print gm_hbt gm_nmos gm_ratio
ac lin 161 2.9e9 3.7e9
let ycell = -i(vcell_p)
let ytank = -i(vtank_p)
let yx = -i(vx_p)
let yalone = -i(valone_p)
wrdata admittance.txt real(ycell) imag(ycell) real(ytank) imag(ytank) real(yx) imag(yx) real(yalone) imag(yalone)
.endc
.end
