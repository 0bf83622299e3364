kasdeg vcwin, window comparators on a slow control-voltage ramp with reference ripple
.include header.spice
.include cells.spice
.include stdcells.spice

* mode 0 ramps vctrl up and down, mode 1 holds it at vhold
.param mode = 0
.param supply = {vdd}
.param vstart = 0.1
.param vpeak = 1.1
.param tramp = 40u
.param vhold = 0.32
.param ripple = 20m
.param fref = 125e6
.param tstop = 80.5u
.csparam tstop = {tstop}

vsupply vdd 0 {supply}

* bias with the pump's reference diode on ib_cp, as in the loop
venable bias_en_src 0 {supply}
rbias_en bias_en_src bias_en 1k
xbias bias_en ib_vco ib_div ib_buf ib_cp vdd 0 kasdeg_bias
xload_vco ib_vco ib_vco 0 0 sg13_lv_nmos w=6u l=1u ng=1 m=1
xload_div ib_div ib_div 0 0 sg13_lv_nmos w=6u l=1u ng=1 m=1
xload_buf ib_buf ib_buf 0 0 sg13_lv_nmos w=6u l=1u ng=1 m=1
xpump_diode ib_cp ib_cp 0 0 sg13_lv_nmos w=20u l=2u ng=4 m=1

* control voltage through the filter's r3, with the reference-rate ripple of the loop
.if (mode == 0)
vslow slow 0 pwl(0 {vstart} 0.5u {vstart} {0.5u+tramp} {vpeak} {0.5u+2*tramp} {vstart})
.else
vslow slow 0 {vhold}
.endif
vripple slow rippled sin(0 {ripple} {fref})
rsource rippled vctrl 1k
cvaractor vctrl 0 0.5p

xwin vctrl ib_cp vc_lo vc_hi vdd 0 kasdeg_vcwin

* the logic's synchroniser inputs
xsync_lo vc_lo_q vc_lo vdd 0 sg13g2_inv_1
xsync_hi vc_hi_q vc_hi vdd 0 sg13g2_inv_1

.control
tran 1n $&tstop 0 0.4n
wrdata vcwin_waves.dat v(slow) v(vc_lo) v(vc_hi) v(vctrl)
quit
.endc
.end
