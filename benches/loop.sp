kasdeg loop: every analog block at transistor level, the modulator co-simulated
.include header.spice
.include cells.spice
.include stdcells.spice
.include netlist/vco.sp
.include netlist/divider.sp
.include netlist/pll.sp
.param b0=0 b1=0 b2=0 b3=1 vstart=0.6 tpu=400n trel=415n tref=424n tstop=520n tramp=10n
.param vinit={vstart}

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

* The whole deck has no operating point that ngspice finds at every corner (the HBTs' thermal
* nodes run away in the Newton steps), so it powers up from zero supplies instead. The supplies
* ramp over tramp (10 ns; the bench repeats a power-up whose time step collapsed with a slower
* ramp) and the bias starts within tpu at every corner. Trap is damped slightly (xmu) because
* plain trap loses the divider's step at the slow corner's bias start.
vvddh vddh 0 pwl(0 0 {tramp} {vddh})
vvdd vdd 0 pwl(0 0 {tramp} {vdd})
vvddb vddb 0 pwl(0 0 {tramp} {vdd})
.option xmu=0.4

* The step is set by truncation error, not tmax, so the power-up takes 50 ps steps and the
* oscillator over 50 a cycle; the bench checks the count. The filter's capacitors start at vinit
* through their own inner nodes, because uic sets no capacitor from a node's .ic alone, and the
* bench sets vinit so that vctrl is at its preset when the loop closes.
.option trtol=0.25
.ic v(vctrl)={vinit} v(xpll.cp_out)={vinit} v(xpll.xlpf.zero)={vinit}
.ic v(xpll.xlpf.xc1.1)={vinit} v(xpll.xlpf.xc2.1)={vinit} v(xpll.xlpf.xc3.1)={vinit}

* kick after the bias has settled, 0.1 pC into one side of the tank
ikick 0 xpll.xvco.tank_p pulse(0 1m {tpu+0.5n} 20p 20p 100p 1)

.include benches/loop/bench.inc
.include benches/loop/mash.inc
.include benches/loop/run.inc

.csparam tpu={tpu}
.control
save v(clk_out_p) v(clk_out_n) v(vctrl) v(fdiv) v(ref_clk) i(vvddh) i(vvdd) v(xpll.xlpf.zero)
tran 50p $&tstop $&tpu uic
wrdata loop_out.txt v(clk_out_p)-v(clk_out_n)
wrdata loop_slow.txt v(vctrl) v(fdiv) v(ref_clk) i(vvddh) i(vvdd) v(xpll.xlpf.zero)
.endc
.end
