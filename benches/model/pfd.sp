kasdeg model fit, detector reset pulse with the pump and filter as its load
.include header.spice
.include cells.spice
.include stdcells.spice

.param fref = 125e6
.param lag = 0.5n
.param tstop = 60n
.csparam tstop = {tstop}

vsupply vdd 0 {vdd}

venable bias_en_src 0 {vdd}
rbias_en bias_en_src bias_en 1k
xbias bias_en ib_vco ib_div ib_buf iref vdd 0 kasdeg_bias
xload_vco ib_vco ib_vco 0 0 sg13_lv_nmos w=6u l=1u ng=1 m=1
xload_div ib_div ib_div 0 0 sg13_lv_nmos w=6u l=1u ng=1 m=1
xload_buf ib_buf ib_buf 0 0 sg13_lv_nmos w=6u l=1u ng=1 m=1

ricp0 icp0 0 1k
ricp1 icp1 vdd 1k
ricp2 icp2 0 1k
ricp3 icp3 0 1k
rpreset preset 0 1k

* reference and divider edges through kit inverter pairs, the divider LAG behind
vref ref_src 0 pulse(0 {vdd} 10n 100p 100p {0.5/fref-100p} {1/fref})
rref ref_src ref_in 100
xref1 ref_mid ref_in vdd 0 sg13g2_inv_1
xref2 ref ref_mid vdd 0 sg13g2_inv_2
vfb fb_src 0 pulse(0 {vdd} {10n+lag} 100p 100p {0.5/fref-100p} {1/fref})
rfb fb_src fb_in 100
xfb1 fb_mid fb_in vdd 0 sg13g2_inv_1
xfb2 fb fb_mid vdd 0 sg13g2_inv_2

ven en_src 0 pwl(0 0 5n 0 5.1n {vdd})
ren en_src pfd_en 1k
xpfd ref fb pfd_en up up_b dn dn_b vdd 0 kasdeg_pfd
.nodeset v(xpfd.up_q)=0 v(xpfd.dn_q)=0 v(xpfd.clear_b)=0
xcp up up_b dn dn_b icp0 icp1 icp2 icp3 preset iref cp_out vdd 0 kasdeg_cp
xlpf cp_out vctrl 0 kasdeg_lpf
cvaractor vctrl 0 0.55p
cwire_cp cp_out 0 20f
cwire_vctrl vctrl 0 30f
.ic v(vctrl)=0.6 v(cp_out)=0.6 v(xlpf.zero)=0.6

.control
tran 2p $&tstop 0 20p
wrdata pfd_pulses.dat v(up) v(dn) v(ref) v(fb)
.endc
.end
