kasdeg pfd_cp oscillator, free running at one band, its control voltage stepped once
.include header.spice
.include cells.spice
.include netlist/vco.sp

.param vc = 0.45
.param vc2 = 0.75
.param tswitch = 52n
.param b0 = 0
.param b1 = 0
.param b2 = 0
.param b3 = 1
.param tstop = 84n
.param tstep = 5.6p
.tran {tstep} {tstop} 0 {tstep}

.include benches/pfd_cp/osc.inc

* The transient starts from the corner's operating point with nominal devices, held as .ic, because
* Newton's own path to the operating point fails on most mismatch samples.
.include osc_start.ic

.control
run
wrdata osc.txt v(out_p)-v(out_n) v(xvco.trim)
.endc
.end
