kasdeg loop power-up: the whole deck from zero supplies with its oscillator held still
.include header.spice
.include cells.spice
.include stdcells.spice
.include netlist/vco.sp
.include netlist/divider.sp
.include netlist/pll.sp
.param b0=0 b1=0 b2=0 b3=1 vstart=0.6 vinit=0.6 tramp=10n tstop=150n
.param tkick=1 trel=1 tref=1

vvddh vddh 0 pwl(0 0 {tramp} {vddh})
vvdd vdd 0 pwl(0 0 {tramp} {vdd})
vvddb vddb 0 pwl(0 0 {tramp} {vdd})

* A short across the tank keeps the oscillator from starting on the ramp's asymmetry, so the
* steps follow the bias, not the tank. The kick, release and reference lie beyond the run.
vstill still 0 1
sstill xpll.xvco.tank_p xpll.xvco.tank_n still 0 stillsw
.model stillsw sw vt=0.5 vh=0.1 ron=10 roff=1e13

.include benches/loop/whole.inc
.include benches/loop/bench.inc
.include benches/loop/mash.inc
.include benches/loop/run.inc

.control
set xtrtol=7
alter @vpfden[pwl] = [ 0 0 1n 0 ]
tran 100p $&tstop 0 500p uic
wrnodev whole_start.ic
.endc
.end
