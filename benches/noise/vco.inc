* oscillator at one band and control voltage, as in the band-set testbench

* supplies
vddh vddh 0 {vddh}
vdd vdd 0 {vdd}

* bias, the other outputs return to ground
ven en 0 {vdd}
xbias en ibias ib_div ib_buf ib_cp vdd 0 kasdeg_bias
vsink_div ib_div 0 0
vsink_buf ib_buf 0 0
vsink_cp ib_cp 0 0

* control voltage from the filter's impedance level
vctl ctl_source 0 dc {vc} ac 1
rctl ctl_source vctrl 1k

* band bits through inverter-like source impedance
vband0 b0_source 0 {b0 * vdd}
vband1 b1_source 0 {b1 * vdd}
vband2 b2_source 0 {b2 * vdd}
vband3 b3_source 0 {b3 * vdd}
rband0 b0_source band0 1k
rband1 b1_source band1 1k
rband2 b2_source band2 1k
rband3 b3_source band3 1k

xvco vctrl band0 band1 band2 band3 ibias out_p out_n vddh vdd 0 kasdeg_vco

* estimated load of the divider's first cell and the output buffer
cload_p out_p 0 30f
cload_n out_n 0 30f
