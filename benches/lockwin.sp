kasdeg lockwin, lock-window flop behind the detector over a sweep of phase errors
.include header.spice
.include cells.spice
.include stdcells.spice

.param fref = 125e6
.param tenable = 20n
.param tstop = 600n
.csparam tstop = {tstop}

vsupply vdd 0 {vdd}

* reference through a kit inverter pair, the first edge at 1 ns
vref ref_src 0 pulse(0 {vdd} 0.95n 100p 100p {0.5/fref-100p} {1/fref})
rref ref_src ref_in 100
xref1 ref_mid ref_in vdd 0 sg13g2_inv_1
xref2 ref ref_mid vdd 0 sg13g2_inv_2

* divider edges, one phase error a reference cycle, written by the bench script
.include lockwin_fb.inc
rfb fb_src fb_in 100
xfb1 fb_mid fb_in vdd 0 sg13g2_inv_1
xfb2 fb fb_mid vdd 0 sg13g2_inv_2

ven en_src 0 pwl(0 0 {tenable} 0 {tenable+100p} {vdd})
ren en_src en 1k

xpfd ref fb en up up_b dn dn_b vdd 0 kasdeg_pfd
.nodeset v(xpfd.up_q)=0 v(xpfd.dn_q)=0 v(xpfd.clear_b)=0
xwin ref fb en up dn pe_wide vdd 0 kasdeg_lockwin

* pump inputs as next stage of the detector, the logic's flop on pe_wide
xpump_up up_l up vdd 0 sg13g2_inv_4
xpump_upb up_bl up_b vdd 0 sg13g2_inv_4
xpump_dn dn_l dn vdd 0 sg13g2_inv_4
xpump_dnb dn_bl dn_b vdd 0 sg13g2_inv_4
xlogic seen seen_b ref pe_wide en vdd 0 sg13g2_dfrbp_1
cwire_pe pe_wide 0 10f

.control
tran 2p $&tstop 0 20p
wrdata lockwin_waves.dat v(ref) v(fb) v(up) v(dn) v(pe_wide) v(seen)
quit
.endc
.end
