* sparse solver
.option klu

* reference through a real driver
vref ref_src 0 pulse(0 {vdd} {tref} 60p 60p 3.94n 8n)
rref ref_src ref_in 200
xrefbuf ref_clk ref_in vddb 0 sg13g2_buf_2

* The static levels follow vddb, so that a deck that ramps its supplies from zero never drives an
* input above its own rail. The release source hangs from vddb and subtracts from it.

* divider released from reset as at loop close
vrst vddb rst_src pwl(0 0 {trel} 0 {trel+60p} {vdd})
xrstbuf div_rst rst_src vddb 0 sg13g2_buf_1

* static controls, as the logic holds them in lock: pump code 2 (300 uA)
rb0h vddb band0 {b0 ? 100 : 1g}
rb0l band0 0 {b0 ? 1g : 100}
rb1h vddb band1 {b1 ? 100 : 1g}
rb1l band1 0 {b1 ? 1g : 100}
rb2h vddb band2 {b2 ? 100 : 1g}
rb2l band2 0 {b2 ? 1g : 100}
rb3h vddb band3 {b3 ? 100 : 1g}
rb3l band3 0 {b3 ? 1g : 100}
xen enable vddb 0 sg13g2_tiehi

* detector enabled for the operating point, then held in reset until 1 ns before the first
* reference edge, because the silent reference would otherwise let dn pull vctrl off its preset;
* a deck that ramps its supplies holds it in reset from the start
vpfden pfd_en_src 0 pwl(0 {vdd} 1n {vdd} 1.06n 0 {tref-1n} 0 {tref-0.94n} {vdd})
xpfdenbuf pfd_en pfd_en_src vddb 0 sg13g2_buf_1
xpreset preset vddb 0 sg13g2_tielo
xicp0 icp0 vddb 0 sg13g2_tielo
xicp1 icp1 vddb 0 sg13g2_tiehi
xicp2 icp2 vddb 0 sg13g2_tielo
xicp3 icp3 vddb 0 sg13g2_tielo
