kasdeg loop: every analog block at transistor level, the modulator co-simulated
.include header.spice
.include cells.spice
.include stdcells.spice
.include netlist/vco.sp
.include netlist/divider.sp
.include netlist/pll.sp
.param b0=0 b1=0 b2=0 b3=1 vstart=0.6 vinit=0.6 tkick=1n tcorrect=70n trel=85n tref=80.5n
.param ftarget=3.525g kvco=113meg tdiv=7.94n lead=400p cycles=10 swap=1 tstop=436n

* The whole deck has no operating point that ngspice finds unaided at every corner (the HBTs'
* thermal nodes run away in the Newton steps), so it starts from the node voltages at the end of
* its own power-up run (loop/power_up.sp), as node sets.
vvddh vddh 0 {vddh}
vvdd vdd 0 {vdd}
vvddb vddb 0 {vdd}
.include whole_start.spice

.include benches/loop/whole.inc
.include benches/loop/bench.inc
.include benches/loop/mash.inc
.include benches/loop/run.inc

.csparam tcorrect={tcorrect}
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

* One start serves the whole run. The detector stays in reset until the loop closes.
alter @vpfden[pwl] = [ 0 0 1n 0 ]
stop when time = $&tcorrect
stop when time = $&tcheck
tran 5.6p $&tstop 0 5.6p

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
