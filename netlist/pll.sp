* kasdeg analog top: every block at transistor level, the logic outside

.subckt kasdeg_pll ref_clk pfd_en preset icp0 icp1 icp2 icp3 band0 band1 band2 band3
+ p0 p1 p2 p3 div_rst fdiv clk_out_p clk_out_n vctrl enable vddh vdd vss
+ dac0 dac1 dac2 dac3 dac4 dac5 dac6 vc_lo vc_hi pe_wide

xbias enable ib_vco ib_div ib_buf ib_cp vdd vss kasdeg_bias

* detector, pump and filter
xpfd ref_clk fdiv pfd_en up up_b dn dn_b vdd vss kasdeg_pfd
xcp up up_b dn dn_b icp0 icp1 icp2 icp3 preset ib_cp cp_out vdd vss kasdeg_cp
xlpf cp_out vctrl vss kasdeg_lpf

* cancellation DAC on the pump output, lock window and vctrl window for the logic
xdac dac0 dac1 dac2 dac3 dac4 dac5 dac6 fdiv ib_cp icp0 icp1 icp2 icp3 cp_out vdd vss kasdeg_cpdac
xlockwin ref_clk fdiv pfd_en up dn pe_wide vdd vss kasdeg_lockwin
xvcwin vctrl ib_cp vc_lo vc_hi vdd vss kasdeg_vcwin

* oscillator, divider and output
xvco vctrl band0 band1 band2 band3 ib_vco osc_p osc_n vddh vdd vss kasdeg_vco
xdiv osc_p osc_n p0 p1 p2 p3 div_rst ib_div fdiv vddh vdd vss kasdeg_divider
xbuf osc_p osc_n ib_buf clk_out_p clk_out_n vddh vss kasdeg_outbuf

* wire load estimates
cw_cp cp_out vss 20f
cw_vctrl vctrl vss 30f
cw_fdiv fdiv vss 10f
cw_ib_cp ib_cp vss 10f
.ends kasdeg_pll
