* kasdeg divider: four 2/3 cells, retiming flop and level crossings

.subckt kasdeg_divider clk_p clk_n p0 p1 p2 p3 div_rst ibias fdiv vddh vdd vss

* modulus bits and reset onto vddh
xlp0 p0 ibias pp0 pn0 vddh vdd vss kasdeg_levelup
xlp1 p1 ibias pp1 pn1 vddh vdd vss kasdeg_levelup
xlp2 p2 ibias pp2 pn2 vddh vdd vss kasdeg_levelup
xlp3 p3 ibias pp3 pn3 vddh vdd vss kasdeg_levelup
xlrst div_rst ibias rst_in rst_in_n vddh vdd vss kasdeg_levelup

* 2/3 chain, the last cell's modulus input held asserted
xc0 clk_p clk_n mo1_n pn0 rst_top vss vref ibias f0_p f0_n mo0_p mo0_n vddh vss kasdeg_div23
xc1 f0_p f0_n mo2_n pn1 rst_top rst_bot vref ibias f1_p f1_n mo1_p mo1_n vddh vss kasdeg_div23
xc2 f1_p f1_n mo3_n pn2 rst_top rst_bot vref ibias f2_p f2_n mo2_p mo2_n vddh vss kasdeg_div23
xc3 f2_p f2_n vlow pn3 rst_top rst_bot vref ibias f3_p f3_n mo3_p mo3_n vddh vss kasdeg_div23

* retiming on the oscillator, then onto vdd
xrt clk_p clk_n mo0_p mo0_n rst_in ibias vref vlow rst_bot rst_top rt_p rt_n vddh vss kasdeg_retime
xcc rt_p rt_n ibias fdiv vddh vdd vss kasdeg_cml2cmos

* wire load estimates
cw_clk_p clk_p vss 15f
cw_clk_n clk_n vss 15f
cw_mo0_p mo0_p vss 5f
cw_mo0_n mo0_n vss 5f
cw_rt_p rt_p vss 5f
cw_rt_n rt_n vss 5f
.ends kasdeg_divider
