* sparse solver
.option klu

* reference through a real driver
vref ref_src 0 pulse(0 {vdd} {tref} 60p 60p 3.94n 8n)
rref ref_src ref_in 200
xrefbuf ref_clk ref_in vddb 0 sg13g2_buf_2

* divider released from reset as at loop close
vrst rst_src 0 pwl(0 {vdd} {trel} {vdd} {trel+60p} 0)
xrstbuf div_rst rst_src vddb 0 sg13g2_buf_1

* static controls, as the logic holds them in lock: pump code 2 (300 uA)
vb0 band0_src 0 {b0*vdd}
rb0s band0_src band0 100
vb1 band1_src 0 {b1*vdd}
rb1s band1_src band1 100
vb2 band2_src 0 {b2*vdd}
rb2s band2_src band2 100
vb3 band3_src 0 {b3*vdd}
rb3s band3_src band3 100
xen enable vddb 0 sg13g2_tiehi

* detector enabled for the operating point, then held in reset until 1 ns before the first
* reference edge, because the silent reference would otherwise let dn pull vctrl off its preset
vpfden pfd_en_src 0 pwl(0 {vdd} 1n {vdd} 1.06n 0 {tref-1n} 0 {tref-0.94n} {vdd})
xpfdenbuf pfd_en pfd_en_src vddb 0 sg13g2_buf_1
xpreset preset vddb 0 sg13g2_tielo
xicp0 icp0 vddb 0 sg13g2_tielo
xicp1 icp1 vddb 0 sg13g2_tiehi
xicp2 icp2 vddb 0 sg13g2_tielo
xicp3 icp3 vddb 0 sg13g2_tielo

