xpll ref_clk pfd_en preset icp0 icp1 icp2 icp3 band0 band1 band2 band3 p0 p1 p2 p3 div_rst fdiv
+ clk_out_p clk_out_n vctrl enable vddh vdd 0
+ dac0 dac1 dac2 dac3 dac4 dac5 dac6 vc_lo vc_hi pe_wide kasdeg_pll

* cancellation word held at zero, as the logic holds it with cancellation off
xdac0 dac0 vddb 0 sg13g2_tielo
xdac1 dac1 vddb 0 sg13g2_tielo
xdac2 dac2 vddb 0 sg13g2_tielo
xdac3 dac3 vddb 0 sg13g2_tielo
xdac4 dac4 vddb 0 sg13g2_tielo
xdac5 dac5 vddb 0 sg13g2_tielo
xdac6 dac6 vddb 0 sg13g2_tielo

* the logic's inputs on the flags
xload_vc_lo vc_lo_q vc_lo vddb 0 sg13g2_inv_1
xload_vc_hi vc_hi_q vc_hi vddb 0 sg13g2_inv_1
xload_pe pe_wide_q pe_wide vddb 0 sg13g2_inv_1

* uic sets no capacitor from a node's .ic alone, so the filter's capacitors start at vinit
* through their own inner nodes
.ic v(vctrl)={vinit} v(xpll.cp_out)={vinit} v(xpll.xlpf.zero)={vinit}
.ic v(xpll.xlpf.xc1.1)={vinit} v(xpll.xlpf.xc2.1)={vinit} v(xpll.xlpf.xc3.1)={vinit}

* Both ends of R1 are held at the preset until the divider's release, because the pump's start-up
* would otherwise leave vctrl about 10 mV off it. The hold lets go before the detector is enabled,
* so no switch of the testbench's own is closed in the measured cycles.
vhold hold 0 {vinit}
vholdctl hold_ctl 0 pwl(0 1 {trel-60p} 1 {trel} 0)
shold_in hold xpll.cp_out hold_ctl 0 holdsw
shold_zero hold xpll.xlpf.zero hold_ctl 0 holdsw
.model holdsw sw vt=0.5 vh=0.1 ron=100 roff=1e13

* kick, 0.1 pC into one side of the tank
ikick 0 xpll.xvco.tank_p pulse(0 1m {tkick} 20p 20p 100p 1)
