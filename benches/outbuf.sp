kasdeg output buffer, swing into its load at 3.6 GHz
.include header.spice
.include cells.spice

.param freq = 3.6g
.param amplitude = 0.3
.param common = 1.2
.param rsource = 50
.param cload = 150f

vsupply vdd 0 {vdd}
vsupply_h vddh 0 {vddh}

* bias generator with its other outputs on their receiving diodes
xbias vdd ib_vco ib_div ib_buf ib_cp vdd 0 kasdeg_bias
xload_vco ib_vco ib_vco 0 0 sg13_lv_nmos w=6u l=1u ng=1 m=1
xload_div ib_div ib_div 0 0 sg13_lv_nmos w=6u l=1u ng=1 m=1
xload_cp ib_cp ib_cp 0 0 sg13_lv_nmos w=6u l=1u ng=1 m=1

* oscillator emitter followers, modelled as sines behind their output resistance
vdrive_p drive_p 0 sin({common} {amplitude} {freq} 0 0 0)
vdrive_n drive_n 0 sin({common} {amplitude} {freq} 0 0 180)
rsource_p drive_p in_p {rsource}
rsource_n drive_n in_n {rsource}

xbuf in_p in_n ib_buf out_p out_n vddh 0 kasdeg_outbuf

* next stage, 150 fF a side
cload_p out_p 0 {cload}
cload_n out_n 0 {cload}

.meas tran vce_dc find par('v(out_p) - v(xbuf.tail)') at=0
.meas tran vce_top_dc find par('v(vddh) - v(xbuf.top)') at=0
.meas tran vds_tail_dc find v(xbuf.tail) at=0
.meas tran vgs_bias_dc find v(ib_buf) at=0
.meas tran vtop_dc find v(xbuf.top) at=0

.control
tran 1p 2.5n
let vdiff = v(out_p) - v(out_n)
let vce_out_n = v(out_n) - v(xbuf.tail)
let vbc_in_p = v(in_p) - v(out_n)
let isupply_h = i(vsupply_h)
meas tran out_max max vdiff from=1.4n to=2.5n
meas tran out_min min vdiff from=1.4n to=2.5n
meas tran ivddh_a avg isupply_h from=1.4n to=2.5n
meas tran vce_peak max vce_out_n from=1.4n to=2.5n
meas tran vbc_peak max vbc_in_p from=1.4n to=2.5n
print out_max out_min ivddh_a vce_peak vbc_peak
quit
.endc
.end
