kasdeg pfd_cp, detector, pump and filter locked at N = 28 on a behavioural oscillator gain
.include header.spice
.include cells.spice
.include stdcells.spice

* mode 0 locks the loop in a transient, mode 1 sweeps the pump's static up and down currents
.param mode = 0
.csparam mode = {mode}

.param fref = 125e6
.param kvco = 113e6
.param cvar = 1p
.param ndiv = 28
.param vlock = 0.6
.param tenable = 9n
.param tstop = 0.284u
.param tsave = 0.148u
.param tmax = 100p
.csparam tstop = {tstop}
.csparam tsave = {tsave}
.csparam tmax = {tmax}

vsupply vdd 0 {vdd}

* bias, receiving diodes on the outputs this bench does not use
venable bias_en_src 0 {vdd}
rbias_en bias_en_src bias_en 1k
xbias bias_en ib_vco ib_div ib_buf iref vdd 0 kasdeg_bias
xload_vco ib_vco ib_vco 0 0 sg13_lv_nmos w=6u l=1u ng=1 m=1
xload_div ib_div ib_div 0 0 sg13_lv_nmos w=6u l=1u ng=1 m=1
xload_buf ib_buf ib_buf 0 0 sg13_lv_nmos w=6u l=1u ng=1 m=1

* pump current code 2, the default
ricp0 icp0 0 1k
ricp1 icp1 vdd 1k
ricp2 icp2 0 1k
ricp3 icp3 0 1k

.if (mode == 0)

* reference through a kit inverter pair
vref ref_src 0 pulse(0 {vdd} 1n 100p 100p {0.5/fref-100p} {1/fref})
rref ref_src ref_in 100
xref1 ref_mid ref_in vdd 0 sg13g2_inv_1
xref2 ref ref_mid vdd 0 sg13g2_inv_2

* The preset stays low, so that the operating point already holds the replica loop running, and the
* filter and the pump output start at the lock voltage. The enable lands just before a reference edge.
vpreset preset 0 0
ven en_src 0 pwl(0 0 {tenable} 0 {tenable+100p} {vdd})
ren en_src pfd_en 1k

xpfd ref fb pfd_en up up_b dn dn_b vdd 0 kasdeg_pfd
* the flops are bistable, so the operating point is pointed at their reset state
.nodeset v(xpfd.up_q)=0 v(xpfd.dn_q)=0 v(xpfd.clear_b)=0
xcp up up_b dn dn_b icp0 icp1 icp2 icp3 preset iref cp_out vdd 0 kasdeg_cp
xlpf cp_out vctrl 0 kasdeg_lpf
.ic v(xlpf.zero) = {vlock} v(cp_out) = {vlock} v(vctrl) = {vlock}

* cancellation DAC at word zero, lock window and vctrl window, as they sit in the loop
rdac_zero dac_zero 0 1k
xdac dac_zero dac_zero dac_zero dac_zero dac_zero dac_zero dac_zero fb iref icp0 icp1 icp2 icp3 cp_out vdd 0
+ kasdeg_cpdac
xlockwin ref fb pfd_en up dn pe_wide vdd 0 kasdeg_lockwin
.nodeset v(xlockwin.up_wide)=0 v(xlockwin.dn_wide)=0 v(pe_wide)=0
* The operating point put the word flops at one despite nodesets on their outputs (q0, q5 and sign were
* read), and the DAC then sank its full scale for the first half cycle, about 0.2 V off cp_out. Their
* latches start at word zero.
.ic
+ v(xdac.xf0.net6)={vdd} v(xdac.xf0.net4)=0 v(xdac.xf0.net5)=0
+ v(xdac.xf1.net6)={vdd} v(xdac.xf1.net4)=0 v(xdac.xf1.net5)=0
+ v(xdac.xf2.net6)={vdd} v(xdac.xf2.net4)=0 v(xdac.xf2.net5)=0
+ v(xdac.xf3.net6)={vdd} v(xdac.xf3.net4)=0 v(xdac.xf3.net5)=0
+ v(xdac.xf4.net6)={vdd} v(xdac.xf4.net4)=0 v(xdac.xf4.net5)=0
+ v(xdac.xf5.net6)={vdd} v(xdac.xf5.net4)=0 v(xdac.xf5.net5)=0
+ v(xdac.xf6.net6)={vdd} v(xdac.xf6.net4)=0 v(xdac.xf6.net5)=0
xvcwin vctrl iref vc_lo vc_hi vdd 0 kasdeg_vcwin

* loads: varactors on vctrl at the oscillator's measured load, wiring on the pump output and vctrl
cvaractor vctrl 0 {cvar}
cwire_cp cp_out 0 20f
cwire_vctrl vctrl 0 30f

* oscillator gain and divider, behavioural. The phase is kept as the divided phase's error
* against an ideal 125 MHz so that the integrator node stays small and reltol holds it.
* Its edges line up with the middle of the reference source's 100 ps edge.
vrun run 0 pwl(0 0 {tenable} 0 {tenable+10p} 1)
bphase 0 phase i = 1e-9 * v(run) * kvco * (v(vctrl) - vlock) / ndiv
cphase phase 0 1n
rphase phase 0 1e12
bdivider fb_src 0 v = {vdd} / 2 * (1 + tanh(20 * sin(2 * pi * (fref * (time - 1.05n) + v(phase)))))
rdivider fb_src fb_in 100
xfb1 fb_mid fb_in vdd 0 sg13g2_inv_1
xfb2 fb fb_mid vdd 0 sg13g2_inv_2

.else

* static currents of one pump, steering up (select high) or down (select low), out swept by a source
vselect select 0 0
bup up_drive 0 v = {vdd} * v(select)
bdown dn_drive 0 v = {vdd} * (1 - v(select))
rup up_drive up 1k
rup_b up_drive up_b_in 1k
xup_b up_b up_b_in vdd 0 sg13g2_inv_1
rdown dn_drive dn 1k
rdown_b dn_drive dn_b_in 1k
xdn_b dn_b dn_b_in vdd 0 sg13g2_inv_1
rlow low 0 1k
xcp up up_b dn dn_b icp0 icp1 icp2 icp3 low iref out_sense vdd 0 kasdeg_cp
vout out 0 0.6
vsense out out_sense 0

* copy of r1 read at 0.1 V, so that icp x r1 carries the corner
vprobe_r1 r1_top 0 0.1
xr1 r1_top 0 0 rppd w=1u l=44.6u b=0 m=1

.endif

.control
if mode = 0
  tran 2p $&tstop $&tsave $&tmax
  rusage traniter tranpoints accept rejected
  wrdata pfd_cp_lock.dat v(vctrl) v(up) v(dn) v(cp_out)
else
  op
  let r1_ohm = 0.1 / abs(i(vprobe_r1))
  print r1_ohm
  alter vselect = 1
  dc vout 0.2 1.0 0.01
  let iup = -i(vsense)
  alter vselect = 0
  dc vout 0.2 1.0 0.01
  let idown = i(vsense)
  let iup = dc1.iup
  wrdata pfd_cp_static.dat iup idown
end
quit
.endc
.end
