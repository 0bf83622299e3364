kasdeg loop: every analog block at transistor level, the modulator co-simulated
.include header.spice
.include cells.spice
.include stdcells.spice
.include netlist/vco.sp
.include netlist/divider.sp
.include netlist/pll.sp
.param b0=0 b1=0 b2=0 b3=1 vstart=0.6 trel=5n tref=14n tstop=3u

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

* start near lock; the operating point comes from a supply ramp, which loses the .ic kick, so a
* 0.1 pC current pulse into one side of the tank starts the oscillator at once
ikick 0 xpll.xvco.tank_p pulse(0 1m 0.5n 20p 20p 100p 1)
.ic v(vctrl)={vstart} v(xpll.cp_out)={vstart} v(xpll.xlpf.zero)={vstart} v(xpll.xvco.xvaractor.gate_p3)=1.3

.nodeset v(xpll.xpfd.up_q)=0 v(xpll.xpfd.dn_q)=0 v(xpll.xpfd.clear_b)=0
.nodeset v(xpll.xlockwin.up_wide)=0 v(xpll.xlockwin.dn_wide)=0 v(pe_wide)=0
.nodeset v(xpll.xdac.q0)=0 v(xpll.xdac.q1)=0 v(xpll.xdac.q2)=0 v(xpll.xdac.q3)=0 v(xpll.xdac.q4)=0 v(xpll.xdac.q5)=0
.nodeset v(xpll.xdac.sign)=0
.nodeset v(xpll.xvco.ct)=2.14 v(xpll.xvco.tank_p)=2.14 v(xpll.xvco.tank_n)=2.14 v(xpll.xvco.xcore.bias)=2.16

.include benches/loop/bench.inc
.include benches/loop/mash.inc
.include benches/loop/run.inc
.end
