kasdeg loop, step 4: behavioural oscillator and output buffer, the rest transistors
.include header.spice
.include cells.spice
.include stdcells.spice
.include netlist/behavioural/models.sp
.include netlist/divider.sp
.param b0=0 b1=0 b2=0 b3=1 vstart=0.6 trel=5n tref=14n tstop=3u

xbias enable ib_vco ib_div ib_buf ib_cp vdd 0 kasdeg_bias
xpfd ref_clk fdiv pfd_en up up_b dn dn_b vdd 0 kasdeg_pfd
xcp up up_b dn dn_b icp0 icp1 icp2 icp3 preset ib_cp cp_out vdd 0 kasdeg_cp
xlpf cp_out vctrl 0 kasdeg_lpf
xvco vctrl band0 band1 band2 band3 ib_vco osc_p osc_n vddh vdd 0 kasdeg_vco_model
xdiv osc_p osc_n p0 p1 p2 p3 div_rst ib_div fdiv vddh vdd 0 kasdeg_divider
xbuf osc_p osc_n ib_buf clk_out_p clk_out_n vddh 0 kasdeg_outbuf_model
.ic v(vctrl)={vstart} v(cp_out)={vstart} v(xlpf.zero)={vstart}
.nodeset v(xpfd.up_q)=0 v(xpfd.dn_q)=0 v(xpfd.clear_b)=0

* supplies
vvddh vddh 0 {vddh}
vvdd vdd 0 {vdd}
vvddb vddb 0 {vdd}

.include benches/loop/bench.inc
.include benches/loop/run.inc

.control
* ngspice drops trtol to 1 for XSPICE devices; the default is set back
set xtrtol=7
save v(clk_out_p) v(clk_out_n) v(vctrl) v(fdiv) v(ref_clk) i(vvddh) i(vvdd) v(xlpf.zero)
tran 5.6p $&tstop 0 5.6p
wrdata loop_out.txt v(clk_out_p)-v(clk_out_n)
wrdata loop_slow.txt v(vctrl) v(fdiv) v(ref_clk) i(vvddh) i(vvdd) v(xlpf.zero)
.endc
.include benches/loop/mash.inc
.end
