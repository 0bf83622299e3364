Design review
=============

The plan was reviewed twice before the circuits were designed, by reading and arithmetic only. Each
finding below is a failing case that the reviewers worked through, with the fix that the design
carries. A finding is marked covered only where the test or run named beside it exists in this
repository and runs. Where the part it concerns is not built yet, the finding stands on the
pending list (``signoff/pending``) until the part and its test exist.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - DR-1
     - The band search ends in a band that cannot reach the channel: at N = 28.2 a count window
       opening early in an fdiv period reads one count low and keeps a band whose floor lies 9 MHz
       above the channel (5 to 23% of random channels).
     - blocks cold lock
     - Each count window starts with the divider restarted on a reference edge, decisions compare
       with the target plus half a band step, four 64-cycle decisions are followed by 256-cycle
       counts of the chosen band and its neighbour, and the search fails beyond half a step.
     - Covered: model cold lock over 200 channels with random start phases at every corner; the
       logic testbench's cold lock at N = 28.2 with the window opening early, and the nearest-band
       cases of ``tests/test_control.py``.
   * - DR-2
     - A loop railed 2,500 ppm high differs by 0.16 count in a 64-cycle window, so lock is declared
       and loss of lock never fires.
     - blocks lock
     - Lock needs a clear lock-window flag for 256 cycles and a running reference-minus-divider edge
       difference of zero; loss of lock on a difference of two, repeated wide phase errors or the
       control-voltage comparators.
     - Covered: logic testbench railed-band case (never locks, lol 1.02 us after loop close) and
       right-band case (no lol over 100 us).
   * - DR-3
     - Hops judged by channel distance walk off the band (a -20 MHz hop from 15 MHz below mid lands
       3.6 MHz outside it), and the hop register's unit was 1.9 kHz.
     - blocks relock
     - Hops are judged against the band's measured mid-rail frequency, and the hop register counts
       2^16 channel-word steps. See also case 2 of the second review.
     - Covered: logic testbench hops about mid-rail, to the window's edge and to the neighbour
       band, and two 15 MHz hops in a relock; model relock at every corner.
   * - DR-4
     - A beta multiplier makes Icp x R1 1.36 times nominal at the slow corner and 0.77 at the fast
       one, so bandwidth and margin leave their limits.
     - blocks bandwidth and margin
     - The pump's reference is a Vbe plus delta-Vbe current on rppd of the filter's R1 geometry, and
       the varactor slices hold Kvco within 20%.
     - Covered: the bias and pfd_cp testbenches print Icp x R1 at every corner, and the model
       testbench sweeps bandwidth and margin over every lock point at every corner.
   * - DR-5
     - The cancellation word held one oscillator period while the MASH 1-1 error spans -1 to +1,
       so a quarter of the cycles clipped.
     - blocks jitter
     - The residue is a signed word of -64 to +64 steps, taken from acc2 quantised before the
       difference.
     - Covered: ``tests/test_mash.py`` and ``tests/test_noise.py`` (peak code and clip count at
       fractions 0.01, 0.2, 0.5 and 0.99, printed by the model testbench), the cpdac testbench
       (charge over -63 to +63), and a simulation-only assertion on the word in kasdeg_ctrl. The word
       spans -63 to +63 in sign and magnitude.
   * - DR-6
     - Band overlap falls to 23% at the cap wcs corner because the MIM bank step grows while the
       varactor swing does not.
     - blocks band overlap
     - The band step is at most 0.62 of the band width at the typical corner.
     - The vco_bands testbench prints step over width for every adjacent pair at every corner.
   * - DR-7
     - Off bank switches with drains biased at vdd see 1.58 to 1.64 V from drain to gate.
     - breaks the device limit
     - Off drains are biased at about 0.6 V through large resistors.
     - The bank testbench prints the largest Vgd, Vds and Vgs of the off switches.
   * - DR-8
     - fdiv was timed as 125 MHz and a channel word crossing unsynchronised could be read half old
       and half new (modulus 33).
     - function and timing
     - fdiv is constrained at 7.2 ns in lock and 3.8 ns in search, the channel word crosses by a
       hold-and-toggle handshake, and the modulator is pipelined.
     - Partly covered: the logic testbench's 27.99 to 28.01 hop with the divider skewed over
       -0.6 to +0.6 ns, and its replay on the Yosys netlist without cell delays in
       ``tests/test_control.py``. The flow rows are not built yet.
   * - DR-9
     - Closing on the free-running divider's phase leaves up to 8 ns of error, which rails the
       control voltage and makes 17 to 26% of cold locks miss 15 us.
     - blocks cold lock
     - The divider is held in reset with the modulus loaded, released on a reference edge, and the
       PFD is enabled so that it sees both first edges (see case 1 of the second review).
     - Covered: logic testbench enable-order case, and the model's close-phase sweep at every
       corner.
   * - DR-10
     - A 2 us transistor loop leaves 0.5 us to measure, where modulator noise gives 9.7 ppm rms of
       frequency error.
     - blocks the lock rows
     - 1.5 us to settle and 1.5 us of least-squares phase fit, and the CPU time is recorded.
     - The loop testbench prints the frequency error and its ngspice CPU time.
   * - DR-11
     - With R3 sized for 0.3 pF and 1 pF of varactor load the margin falls to 48.7 deg.
     - margin
     - C3 is at least three times the varactors' load on vctrl.
     - Partly covered: the vco_bands testbench prints the varactor load and the filter's C3 is
       sized from it. The model reads C3 from the netlist and adds the measured varactor load.
   * - DR-12
     - The 5 ns modulus budget was not derived from the 2/3 cells' sampling instants.
     - can break counting
     - The divider testbench switches the modulus every cycle through kasdeg_levelup as the
       logic drives it.
     - The div testbench (divider_counts).

Second review
-------------

These cases concern the lock sequence, the lock detector and the pump's comparators.

.. list-table::
   :header-rows: 1
   :widths: 6 40 32 22

   * - case
     - failing case
     - rule
     - status
   * - 1
     - The PFD enabled by a ref_clk flop on edge k+1 misses that edge. It sees only the first
       divider edge, holds dn for about 7 ns (2.8 pC into 1.4 pF) and then pairs divider edge k+1
       with reference edge k+2, so the edge difference settles at one and lock is never declared.
     - The PFD is enabled on the falling reference edge between the release edge and the next, so
       it sees both first edges. The handoff is simulated once with the real enable and divider
       delays.
     - Covered: logic testbench enable-order case (PFD enabled on the falling edge with the release,
       first divider edge 1.5 ns after the next reference edge, model).
   * - 2
     - At cap wcs (W = 58 MHz, step 0.70 W) a 20 MHz step from mid-rail lies outside the 0.3 W hop
       window and more than 0.3 W from the neighbour, so a full search runs (about 9.4 us) while
       the relock row, judged only within 0.3 W, passes.
     - A hop stays in the band for any target within its usable control range, at least 0.4 W from
       mid-rail. Relock is judged on the worst 20 MHz step in that range with the sequencer acting.
     - Covered: model relock on the worst 20 MHz hop inside the window at every corner; logic
       testbench hops.
   * - 3
     - A band kept half a step (about 20 MHz) from the target locks about 0.25 V from mid-rail, at
       0.32 V with vdd = 1.14 V, below the 0.35 V comparator threshold, so loss of lock is raised in
       lock and auto relock repeats.
     - The window comparators sit at the ends of the pump's range, 0.25 and 0.95 V. A logic case
       locks midway between bands at low supply and requires lol to stay clear.
     - Covered: vcwin testbench (thresholds, and no trip at 0.32 V with vdd = 1.14 V) and the logic
       testbench's midway lock at the typical supply.
   * - 4
     - A hop to a neighbour that has no count, or only a 64-cycle count (31 MHz a count), can land
       up to 33 MHz away, beyond the band's reach, and lock wait has no timeout.
     - A hop steps directly only to a band that has a 256-cycle count from the latest search;
       otherwise that band is counted over 256 cycles first, or the search runs again.
     - Covered: logic testbench hop-to-neighbour case and ``tests/test_control.py`` hop decisions.
   * - 5
     - A lock-window flop that samples up or dn 0.9 ns after the reference edge misses a divider
       edge that leads, because both outputs are reset by then, so a large leading error keeps
       lock.
     - up is sampled 0.9 ns after the reference edge and dn 0.9 ns after the divider edge, and the
       two results are ORed. Both signs of phase error are tested.
     - Covered: lockwin testbench with kasdeg_pfd over phase errors of both signs, at typ, slow
       and fast. The window is 0.525 to 0.825 ns over the corners (schematic).
   * - 6
     - In lock the fdiv and reference edges coincide, so the Gray count sampled on the reference
       edge can read the old value and the edge difference stays at one, or alternates on a
       fractional channel.
     - The Gray count for lock detection is captured on the falling reference edge, about 4 ns from
       the fdiv edges in lock. A logic case skews the clocks both ways.
     - Covered: logic testbench with fdiv 2 ns early and late against ref_clk.

First loop review
-----------------

The first closed loop was reviewed by reading its netlists, testbenches and logs, by a clean-clone
run of the sign-off, by short block runs and by arithmetic on the later stages. Its fixes, and five
amendments to them, are in the architecture. A finding is marked covered only where its test or run
exists in this repository and was run. RV-2, RV-3, RV-10, RV-13 and RV-18 change the oscillator core;
all but RV-3 were made with the drawn cell.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - RV-1
     - The ten-cycle transistor run did not start in lock: the PFD was enabled while the reference
       was silent, vctrl was dragged from 0.69 to 0.12 V, and the run passed with the reference
       late as well as early.
     - lock rows not in force
     - The detector is held in reset from 1 ns to 1 ns before the first reference edge, the run
       fails unless vctrl there is within 10 mV of its preset, the correction is read on C1, and two
       runs put the reference 400 ps early and 400 ps late at the detector's inputs.
     - Covered: loop testbench, ``loop.count_errors`` and ``loop.sign_errors`` (rows
       lock_transistor_count and lock_transistor_sign); ``tests/test_step.py`` checks the start and
       sign tests.
   * - RV-2
     - Oscillator HBTs peak at 1.76 to 1.80 V in the top band, above the kit's 1.6 V.
     - device reliability
     - A level loop holds the swing (kasdeg_level), and the base bias moved to 0.88 of vddh.
     - Covered: vco_bands ``vce_peak_max_v`` over every band at every corner (row vco_hbt_soa), on
       the schematic; the extracted cell's edge bands in vco_core. Band steps are not covered
       (OR-7).
   * - RV-3
     - The varactor ladder runs off vdd, so pushing is -65 MHz/V against a Kvco of 113 MHz/V.
     - jitter and spurs
     - Ladder fed from the bias reference or filtered to about 1 us, with the core drawn.
     - Open: not made yet (pending as varactor_bias). vco_bands prints pushing on vdd and vddh.
   * - RV-4
     - Icp x R1 is 7.8% low at slow process, -40 C and 1.14 V.
     - bandwidth margin
     - Less PTAT share and a larger Vbe resistor in the pump reference of kasdeg_bias.
     - Covered: the pump's static current at the four crossings and the three corners, within
       -3.3% to +4.2% of typical (recorded in the failures notes, Bias); the bias testbench at
       every corner.
   * - RV-5
     - A 64-cycle count cannot resolve the fast corner's bands, so 4 to 6% of searches fail there.
     - blocks cold lock
     - Latency-corrected targets centred on half a count, decisions offset by 15 MHz, the chosen
       band and both neighbours over 256 cycles, reach register of 24 MHz.
     - Covered: model cold lock over 200 channels at every corner; ``tests/test_control.py`` runs
       N = 27.8812 on a band set with 31 MHz steps. The logic testbench has typical parameters only.
   * - RV-6
     - No hop window meets relock at slow with the preset at vdd/2.
     - blocks relock
     - Preset from the bias reference, latency-corrected counts, direct steps only to a counted
       neighbour, comparator trip of 128 cycles.
     - Covered: model relock on the worst hop to a window edge at every corner; logic testbench
       hop cases.
   * - RV-7
     - Two oscillator points a band make the model 12% low mid-band and 48% high near the ends.
     - model passes a failing lock point
     - Eight control voltages a band, monotonic interpolation, local slope at each lock point.
     - Covered: the model testbench fits eight points a band and takes the local slope at every lock
       point; ``tests/test_model_params.py``.
   * - RV-8
     - The agreement rows could not fail, since the peak of a phase step is the step itself.
     - model unchecked
     - The residue is removed, settling is taken to 5% of the step, and the peak is the overshoot of
       opposite sign with its first zero crossing.
     - Covered: loop testbench, ``loop.settle_err_pct`` and ``loop.peak_err_pct``;
       ``tests/test_step.py``.
   * - RV-9
     - A 400 uA pump default leaves 48 deg at the highest-gain lock points.
     - blocks bandwidth and margin
     - The icp register resets to code 2, and the model reads that value from the RTL.
     - Covered: logic testbench register case; ``tests/test_control.py``.
   * - RV-10
     - The band set has about 1% of range margin before layout.
     - blocks coverage once drawn
     - Span kept, fixed MIM retrimmed after extraction (RV-18), with the core drawn.
     - Run: drawn_coverage on the extracted cell at every corner (vco_core). The extraction takes
       the span from about 550 MHz (schematic) to 477 MHz at typ, so the slow top edge misses by
       42 MHz before any retrim; the row is pending.
   * - RV-11
     - The settling run's oscillator was fitted while its amplitude grew, its vctrl lacked the
       varactor load, and pfd_cp used a fixed gain and load at every corner.
     - figures not from the corner
     - Fit after the amplitude settles, load vctrl as the analog top does, measure Kvco and the
       varactor load inside pfd_cp.
     - Covered: loop testbench presets and settling run; pfd_cp at every corner (row
       reference_spur_corners).
   * - RV-12
     - The whole transistor deck's operating point failed at slow, and the divider testbench counted
       only 8 and 14 periods.
     - lock and divider rows without a value
     - The whole deck powers up from zero supplies with the oscillator kicked after the bias
       settles; the divider is released after a measured oscillator start.
     - Covered: loop and div testbenches at every corner.
   * - RV-13
     - The coil sets 85% of the tank's loss, so \|Req\| over Rp misses at slow.
     - blocks cell_req_margin
     - A 2.5 nH coil at Q 11 and a 4 mA tail, with the level loop idle at the operating point.
     - Covered: cell_ac at every corner with the level loop on the cell (row cell_req_margin), on
       the schematic.
   * - RV-14
     - The transistor divider's first edge comes 5.2 to 5.5 ns after release, so closing on a
       reference edge leaves 2.5 ns of error and lol is raised on every cold lock.
     - lol on every cold lock
     - The release comes from a falling-edge flop, 4 ns after the reference edge, and the
       lock-window and comparator conditions of lol are blanked for 127 cycles after loop close. The
       model's and the settling run's dividers take the measured delay.
     - Covered: logic testbench right-band case (no lol over 100 us); div testbench prints
       ``release_delay_ns`` at every corner.
   * - RV-15
     - Lock points at slow sit where a band's slope is low, below the 1.4 MHz bandwidth.
     - blocks bandwidth at slow
     - The pump preset holds vctrl at 0.52 V from a copy of the pump reference in rppd.
     - Covered: preset testbench; the model testbench prints the search point and where the bands'
       slope is highest at each corner.
   * - RV-16
     - An in-window hop at slow tripped the 0.95 V comparator for 49 cycles.
     - false lol
     - A comparator trip must last 128 cycles, and the hop window resets to 12.7 MHz.
     - Covered: logic testbench hops to the window's edge with the count's rounding both ways
       (typical parameters); model relock at every corner.
   * - RV-17
     - The agreement rows still passed a model 30% high in loop gain.
     - model error can pass
     - Each error is max(m/t, t/m) - 1, and two recorded model-only runs show the rows' reach.
     - Covered: ``make agreement-reach`` (model at 1.3 times the gain and at 0.7 times C1).
   * - RV-18
     - A 60 MHz margin at each edge costs more than it buys.
     - rule that breaks the loop's rows
     - Keep the span and retrim the fixed MIM after extraction.
     - Open: vco_bands prints both edge margins, on the schematic and on the extracted cell; the
       retrim from the extraction is not made (see RV-10).

Review of the as-built changes
------------------------------

The changes made while the logic, the model and the new pump circuits were built (release from a
falling-edge flop 4 ns after the reference edge, the register map, the preset from the bias
reference, the DAC's word timing and its -63 to +63 range, the comparators' input filter, the
lock-window flop from kit delay gates and the 12.7 MHz hop window) were reviewed once more, with
the requirements and the amended plan only, by reading and arithmetic. None of the findings below is
fixed yet, and each stands on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 40 12 24 18

   * - id
     - failing case
     - severity
     - fix proposed
     - status
   * - AR-1
     - The symmetric 12.7 MHz hop window leaves gaps between bands (14.6 MHz at a 40 MHz step). A
       channel 2 MHz below a band's count that hops 20 MHz up lands 14.1 MHz or more from that count
       and 18 MHz or more from the neighbour's, so a new search runs (8.2 us) although both channels
       lock in the same band. The relock row is judged only on steps inside the window.
     - relock row, hop function
     - Stay in the band while it is the nearest of the three counted bands; per-side limits set by
       the room to each comparator; judge relock on every 20 MHz step between channels of one band.
     - Open.
   * - AR-2
     - The loop closes with a 1.25 to 1.43 ns phase error, a 0.62 V step across R1, so vctrl reaches
       0.96 V at slow (1.07 V with the kept band 23.9 MHz low) for 10 to 20 cycles. The offset also
       moves with the reference's duty cycle (0.45 to 2.2 ns at 40 to 60%).
     - cold lock, model coverage
     - Enable the PFD after the first divider edge and load a first modulus that puts the second
       edge on a reference edge; specify the reference's duty cycle; fit the pump above 0.95 V.
     - Open.
   * - AR-3
     - Loss of lock cannot be cleared through the register port, dacgain drives nothing, and
       lockcfg holds only the reach.
     - lol function, registers
     - Write-one-to-clear bits; mark dacgain reserved until the trim is wired.
     - The first part does not apply: writing 1 to bit 1 of status (0x8) clears lol (doc/logic.md),
       which the list of changes given to the review left out. dacgain and lockcfg stand as found.
   * - AR-4
     - Only pump code 2 meets the loop rows (code 1 crosses at 1.15 MHz at slow, code 3 leaves 47
       deg at the highest-gain points).
     - datasheet
     - State that code 2 is the only qualified code.
     - Open, for the datasheet.
   * - AR-5
     - At fast the lock window is about 0.42 to 0.50 ns, hops are not blanked, and a full-window
       hop plus the modulator's residue sets the flag in 8 of 16 cycles on 6 to 98% of hops.
     - lol at fast
     - Blank the lock-window condition after every channel change; set the window in oscillator
       periods.
     - Open.
   * - AR-6
     - The DAC word has 2 oscillator periods (0.56 ns) from the fdiv edge to the DAC's latch, which
       no constraint checks, so a late word can charge a wrong magnitude or sign.
     - jitter, fractional spur
     - Register the word one fdiv cycle early; constrain dac[6:0] and p[3:0] against fdiv in the
       flow.
     - Open.
   * - AR-7
     - The comparators' input filters load vctrl and the model leaves them out; at slow the crossing
       falls from 1.64 to 1.56 MHz, and at 0.85 of the slow Kvco to 1.36 MHz.
     - bandwidth at slow, agreement
     - One buffered copy of vctrl for both comparators, or the branches in the model.
     - Open.

Review of the lock-detection and lock-window changes
----------------------------------------------------

Two changes were reviewed with the requirements and the plan only, by reading and arithmetic: a
first fix for a divider released a reference cycle late (a clean phase with the edge difference at
one was retried once as a failed search and then raised err), and the lock-window flop's one-shot
sampling delays. The lock detection was changed after this review to take the difference as a
baseline instead.

.. list-table::
   :header-rows: 1
   :widths: 6 40 12 24 18

   * - id
     - failing case
     - severity
     - fix proposed
     - status
   * - LD-1
     - With the divider released a reference cycle late the loop is locked on the right channel
       and only the count is offset. A retry repeats the same release timing, so the first fix
       ended in err with the pump in preset.
     - blocks lock
     - Take the difference after 256 clean cycles as a baseline and judge lock and loss of lock
       against it.
     - Fixed. Covered by the logic bench case late_release (releases 3 and 7 ns late lock with one
       search and no flag) and the pytest case of the copy against the RTL with the release a
       cycle late.
   * - LD-2
     - Where the retry does clear the offset, it costs a second search and cold lock misses 15 us.
     - cold lock
     - As LD-1.
     - Fixed with LD-1.
   * - LD-3
     - The retry flag is shared with the search's own retry and clears only when enable falls, so
       a search failure after a relock goes straight to err.
     - blocks relock
     - Re-arm the retry when lock is declared, and keep retried as a sticky status bit.
     - Open for the search's retry. The offset no longer uses it.
   * - LD-4
     - A recharge PMOS driven from fdiv itself would lose the divider side's sample at slow,
       because fdiv is high for about 1.1 ns.
     - silent failure at slow
     - Drive the recharge from the start flop.
     - Does not apply to the cell as built, whose PMOS follows the start flop. The lockwin bench
       still drives fb at half duty; 1.05 ns divider pulses were run in a hand deck only.
   * - LD-5
     - About 0.7 ns of the window is the RC, which moves with the passives' corner apart from the
       transistors'. Slow transistors with high passives or fast transistors with low passives
       leave about 60 ps of margin before temperature and set-up time.
     - lock window
     - Run the lockwin bench at the crossings of passives against transistors and centre the
       window between the limits.
     - Open, with the crossings on the pending list.
   * - LD-6
     - Every re-close of the loop restarts the count, so every lock wait can meet LD-1.
     - blocks relock
     - Baseline at every lock wait.
     - Fixed with LD-1: the baseline is taken once each loop close.
   * - LD-7
     - An err from the offset could not be told from a failed search, and the plan still describes
       the sampling delay as a delayed reference.
     - cosmetic
     - A cause field in status, or no err from the offset.
     - The offset no longer raises err. The plan's wording is outside this repository.


Review of the amended oscillator
--------------------------------

The oscillator was changed for the larger coil, the 4 mA tail and the level loop before it was
drawn. A fresh reviewer was given the requirements, the plan with its reviews and the amendment with
the cell, level-loop, oscillator and coil netlists (not the varactors, which a fixed stand-in
replaced), and ran short decks of its own at the three corners.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - OR-1
     - With the varactor slices 18% larger, a linear loop model of the built filter at 300 uA
       gives 2.57 to 2.74 MHz and 47.9 to 49.1 deg at the highest slopes, while the slow corner's
       lowest slope only reaches 1.26 MHz.
     - blocks loop_bandwidth and phase_margin
     - The slices went back to 7.3 um, for a Kvco near the first loop's.
     - Model bench bandwidth and margin at every lock point and corner.
   * - OR-2
     - The band set measured before the last change scales to 3.596 GHz at the slow top edge.
     - blocks vco_high_edge
     - C19 recentred from runs at the corners; vco_bands prints both edge margins.
     - vco_bands at every corner, and drawn_coverage on the extracted cell.
   * - OR-3
     - The 0.88 base divider leaves 0.33 to 0.43 V of DC Vcb, and at the held swing band 0's peak
       Vcb falls to +0.03 V at typ and fast (-0.13 V during a band step at fast).
     - saturation margin
     - A lower swing setpoint with the divider chosen for both Vcb and Vce at fast.
     - Open: vco_bands prints core_vcb_min_v, which no row holds.
   * - OR-4
     - The level loop's input noise (43 nV/rtHz at typ, 67 at slow at 1 MHz, .noise) sets the
       swing, and the swing moves the frequency by 156 MHz/V (typ, loop open), which gives about
       -106.5 dBc/Hz at 1 MHz against the plan's -115 dBc/Hz.
     - oscillator noise budget
     - Hold trim once a band settles, or narrow the level loop well below 2 MHz.
     - Open. The model's noise estimate takes .noise over the whole oscillator, level loop
       included, but this path was not checked apart.
   * - OR-5
     - The level loop is not idle at rest: at slow it takes the tail from 3.985 to 3.669 mA, and
       cell_ac ran the cell without it.
     - halves the start-up margin's reserve
     - cell_ac now has the level loop on the cell.
     - cell_ac at every corner (row cell_req_margin).
   * - OR-6
     - Every on bit's pull-downs load the bank's shared mid divider, so mid is 0.26 to 0.28 V with
       one bit on and 0.10 V with four, and at fast, code 7, an off drain swings to -0.108 V.
     - bank Q and linearity
     - Bias each bit's off drains from its own inverted control or a buffered 0.6 V.
     - Open.
   * - OR-7
     - A band step out of code 0 pulls ct down 0.27 to 0.30 V for a few ns, and HBT Vce peaks at
       1.65 V (core) and 1.67 V (follower) for 0 to 8 at fast.
     - vce_max on the search's first step
     - Slower bank gate edges, or a search that does not start from code 0.
     - Open: vco_hbt_soa measures settled cycles only.

Review of the drawn oscillator and the refitted loop
----------------------------------------------------

The drawn oscillator, the level loop and the loop around them were reviewed by reading the
netlists, testbenches, pending list and CI's logs, by short single-thread runs of the oscillator
(fast band 0 at 0.4 V, typ band 8 at 0.6 V at two steps and with the whole deck's options, an AC
deck of the core alone), by a clean-clone CI run, and by running the loop model's command line on
channels and hop sequences that the project has never seen. The figures in the last column are
from single-bench runs on the schematic unless a sign-off run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - OSC-1
     - The level loop has one slow pole (R20 into the tail gate's 2 pF, about 8 MHz) and crosses
       over at about 45 MHz among the sense node's, the mirror's and the envelope's poles. At fast,
       band 0, 0.4 V it swings 2.2 times its held value at 5 ns and is within 1% only after about
       65 ns, and HBT Vce reaches 1.79 V in the first 20 ns, which the row's last 20 cycles never
       see.
     - sign-off time, Vce at start and band steps
     - The loop was redesigned: a 1.4 ns peak detector, a replica reference on ct that ramps
       through 2 kohm into 2.4 pF, a two-stage error amplifier, a pull limit from a PTAT current
       and a dead zone at zero swing. A tail set per band during the band search was not built.
     - Partly met. vco_bands prints the swing's settling (22.5, 24.5, 24.1 ns at typ, slow, fast),
       its overshoot (2.9, 1.8, 10.45%) and Vce over the whole run with band steps out of codes 0
       and 15 (1.593, 1.620, 1.642 V), so the overshoot at fast and Vce at slow and fast miss.
       The benches start the loop's reference 0.3 to 0.5 V low by an .ic, which no device sets.
       From zero supplies the loop did not start from full pull, so the swing overshot 48 to
       115% and settled to 1% only 134 to 160 ns after the kick (Design failures, Oscillator).
       The step out of code 0 moves ct by about 40 mV within a nanosecond through the bank's
       bottom plates, which no level loop can follow. A latch that holds the reference low from
       power-up, with a start device for the PTAT cell, is drawn. With its trip point 90 to 200 mV
       under the held trim it lets go before the kick, and the whole deck's swing rises without
       overshoot (under 0.1%) and settles to 1% 43 to 71 ns after the kick in band 8 (fast, slow),
       so the loop bench releases its divider at 220 instead of 320 ns. The benches guess its
       latch released in their operating points. Open on the pending list (vco_hbt_soa,
       review_drawn_oscillator).
   * - OSC-2
     - cell_ac took Ceq as the biased copy less an unbiased one, the bias-dependent part only
       (-58.4 against 6.3 fF at typ), and took the magnitude of the cell's figure only.
     - the row's figure does not mean what the specification says
     - The core alone (bank, fixed MIM and mid divider left out of the bench's copy), Im(Y)/omega at
       the lowest band's frequency, the cell at the tail it runs with and a cross-coupled npn13G2
       pair at equal abs(Req) and equal base DC; the bias-dependent part is printed apart.
     - Covered: tests/test_cell_ac.py (50 fF floating, 40 fF a side, an inductor's sign); cell_ac
       at every corner gives 0.266, 1.25 and 1.42, so the row stays unmet at slow and fast.
   * - OSC-3
     - The whole deck integrated with xmu 0.4 and trtol 0.25 and the oscillator decks with trap at
       5.6 ps; typ band 8 at 0.6 V read +2,520 ppm and -1,240 ppm against trap at 2.8 ps, which
       explains most of the ten-cycle runs' start offset.
     - every frequency figure carries a setting-dependent error
     - Every oscillator deck and the whole deck integrate by trap at xmu 0.5 with a 5.6 ps ceiling
       (the whole deck sets xtrtol, because ngspice lowers trtol where XSPICE devices are present);
       stated frequencies are corrected for trap's step error, and the start frequency is read
       after the swing has settled.
     - Covered: tests/test_measure.py (the correction); step_error_ppm at typ from a run at
       2.8 ps in vco_bands (6.8), model (7.8) and pfd_cp (7.9); loop.start_ppm -9.0, +27.3 and
       -32.5 ppm (typ, slow, fast) in the clean-clone sign-off run of b63ad6f.
   * - OSC-5
     - The noise estimate kicks only the tank, so noise on the tail's gate that moves the frequency
       through the bias-dependent Ceq is not counted.
     - jitter and figure of merit
     - A tail term: df/dI from two settled runs with plus and minus 1 uA into the gate, times the
       gate's noise from .noise of the level and bias cells, through the loop like the other
       sources.
     - Covered: tests/test_noise.py; model.jitter_tail_ps is 0.049, 0.112 and 0.046 ps (typ,
       slow, fast) in the clean-clone sign-off run of b63ad6f, counted in model.jitter_ps. The slope measured is 1.7 to 8.5 MHz/mA, not the
       20 to 30 MHz/mA estimated, but the lowest band reaches -110.7 dBc/Hz at 1 MHz at typ in a
       scratch run, which the estimate's channel does not see.
   * - PU-1
     - The whole deck powered up three times a corner for 400 ns, and its oscillator started from
       numerical noise about 200 ns before the kick, so the start run took 64 CPU minutes at typ.
     - the loop bench cannot finish inside CI's time
     - One power-up carries the start and both phase steps (ngspice's stop, alter and resume), the
       kick comes at 75 ns, once the slow corner's bias is up, the divider is released once the
       power-up's swing has settled (320 ns, and 220 ns since the level loop's reference hold), and
       the deck integrates by the oscillator decks' rule.
     - Partly met. The loop bench prints the CPU of its parts and the swing before the kick; it
       took 68.5 and 62.0 CPU minutes at typ and slow in the clean-clone sign-off run of b63ad6f,
       whose wall time was still over 80 minutes, and 51.7 and 50.0 with the release at 220 ns in
       the run of 85ffd98 (83.2 minutes of wall time). Holding the oscillator off until the bias
       has settled is not built (it starts by itself at about 45 ns).
   * - RV-3
     - The varactor ladder runs off vdd: pushing on vdd is -88.6 MHz/V against a Kvco of
       111 MHz/V at typ.
     - supply pushing and ripple spur
     - Two references on vddh were tried. The first cut pushing on vdd to +2.9 MHz/V, but its top
       tap carried about 142 nV/rtHz at 1 MHz. The second was quiet (16 nV/rtHz) but moved pushing
       to vddh (-28 MHz/V). Neither was taken.
     - Open on the pending list (varactor_bias); vco_bands prints pushing on vdd and vddh.
   * - HOP-1
     - The relock row is judged on hops to the hop window's edge only; of 50 hops of 2 to 25 MHz
       through the model at typ, 8 ran a full band search (10.2 to 10.6 us), three of them ending in
       the band they started in.
     - the relock row reads met where the specification's case misses
     - A hop rule with no gap between bands' windows, and relock judged on at least 200 random hops
       of at most 20 MHz with the number that searched printed.
     - Open on the pending list (review_as_built, AR-1).
   * - OSC-6
     - Drawn cell, slow: top channels fail cold lock, bandwidth under 1.4 MHz below them.
       Search's step from code 0 to 8 passes 1.6 V Vce at typ. Warming can leave vctrl's window.
     - lock, Vce
     - None yet.
     - Open (drawn_coverage, vco_hbt_soa).

Review of the loop's agreement and the sign-off's cost
------------------------------------------------------

The loop as built at c41f104 was reviewed by reading the pump, the settling deck, the phase-step
measurement and the model's fit, by single-thread runs at the fast corner, by a clean-clone CI run
on another machine of the same kind and by counting the extracted cell's devices. The agreement
findings (AG-1 to AG-5) belong to the pump's loops and stand on the pending list under the rows they
move. The cost findings are below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - CPU-1
     - The drawn cell extracts to one device a finger (226 sg13_lv_nmos against 18 instances in the
       schematic), 140 of them in the tail and the two follower sinks, so the extraction costs
       about twice the schematic's CPU.
     - keeps the extraction out of the loop's benches
     - Draw the tail and the sinks with few wide fingers and let the schematic follow.
     - Open. Tried on a copy of d22e8d1 and not taken: drawn in 8 and 6 wide fingers the cell
       passed DRC, LVS and its layout fault and extracted to 106 sg13_lv_nmos, but the kit's model
       sets the current density by the finger's width, so the tail carried 7.26 mA in place of 4.27
       and each sink 2.35 in place of 1.60 at typ beside the 5 um fingers of their mirror, and
       vco_bands found no operating point (Design failures, Oscillator cell layout). It waits for
       the mirror drawn at its outputs' finger width with the bias to match.
   * - CPU-2
     - On another machine of this kind the clean-clone CI of c41f104 ran each bench at about twice
       the CPU of the developers' run of 85ffd98 and ended after 155 minutes (833 CPU minutes) with
       the model bench and the divider bench at fast cut by their time limits.
     - every landing on a slower or smaller machine
     - Bring the sign-off's CPU down bench by bench (CPU-3 and the loop bench's start below), and
       keep every bench's time limit at least 2.5 times its wall time.
     - Partly met. The clean-clone run of dddb358 took 78.4 minutes of wall time and 327 of CPU
       (4cc95d5: 88.4 and 371; 85ffd98: 465 of CPU); its CPU by bench and corner is in the README.
       pfd_cp's lock run now starts at the lock voltage (2.3 to 2.8 CPU minutes against 3.3 to 3.9),
       the loop model's own figures take 1.1 to 1.2 CPU minutes a corner (5.0 before, every figure
       the same to the bit), and every bench's time limit is at least 2.5 times its wall time in that
       run. The settling run (8.2 to 9.1) and vco_bands (10.3 to 11.6) kept their cost, because a
       half-rate behavioural oscillator and shorter vco_bands runs moved their figures (Design
       failures, Loop bring-up and Oscillator). ci_time stays on the pending list while it is over
       its budget.
   * - CPU-3
     - The divider bench, the model's oscillator fit, the model's divider release deck and pfd_cp's
       oscillator decks each pay an oscillator start of their own: the divider bench took 19 to 21
       CPU minutes a corner and the oscillator fit 27 to 37.
     - sign-off time
     - The divider is driven by sines standing in for the followers (top band plus 3%, the
       smallest held swing less 5%, the followers' output resistance and the buffer's load), and
       vco_bands fails when the cell's swing falls below that drive. The oscillator's curves come
       from the tank equation with the bank and varactor from one AC deck and the coil and swing
       terms from stepped runs of bands 0, 8 and 15, checked against held-out runs of bands 4 and
       11. pfd_cp takes its gain from one stepped transient.
     - Covered: div at every corner (3.8 to 4.4 CPU minutes a corner in single-bench runs, 0 wrong
       periods of 18, 6 of 19 with a modulus bit held); tests/test_divider.py (drive check);
       tests/test_tank_fit.py (a synthetic tank, a doubled bank step, a reversed varactor slope);
       model.osc_fit_error_ppm at every corner (+153, +231 and +269 ppm in single-bench runs, pending
       as osc_fit_error).

Review of the verification amendment
------------------------------------

The changes above, the whole deck's start from its own power-up and the noise estimate's kick pair
were given to a fresh reviewer with the specification and the plan only, as a written amendment,
and reviewed by reading and arithmetic. The reviewer did not see the benches or their figures
beyond the amendment's text.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - AM-1
     - Trap at 5.6 ps runs the tank 991 to 1,651 ppm slow over 3.1 to 4.0 GHz, so a stated step
       error of 7.5 ppm cannot be the raw error of a 5.6 ps run.
     - every frequency of the fit
     - None needed. The fit's transients, like every oscillator figure, are corrected for trap's
       error at 50 steps a cycle (OSC-3), and 7.5 ppm is what stays against a run at 2.8 ps.
     - Covered: tests/test_measure.py (the correction); model.step_error_ppm at typ.
   * - AM-2
     - An Aitken extrapolation over three 5.5 ns windows is exact only for one real exponential;
       on a ringing residual (damping 0.59, 25 ns period) it was never closer than the last window
       alone and reached 12.7 times the first window's residual at one phase.
     - the fitted L, fixed capacitance and swing ratio
     - Read each hold later or fit a damped sinusoid over more windows, and keep Aitken only where
       it agrees.
     - Open, on the pending list (osc_fit_error). The held-out runs bound the whole error at +153
       to +269 ppm.
   * - AM-3
     - With the preset switch on the filter's input only, C1 charges through R1 (348 ns) and is
       about half charged at the release, so vctrl falls about 0.24 V when the preset opens.
     - lock_transistor_count and lock_transistor_sign
     - None needed. Both ends of R1 are held at the preset until the release (the hold on the zero
       node), and C1's inner node starts at the preset by .ic.
     - Covered: the ten-cycle runs' start (loop.start_ppm) at every corner.
   * - AM-4
     - The fit's 10% slope bound is wider than the bandwidth row's headroom at fast (2.41 against
       2.6 MHz at band 9, N = 28.8), and the held-out bands 4 and 11 are not the lock points that
       set the rows.
     - loop_bandwidth at fast
     - A slope bound of about 4% and held-out runs at each corner's limiting lock points.
     - Open, on the pending list (osc_fit_error).
   * - AM-5
     - The whole deck's swing settles 37, 46 and 31.5 ns after the kick (typ, slow, fast), over the
       oscillator's 25 ns budget, and the slow figure was taken in band 8, not the lock band.
     - the correction's reading at 69.5 ns
     - Print the swing's settling in each corner's own lock band and fail when it is late. The 25
       ns budget is the oscillator bench's (vco_bands, 22.8 to 24.5 ns); the whole deck's start
       includes the level loop's start from the power-up's state.
     - Covered in part: the loop bench prints swing_settled_ns in its lock band at every corner
       and fails when the swing has not settled before the correction's reading.
   * - AM-6
     - The release delay is measured at band 8's frequency, 3.33 GHz at slow and 3.66 GHz at fast,
       not the loop's 3.45 to 3.60 GHz, so a delay in ns would be off by 0.07 to 0.32 ns.
     - the model's first divider edge
     - None needed for the model, which stores the delay in oscillator periods (release periods
       for moduli 16 and 28) and scales it with its own period.
     - Covered: model.release_periods_28 at every corner.
   * - AM-7
     - The amendment's CPU figures cannot reach 200 CPU minutes: the best case by its own numbers is
       about 262.
     - ci_time
     - Measure every bench at every corner and sum against the budget.
     - Open, on the pending list (ci_time); the clean-clone run's CPU by bench is in the README.
   * - AM-8
     - pfd_cp's gain reads 1.1 to 1.4% low because its second window starts 20 ns after the
       control step, so the spur reads about 0.1 dB low.
     - a known bias in a transistor figure
     - Lengthen the run so the second window starts about 48 ns after the step.
     - Open, noted; the reference spur rows are pending for the pump's oscillation.
