Design review
=============

The plan was reviewed twice before the circuits were designed, by reading and arithmetic only. Each
finding below is a failing case that the reviewers worked through, with the fix that the design
carries. A finding is marked covered only where the test or run named beside it exists in this
repository and runs. Where the part it concerns is not built yet, the rule is recorded here and the
finding stands on the pending list (``signoff/pending``) until the part and its test exist.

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
     - Not covered: the band search and the model are not built yet.
   * - DR-2
     - A loop railed 2,500 ppm high differs by 0.16 count in a 64-cycle window, so lock is declared
       and loss of lock never fires.
     - blocks lock
     - Lock needs a clear lock-window flag for 256 cycles and a running reference-minus-divider edge
       difference of zero; loss of lock on a difference of two, repeated wide phase errors or the
       control-voltage comparators.
     - Not covered: the lock detector is not built yet.
   * - DR-3
     - Hops judged by channel distance walk off the band (a -20 MHz hop from 15 MHz below mid lands
       3.6 MHz outside it), and the hop register's unit was 1.9 kHz.
     - blocks relock
     - Hops are judged against the band's measured mid-rail frequency, and the hop register counts
       2^16 channel-word steps. See also case 2 of the second review.
     - Not covered: the hop rule is not built yet.
   * - DR-4
     - A beta multiplier makes Icp x R1 1.36 times nominal at the slow corner and 0.77 at the fast
       one, so bandwidth and margin leave their limits.
     - blocks bandwidth and margin
     - The pump's reference is a Vbe plus delta-Vbe current on rppd of the filter's R1 geometry, and
       the varactor slices hold Kvco within 20%.
     - Partly covered: the bias testbench prints Icp x R1 at every corner. The model's bandwidth
       and margin sweep is not built yet.
   * - DR-5
     - The cancellation word held one oscillator period while the MASH 1-1 error spans -1 to +1,
       so a quarter of the cycles clipped.
     - blocks jitter
     - The residue is a signed word of -64 to +64 steps, taken from acc2 quantised before the
       difference.
     - Partly covered: ``tests/test_mash.py`` checks the RTL against its bit-exact model and that
       the residue reaches both ends without leaving the word. The DAC and the model's jitter run
       are not built yet.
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
     - Partly covered: the modulator is pipelined and checked in ``tests/test_mash.py``. The
       handshake, the flow rows and the gate-level case are not built yet.
   * - DR-9
     - Closing on the free-running divider's phase leaves up to 8 ns of error, which rails the
       control voltage and makes 17 to 26% of cold locks miss 15 us.
     - blocks cold lock
     - The divider is held in reset with the modulus loaded, released on a reference edge, and the
       PFD is enabled so that it sees both first edges (see case 1 of the second review).
     - Not covered: the sequencer is not built yet. The loop testbench starts from a released
       divider with 400 ps of phase error.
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
       sized from it. The model does not exist yet.
   * - DR-12
     - The 5 ns modulus budget was not derived from the 2/3 cells' sampling instants.
     - can break counting
     - The divider testbench switches the modulus every cycle through kasdeg_levelup as the
       logic drives it.
     - The div testbench (divider_counts).

Second review
-------------

These cases concern the lock sequence, the lock detector and the pump's comparators, none of which
is built yet. Each rule below is part of that design, and each case is on the pending list.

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
     - Not built yet.
   * - 2
     - At cap wcs (W = 58 MHz, step 0.70 W) a 20 MHz step from mid-rail lies outside the 0.3 W hop
       window and more than 0.3 W from the neighbour, so a full search runs (about 9.4 us) while
       the relock row, judged only within 0.3 W, passes.
     - A hop stays in the band for any target within its usable control range, at least 0.4 W from
       mid-rail. Relock is judged on the worst 20 MHz step in that range with the sequencer acting.
     - Not built yet.
   * - 3
     - A band kept half a step (about 20 MHz) from the target locks about 0.25 V from mid-rail, at
       0.32 V with vdd = 1.14 V, below the 0.35 V comparator threshold, so loss of lock is raised in
       lock and auto relock repeats.
     - The window comparators sit at the ends of the pump's range, 0.25 and 0.95 V. A logic case
       locks midway between bands at low supply and requires lol to stay clear.
     - Not built yet.
   * - 4
     - A hop to a neighbour that has no count, or only a 64-cycle count (31 MHz a count), can land
       up to 33 MHz away, beyond the band's reach, and lock wait has no timeout.
     - A hop steps directly only to a band that has a 256-cycle count from the latest search;
       otherwise that band is counted over 256 cycles first, or the search runs again.
     - Not built yet.
   * - 5
     - A lock-window flop that samples up or dn 0.9 ns after the reference edge misses a divider
       edge that leads, because both outputs are reset by then, so a large leading error keeps
       lock.
     - up is sampled 0.9 ns after the reference edge and dn 0.9 ns after the divider edge, and the
       two results are ORed. Both signs of phase error are tested.
     - Not built yet.
   * - 6
     - In lock the fdiv and reference edges coincide, so the Gray count sampled on the reference
       edge can read the old value and the edge difference stays at one, or alternates on a
       fractional channel.
     - The Gray count for lock detection is captured on the falling reference edge, about 4 ns from
       the fdiv edges in lock. A logic case skews the clocks both ways.
     - Not built yet.
