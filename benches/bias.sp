kasdeg bias generator, start-up from a supply ramp and output currents
.include header.spice
.include cells.spice

.param tramp = 100n
.param tsettled = 3u
.param toff = 3.5u
.param r1_w = 1u
.param r1_l = 44.6u
.param r1_b = 0
.param icp_ratio = 4

* supply and enable ramp together, then enable falls
vsupply vdd 0 pwl(0 0 {tramp} {vdd})
venable en_drive 0 pwl(0 0 {tramp} {vdd} {tsettled} {vdd} {tsettled+1n} 0)
renable en_drive en 1k

xbias en ib_vco ib_div ib_buf ib_cp vdd 0 kasdeg_bias

* receiving diodes, about 0.55 V at 100 uA
vsense_vco ib_vco load_vco 0
xload_vco load_vco load_vco 0 0 sg13_lv_nmos w=6u l=1u ng=1 m=1
vsense_div ib_div load_div 0
xload_div load_div load_div 0 0 sg13_lv_nmos w=6u l=1u ng=1 m=1
vsense_buf ib_buf load_buf 0
xload_buf load_buf load_buf 0 0 sg13_lv_nmos w=6u l=1u ng=1 m=1
vsense_cp ib_cp load_cp 0
xload_cp load_cp load_cp 0 0 sg13_lv_nmos w=6u l=1u ng=1 m=1

* copy of the filter's R1, read at 0.1 V so it carries the corner
vprobe_r1 r1_top 0 0.1
xr1 r1_top 0 0 rppd w={r1_w} l={r1_l} b={r1_b} m=1

.meas tran ib_vco_a find i(vsense_vco) at={tsettled-10n}
.meas tran ib_div_a find i(vsense_div) at={tsettled-10n}
.meas tran ib_buf_a find i(vsense_buf) at={tsettled-10n}
.meas tran ib_cp_a find i(vsense_cp) at={tsettled-10n}
.meas tran r1_a find i(vprobe_r1) at={tsettled-10n}
.meas tran vgs_vco find v(load_vco) at={tsettled-10n}
.meas tran vgs_cp find v(load_cp) at={tsettled-10n}
.meas tran ivdd_a find i(vsupply) at={tsettled-10n}
.meas tran ioff_vco_a find i(vsense_vco) at={toff-10n}
.meas tran ioff_cp_a find i(vsense_cp) at={toff-10n}
.meas tran ioff_vdd_a find i(vsupply) at={toff-10n}
.meas tran icp_ratio param='icp_ratio'
.meas tran tsettled_s param='tsettled'

* the step is held at 0.25 ns, because trap rings from point to point on the reference loop at
* 1 ns (0.9% on ib_cp at ss, -40 C) and the start-up check would read it as a moving current
.control
tran 1n 3.5u 0 0.25n uic
wrdata bias_start.dat i(vsense_vco) i(vsense_div) i(vsense_buf) i(vsense_cp)
quit
.endc
.end
