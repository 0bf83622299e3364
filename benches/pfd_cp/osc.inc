vvddh vddh 0 {vddh}
vvdd vdd 0 {vdd}

* bias, the other outputs return to ground
ven en 0 {vdd}
xbias en ib_vco ib_div ib_buf ib_cp vdd 0 kasdeg_bias
vsink_div ib_div 0 0
vsink_buf ib_buf 0 0
vsink_cp ib_cp 0 0

vctl ctl_src 0 pwl(0 {vc} {tswitch} {vc} {tswitch + 100p} {vc2})
rctl ctl_src vctrl 1k
vb0 band0_src 0 {b0 * vdd}
rb0 band0_src band0 1k
vb1 band1_src 0 {b1 * vdd}
rb1 band1_src band1 1k
vb2 band2_src 0 {b2 * vdd}
rb2 band2_src band2 1k
vb3 band3_src 0 {b3 * vdd}
rb3 band3_src band3 1k

xvco vctrl band0 band1 band2 band3 ib_vco out_p out_n vddh vdd 0 kasdeg_vco

* divider clock pair and output buffer input
cload_p out_p 0 30f
cload_n out_n 0 30f
ikick 0 xvco.tank_p pulse(0 1m 0.3n 20p 20p 100p 1)
