kasdeg cpdac, cancellation charge against the DAC word with the pump at its default code
.include header.spice
.include cells.spice
.include stdcells.spice

.param vout = 0.6
.param tstop = 1.4u
.csparam tstop = {tstop}

vsupply vdd 0 {vdd}

* bias, receiving diodes on the outputs this bench does not use
venable bias_en_src 0 {vdd}
rbias_en bias_en_src bias_en 1k
xbias bias_en ib_vco ib_div ib_buf iref vdd 0 kasdeg_bias
xload_vco ib_vco ib_vco 0 0 sg13_lv_nmos w=6u l=1u ng=1 m=1
xload_div ib_div ib_div 0 0 sg13_lv_nmos w=6u l=1u ng=1 m=1
xload_buf ib_buf ib_buf 0 0 sg13_lv_nmos w=6u l=1u ng=1 m=1

* pump current code 2, the default
ricp0 icp0 0 1k
ricp1 icp1 vdd 1k
ricp2 icp2 0 1k
ricp3 icp3 0 1k

* the pump steers up from 100 to 200 ns and down from 200 to 300 ns, so its own current is read
vup up_src 0 pwl(0 0 100n 0 100.1n {vdd} 200n {vdd} 200.1n 0)
vdn dn_src 0 pwl(0 0 200n 0 200.1n {vdd} 300n {vdd} 300.1n 0)
xup_b up_b up_src vdd 0 sg13g2_inv_1
xup up up_b vdd 0 sg13g2_inv_1
xdn_b dn_b dn_src vdd 0 sg13g2_inv_1
xdn dn dn_b vdd 0 sg13g2_inv_1
rpreset preset 0 1k
xcp up up_b dn dn_b icp0 icp1 icp2 icp3 preset iref cp_sense vdd 0 kasdeg_cp
vcp cp_out cp_sense 0
vcp_out cp_out 0 {vout}

* divider output and the DAC word, written by the bench script. The divider output is high for
* the measured count of oscillator periods and the word changes just after its rising edge.
.include cpdac_word.inc
rfdiv fdiv_src fdiv_in 100
xfdiv1 fdiv_mid fdiv_in vdd 0 sg13g2_inv_1
xfdiv2 fdiv fdiv_mid vdd 0 sg13g2_inv_2

xdac dac0 dac1 dac2 dac3 dac4 dac5 dac6 fdiv iref icp0 icp1 icp2 icp3 dac_sense vdd 0 kasdeg_cpdac
vdac dac_out dac_sense 0
vdac_out dac_out 0 {vout}

.control
tran 2p $&tstop 0 20p
wrdata cpdac_waves.dat i(vdac) i(vcp) v(fdiv) v(dac0) v(dac6)
quit
.endc
.end
