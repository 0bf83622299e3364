* next stage on the output
cout_p clk_out_p 0 150f
cout_n clk_out_n 0 150f

.csparam tstop={tstop}
.control
save v(clk_out_p) v(clk_out_n) v(vctrl) v(fdiv) v(ref_clk) i(vvddh) i(vvdd)
tran 5.67p $&tstop 0 5.67p
wrdata loop_out.txt v(clk_out_p)-v(clk_out_n)
wrdata loop_slow.txt v(vctrl) v(fdiv) v(ref_clk) i(vvddh) i(vvdd)
.endc
