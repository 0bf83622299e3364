kasdeg loop: every analog block at transistor level, the modulator co-simulated
.include header.spice
.include cells.spice
.include stdcells.spice
.include netlist/vco.sp
.include netlist/divider.sp
.include netlist/pll.sp
.param b0=0 b1=0 b2=0 b3=1 vstart=0.6 vinit=0.6 tramp=10n tkick=75n trel=220n tref=215.5n
.param ftarget=3.525g kvco=113meg tdiv=7.94n lead=400p cycles=10 swap=1 tstop=436n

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
* nodes run away in the Newton steps), so it powers up from zero supplies over tramp instead.
vvddh vddh 0 pwl(0 0 {tramp} {vddh})
vvdd vdd 0 pwl(0 0 {tramp} {vdd})
vvddb vddb 0 pwl(0 0 {tramp} {vdd})

* uic sets no capacitor from a node's .ic alone, so the filter's capacitors start at vinit
* through their own inner nodes
.ic v(vctrl)={vinit} v(xpll.cp_out)={vinit} v(xpll.xlpf.zero)={vinit}
.ic v(xpll.xlpf.xc1.1)={vinit} v(xpll.xlpf.xc2.1)={vinit} v(xpll.xlpf.xc3.1)={vinit}

* Both ends of R1 are held at the preset through the power-up, because the pump's start-up
* would otherwise leave vctrl about 10 mV off it. The hold lets go at the divider's release, before
* the detector is enabled, so no switch of the testbench's own is closed in the measured cycles.
vhold hold 0 {vinit}
vholdctl hold_ctl 0 pwl(0 1 {trel-60p} 1 {trel} 0)
shold_in hold xpll.cp_out hold_ctl 0 holdsw
shold_zero hold xpll.xlpf.zero hold_ctl 0 holdsw
.model holdsw sw vt=0.5 vh=0.1 ron=100 roff=1e13

* kick once the bias has settled, 0.1 pC into one side of the tank
ikick 0 xpll.xvco.tank_p pulse(0 1m {tkick} 20p 20p 100p 1)

.include benches/loop/bench.inc
.include benches/loop/mash.inc
.include benches/loop/run.inc

.csparam tsave={tkick-20n}
.csparam tcorrect={trel-20n}
.csparam ftarget={ftarget}
.csparam kvco={kvco}
.csparam vhold={vinit}
.csparam trel={trel}
.csparam tprobe={tref}
.csparam tcheck={trel+8n}
.csparam tdiv={tdiv}
.csparam lead={lead}
.csparam cycles={cycles}
.csparam swap={swap}
.csparam half={vdd/2}
.csparam high={vdd}
.control
* ngspice drops trtol from 7 to 1 when a deck holds XSPICE devices (the modulator and its bridges),
* which would shorten the oscillator's steps below the 5.6 ps ceiling, so the default is set back
set xtrtol=7
save v(clk_out_p) v(clk_out_n) v(vctrl) v(fdiv) v(ref_clk) i(vvddh) i(vvdd) v(xpll.xlpf.zero) v(xpll.xvco.tank_p) v(xpll.xvco.tank_n)

* One power-up serves the whole run. The detector stays in reset until the loop closes.
alter @vpfden[pwl] = [ 0 0 1n 0 ]
stop when time = $&tcorrect
stop when time = $&tcheck
tran 5.6p $&tstop $&tsave 5.6p uic

* held preset moved onto the channel from the frequency of the last 15 ns
let tank = v(xpll.xvco.tank_p) - v(xpll.xvco.tank_n)
let from_first = tcorrect - 15.5n
let from_last = tcorrect - 0.5n
meas tran first when tank=0 rise=1 from=$&from_first
meas tran last when tank=0 rise=1 from=$&from_last
let counted = floor((last - first) * ftarget + 0.5)
let offset = ((counted / (last - first)) / ftarget - 1) * 1e6
let vlock = vhold - offset * 1e-6 * ftarget / kvco
alter vhold dc = $&vlock
print offset
print vlock

* the reference's probe edge has passed, and the run pauses after the divider's first edge
resume

* analysis time up to the loop's start, for the bench's account of CPU
rusage all

* reference placed LEAD ahead of the divider's second edge at the detector's inputs
meas tran edge when v(fdiv)=$&half rise=1 from=$&trel
meas tran probe when v(ref_clk)=$&half rise=1 from=$&tprobe
let delay = probe - tprobe
let start = edge + tdiv - lead - delay
let enable = start - 1n
let enabled = enable + 60p
alter @vref[pulse] = [ 0 $&high $&start 60p 60p 3.94n 8n ]
alter @vpfden[pwl] = [ 0 0 $&enable 0 $&enabled $&high ]
print delay
print start

* after CYCLES reference edges the reference moves twice LEAD the other way, while it is high
if swap > 0
  let moved = start + (cycles - 1) * 8n + 2n
  stop when time = $&moved
  resume
  let late = start + 2 * lead
  alter @vref[pulse] = [ 0 $&high $&late 60p 60p 3.94n 8n ]
  print late
  let finish = late + (2 * cycles - 0.5) * 8n + 0.5n
  stop when time = $&finish
end
resume

wrdata loop_out.txt v(clk_out_p)-v(clk_out_n) v(xpll.xvco.tank_p)-v(xpll.xvco.tank_n)
wrdata loop_slow.txt v(vctrl) v(fdiv) v(ref_clk) i(vvddh) i(vvdd) v(xpll.xlpf.zero)
.endc
.end
