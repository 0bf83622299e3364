kasdeg loop: every analog block at transistor level, the modulator co-simulated
.include header.spice
.include cells.spice
.include stdcells.spice
.include netlist/vco.sp
.include netlist/divider.sp
.include netlist/pll.sp
.param b0=0 b1=0 b2=0 b3=1 vstart=0.6 trel=5n tref=14n tstop=3u

xpll ref_clk pfd_en preset icp0 icp1 icp2 icp3 band0 band1 band2 band3 p0 p1 p2 p3 div_rst fdiv
+ clk_out_p clk_out_n vctrl enable vddh vdd 0 kasdeg_pll

* start near lock; the operating point comes from a supply ramp, which loses the .ic kick, so a
* 0.1 pC current pulse into one side of the tank starts the oscillator at once
ikick 0 xpll.xvco.tank_p pulse(0 1m 0.5n 20p 20p 100p 1)
.ic v(vctrl)={vstart} v(xpll.cp_out)={vstart} v(xpll.xlpf.zero)={vstart} v(xpll.xvco.xvaractor.gate_p3)=1.3

.nodeset v(xpll.xpfd.up_q)=0 v(xpll.xpfd.dn_q)=0 v(xpll.xpfd.clear_b)=0
.nodeset v(xpll.xvco.ct)=2.14 v(xpll.xvco.tank_p)=2.14 v(xpll.xvco.tank_n)=2.14 v(xpll.xvco.xcore.bias)=2.16

.include benches/loop/bench.inc
.include benches/loop/mash.inc
.include benches/loop/run.inc

.control
save v(clk_out_p) v(clk_out_n) v(vctrl) v(fdiv) v(ref_clk) i(vvddh) i(vvdd) v(xpll.xlpf.zero)
tran 5.67p $&tstop 0 5.67p
wrdata loop_out.txt v(clk_out_p)-v(clk_out_n)
wrdata loop_slow.txt v(vctrl) v(fdiv) v(ref_clk) i(vvddh) i(vvdd) v(xpll.xlpf.zero)
.endc
.end
