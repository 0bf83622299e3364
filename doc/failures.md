# Design failures

Each entry is a failure met while the design was built, with its cause and the fix. Figures are
from the schematic at the corner named.

## Bias

**Pump reference stuck at cold.** At the fast corner and at -40 C the Vbe plus delta-Vbe reference
sat at about 56 uA with both diodes barely conducting, and the start-up had already released
because its detector saw a valid level. The start took 1.29 us (fast) and 1.64 us (typical
process, -40 C). The zero-diode state of this bandgap is stable when the error amplifier is
symmetric. The second input device was made wider (5 um against 4 um), so that state pulls the
PMOS gates low and cannot hold. The start is now at most 0.25 us.

**Icp x R1 up 8% at 125 C.** The PTAT share of the reference was too large with the first R0 and,
after the fix above, with the amplifier's offset. R0 was lengthened from 6 um to 15 um and the
ib_cp output widened from 40 um to 46 um to restore 100 uA at the typical corner. The spread is now
4.5% over corners and temperature.

**Icp x R1 7.8% low at slow process and -40 C.** At ss, -40 C and 1.14 V the pump's static
current at 0.6 V times R1 was 3.153 V against 3.419 V at the typical corner. Less PTAT share alone
could not close it, because ss and ff at -40 C were 10.8% apart at the same temperature. R0 was
lengthened from 15 um to 22 um, the Vbe resistors from 44.6 um to 50 um, and the ib_cp output
widened from 46 um to 55.3 um. Over the three corners and the four crossings Icp x R1 now lies
within -3.3% and +4.2% of the typical value (pump operating point at each crossing, code 2).

**Bias testbench rang at the 1 ns step.** With the rebalanced reference at ss and -40 C, trap at
a 1 ns step rang from point to point on ib_cp (0.85% peak to peak), which the start check read as
a moving current. The testbench step is held at 0.25 ns.

## Output buffer

**Soft saturation at the slow corner.** With 70 ohm loads the conducting HBT reached 0.50 V of
forward base-collector bias at the 0.4 V input peak. The loads were cut to 60 ohm (0.42 V), and the
swing stays above 700 mV peak-to-peak.

## Oscillator

**DC latch of the degeneration pair.** The cross-coupled NMOS could hold one HBT off with its
emitter floating high, a second stable operating point. A 2 kohm bleed from each degeneration node
to the tail removes it.

**Weak negative resistance.** With plain capacitive degeneration |Req| was about 30 kohm, because
the HBT-to-NMOS transconductance ratio was about 4 and the HBT's fT is about 60 times the
oscillation frequency. A 0.8 pF MIM from each base to its degeneration node, with 20 ohm in each
emitter, brought |Req| to about 220 ohm.

**Oscillation at 7 GHz.** With no fixed tank capacitance the circuit ran near 7 GHz, rail to rail,
and stopped on a time step too small. A fixed 745 fF differential MIM in the bank sets the range.

**Start kick through the coil.** An initial imbalance across the tank drove 7.7 mA through the
coil's DC path and the operating point failed. The kick is now applied to a varactor gate.

**Coil coupling sign.** The mutual coupling of the two coil halves was entered with the wrong
orientation, which gave 0.67 nH instead of 2 nH differential. It was corrected.

**Band step too large.** The step over the band width was 0.70 at the typical corner, against
0.62. The bank unit was cut from 44 fF to 40 fF a side, giving 0.617.

**Drain and gate of the degeneration pair 1.5 to 1.6 V from the substrate.** The stack puts the
NMOS drains near 1.1 V with about 0.45 V of swing, and any level shift costs negative resistance.
The pair was moved into the kit's isolated p-well (isolbox) with its bulk on its own tail. The
worst terminal pair is now 0.90 V.

**Varactor gate 1.53 V from its bulk.** The top slice's gate sat at vdd plus the swing with the
bulk at ground, and lowering every bias flattened Kvco above 0.65 V. The slices' bulk went to vctrl
in a second isolated p-well, with the top slice biased at 1.15 V. The worst pair is now 1.24 V.

**Core Vce of 1.40 V at the fast corner.** The base bias divider was raised from 0.815 to 0.83 of
vddh, giving 1.37 V.

**Lowest band above 3.45 GHz at the fast corner (3.507 GHz).** The whole band set moves up about 6%
at the fast corner. The bank was widened by about 20% (binary MIMs of 5.65 to 16 um square, larger
switches) and the varactor slices enlarged by 25% to keep the step under 0.62 of the band width.
The lowest band is now at 3.411 GHz at the fast corner.

**Lowest band measured before it settled.** With little excess negative resistance in the lowest
band, 10 ns runs measured a growing oscillation (3.309 GHz against 3.328 GHz settled). The band
runs are now 14 ns with every varactor gate kicked in antiphase.

**|Req| over half the tank's parallel resistance at the slow corner (unmet).** The slow corner at
125 C needs |Req| at most 162 ohm and the cell gives 204 ohm (ratio 0.649). Attempts, each at the
lowest band: a 200 ohm emitter-to-drain level shift bypassed by 0.94 pF (|Req| 357 ohm, the tail
left saturation); 100 ohm with a 1 to 2.4 pF bypass (about 300 ohm); 130 ohm unbypassed (272 ohm,
Ceq +117 fF); a wider isolated pair of 90 to 150 um (184 to 209 ohm, Ceq +75 fF); a 3.6 mA tail
(204 ohm, ratio about 0.6); a 1.18 pF base-to-degeneration MIM with 3.6 mA and 90 um (174 ohm, but
Ceq +92 fF). The cell stays at 3 mA with ratio 0.649 at the slow corner and 0.559 at the typical
corner, so the row stays open.

**Ceq ratio above 0.5 at the slow and fast corners (unmet).** The cell's Ceq moves from +26 fF
(slow) through +4 fF (typical) to -23 fF (fast) against 14 to 21 fF for the cross-coupled pair of
equal |Req|. The emitter resistor (0 to 16.5 ohm) and the pair's width move all three corners
together, so no size brings |Ceq| under 7 to 10 fF at every corner. Best figures: 0.228 typical,
1.24 slow, 1.60 fast. Since the bank is part of the drawn cell, cell_ac takes the cell's Ceq as its
biased copy less an unbiased one, and the pair's in the same way. On that basis the cell gives
-37.4 fF against 8.4 fF for the pair at slow (ratio 4.47, single-bench run of 4a8d75a), because the
pair's unbiased capacitance, which the old figure counted, no longer adds to its side.

**|Req| over Rp at the slow corner, seventh attempt (met on the schematic).** The coil set 85% of
the tank's loss, so the coil went from 2 to 2.5 nH at the same Q of 11 (2.39 ohm a half, shunt
parasitics scaled by its area), and the tail from 3 to 4 mA with the pair kept at 60 um. The bank,
varactors and fixed MIM were rescaled to keep the band plan. In a single-bench run of cell_ac on the
schematic, with the level loop on the cell, the ratio is 0.455 at slow (0.435 without it).

**Kvco raised, then restored.** The varactor slices were first enlarged by 18% to lift the slow
corner's lowest bandwidth (Kvco 136 MHz/V at typ). The review of the amended oscillator showed that
this takes the highest-gain lock points to 2.57 to 2.74 MHz and under 50 deg, so the slices went
back to 7.3 um. The coil model keeps Q 11 at
every temperature, as the specification sets it.

**HBT Vce above 1.6 V with the larger tank.** With 4 mA and the 2.5 nH coil the swing grows to
about 0.55 V a side and the core's Vce to 1.75 V. A level loop (kasdeg_level) now holds the swing.
Its detector pair on the tank and a matched pair on ct feed an hv PMOS pair that pulls the tail's
gate down through 10 kohm. The base bias went from 0.83 to 0.88 of vddh so that Vcb keeps a
margin at the held swing. The first error pair (20 um, strong inversion) held band 0 at 0.39 V a
side and 1.61 V, so the pair was widened to 100 um and the detector's share lowered to 0.18 of ref.
The loop settles within about 40 ns, so the oscillator benches now run 60 ns a point.

**Divider miscounts at the top band with the held swing.** At 0.18 of ref the followers gave
1.13 Vpp differential at 3.81 GHz (typ, band 0), and the divider testbench counted 9 of 20 periods
wrong (single-bench run, schematic). Without the level loop it swung 1.85 Vpp, and at 0.22 of ref
1.33 Vpp, which counted all 20 right in a hand run of the same deck. The setpoint is now 0.22 of ref
(R1 and R3 15 kohm).

**Operating point lost with the level loop.** Three causes were found in turn. The hv PMOS pair's
wells on vddh made the typ operating point fail, so the wells went to the pair's source. The
antiphase .ic kick on the varactor gates failed the transient operating point, so the benches now
kick the tank with 1 mA for 200 ps instead. Removing the isolbox from the cell (Magic cannot
extract it) failed every operating point at slow, so the well's junctions came back on a tail port,
placed outside the drawn cell. A few decks at other supply offsets still failed, and the bench
runner now repeats such a deck with a 1 Tohm shunt on every node.

**Divider decks started the oscillator late.** The pseudo-transient operating point of 20 ns left
the tail's gate short of its value (10 kohm against about 2 pF), so the kick died and the divider saw
no clock for 20 ns. The pseudo-transient now runs 100 ns.

**Level loop rings at fast (open).** In the model bench's oscillator fit at fast, band 0 at 0.4 V
starts at 2.74 Vpp differential, dips to 0.85 Vpp at 15 ns and rings with a period of about 25 ns,
within 1% by 70 ns. The fit's settling test (2% between the last two quarters of 100 ns) read -2.0%
and stopped the model bench at fast (clean-clone sign-off run of 01ffac9). The loop needs more phase
margin (a zero at the tail's gate, or less gain at fast), and the start-up overshoot puts the HBTs
above 1.6 V for the first 10 ns after a start.

**Supply pushing (RV-3, open).** The varactor ladder still runs straight off vdd. Pushing on vdd was
-101 MHz/V at typ against a Kvco of 136 MHz/V with the larger slices (vco_bands, schematic). An RC of 1 us on the ladder needs about 50 pF at the
ladder's 20 uA, so the ladder must first move to a much higher resistance or to a reference.

**Level loop rings (redesigned, partly met).** The first level loop had one slow pole (R20 into the
tail gate, about 8 MHz) with its crossover among the sense node's, the mirror's and the envelope's
poles, so it overshot 2.2 times at fast and rang for about 65 ns. Attempts, each in single-bench
runs of vco_bands: a fast detector alone, started from the operating point (82% overshoot, Vce
1.85 V at fast band 0, because at 4 mA the swing grows an e-fold every 0.5 ns); a loop started at
full pull with a 20 uA limit (the kick died and the swing began only at 27 ns); a replica ramp with
a one-stage amplifier and a 10 uA limit (under 10% overshoot, but the swing crept 1.48 to 1.35 Vpp
over 15 ns); wide two-stage pairs (19 to 31%); the pull limit from a PMOS mirror, a degenerated
mirror or a switch and resistor (limits that move 0.7 to 0.95 from slow to fast, so either fast
started 8 to 10 ns late with 25 to 40% overshoot or slow band 0 sat at the limit at 1.65 to
1.71 V); a separate start branch or an overload clamp (rang, 30 to 58%). The loop now has a 1.4 ns
peak detector, a replica reference on ct that rises through 2 kohm into 2.4 pF, a two-stage error
amplifier and a pull limit from a PTAT current (7.6 uA at fast, 9.3 uA at slow), with a dead zone so
that nothing is pulled at zero swing (0.5 uA is left at slow). It settles within 1% in 22.5, 24.5
and 24.1 ns (typ, slow, fast) with 2.9, 1.8 and 10.45% overshoot, so the fast corner's band 0 at
0.95 V misses by 0.45%. Vce over the whole run, the band steps included, is 1.593, 1.620 and
1.642 V, so the step out of code 0 misses at slow and fast (the swing's transient after the step).
The benches start the loop from full pull with its reference 0.3 to 0.5 V low (an .ic without uic),
and no device sets that state yet. The next steps are a slower reference ramp or a lower set point,
which cost settling time and divider margin, or the tail set per band during the band search.

**HBT Vce after the band step out of code 0 (open).** When a bit switches on, its capacitors'
bottom plates fall from the bank's mid bias (about 0.6 V) to ground, which pulls ct down by about
40 mV within a nanosecond, and core and follower Vce jump by 35 to 40 mV, too fast for any level
loop. ct stays 25 to 30 mV lower in band 1 than in band 0. Since Vce moves only about 0.2 V for each
Vpp of swing, 1.6 V at slow and fast needs the band 0 swing 0.15 to 0.2 Vpp lower. Attempts on the
level loop alone, each in single-bench runs of vco_bands at fast and slow: a 150 fF lead capacitor
from the first stage to the tail's gate (settling 22.8 / 24.0 / 23.8 ns and overshoot 9.1 / 1.7 /
2.6% at fast / slow / typ, but Vce 1.629 and 1.618 V); a lower set point (fast Vce 1.619 to 1.629 V
with 11.4 to 11.7% overshoot, and the slow start tail below 4 mA); a slower reference ramp with a
lower set point and larger first-stage loads (Vce 1.594 V at fast with 4.8% overshoot, but bands 8
and 15 started late and were unsettled at 31 ns); an asymmetric pull (28% overshoot). None was
taken. The lasting fix is in the drawn cell, in how the bank's bottom plates are biased or switched.

**Swing overshoot at power-up (open).** The benches that start from an operating point hold the
level loop's reference low by an .ic, so the loop starts from full pull. From zero supplies nothing
holds it there: the reference follows ct up within about 5 ns, while the tail comes up with the bias
40 to 90 ns later at full current, and the loop's limited pull then takes over 100 ns to bring the
tail's gate down. In a deck of the oscillator and the bias alone, powered up over 10 ns with the kick
at 75 ns, the swing peaked at 2.68, 2.25 and 3.06 Vpp differential (typ, slow, fast) against 1.43,
1.52 and 1.42 Vpp settled (87, 48 and 115% overshoot) and came within 1% only at 222, 235 and
209 ns. The whole deck behaves alike, so its ten-cycle runs at slow and fast stopped because the
swing had not settled when the preset was corrected at 150 ns, and the loop bench now releases the
divider at 320 ns. The HBTs' Vce during this overshoot has not been measured. A reference that
cannot rise before the tail's gate is up, or a pull that is at its limit when the tail comes up, is
the fix to try.

**Swing overshoot at power-up, reference hold (drawn, operating point open).** A hold of ref from
power-up is drawn in the level loop. An hv NMOS (MH) and 3 kohm pull ref to about 0.9 V, where the
benches start it. The hold
is a latch: held rises with vddh through a 1 uA mirror and a 24 fF capacitor to vddh, an lv NMOS on
trim (MD, behind a cascode on ref_e) pulls it down once the tail's gate is up, and ref is let go
about 20 ns later through 0.45 Mohm into 54 fF. The delay node then keeps held low, so the loop's
own pull on trim cannot set the hold again, and every operating-point start finds it released.
In the first version (commit bd61930, MD 4 um and MH 10 um wide) vco_bands at fast gave the
README's figures except the swing's settling and overshoot, 23.9 ns and 10.1% against 24.1 ns and
10.5%, so both devices were made smaller. In the whole loop deck at fast (band 8, 0.6 V, supplies
ramped over 10 ns, kick at 75 ns, stopped at 250 ns) that version still overshot 84% (2.37 against
1.29 Vpp differential), settled to 1% 125 ns after the kick and put 1.80 V across the core HBTs,
because the pull limit's PTAT cell ran only about 100 ns after the ramp. Its 2 uA start current
charges the gate of M7 slowly, so the held reference gave no pull, the tail came up at full current
at about 40 ns and the oscillator started before the kick. A start device (MS, cut off by a copy of
the PTAT current into 430 kohm) now pulls pg down until the cell runs, about 15 ns after the ramp.
With it (commit 371cf52) the swing grew from the kick at full pull to 0.6 Vpp and then rose to
1.286 Vpp with no overshoot, and the core's Vce stayed at 1.56 V after the kick (1.61 V at 20 ns
of the ramp, before the bias is up). The hold let go only at about 150 ns, however, because MD's
trip point lay at the held trim itself (0.31 V at fast), so the swing settled to 1% 107 ns after
the kick. The whole-deck runs took 25 and 21 minutes of CPU. In vco_bands at fast the second
version's first operating point failed in every oscillator deck (33 retries against 8 with the
first version), so the bench ran over twice as long and was stopped by its 30-minute limit before it
printed a figure. In a hand deck of the oscillator and bias at fast, the first operating point
also fails with the second version and converges with MD back at 4 um, but not with MU at 0.25 uA
or MH at 10 um. MD was therefore widened, which also moves the trip below the held trim.

**Reference hold, trip point below the held trim (overshoot met, settling partly met).** MD is
4 um wide. At MU's current (1.2, 1.0 and 0.8 uA at fast, typ and slow) it trips at 0.24, 0.22 and
0.18 V, 90 to 200 mV below the held trim of 0.33, 0.35 and 0.38 V (operating point with ref forced
to 0.9 V, band 8 at 0.6 V). The whole loop deck was run from zero supplies ramped over 10 ns, with
band 8 at 0.6 V and the kick at 75 ns, and stopped at 250 ns (the loop testbench's deck with a plain
transient in place of its control section). held fell at 61, 59 and 64 ns and ref was let go at 77,
81 and 89 ns (fast, typ, slow). The swing then rose from below with no overshoot.

| Figure | Fast | Typ | Slow |
| --- | --- | --- | --- |
| Settled swing (Vpp differential) | 1.286 | 1.282 | 1.330 |
| Overshoot (%) | 0.03 | 0.05 | 0.05 |
| Within 1% after the kick (ns) | 42.5 | 57.2 | 71.2 |
| Earliest release (ns) | 161 | 176 | 190 |
| Core HBT Vce once the bias is up (V) | 1.559 | 1.529 | 1.561 |
| Follower HBT Vce once the bias is up (V) | 1.539 | 1.505 | 1.534 |
| CPU (minutes) | 20.7 | 17.7 | 17.3 |

The bias is taken as up from 40 ns at fast and typ and from 72 ns at slow. Before that the core's Vce
reaches 1.605 V at fast (20 ns) and the followers' 2.34 V at the end of the ramp, while their
emitters still lag vddh at almost no current. The earliest release adds to the settling time the
15.5 ns over which the preset is read, 8 ns for the correction to settle and the 20 ns from the
correction to the release, so a release at 200 ns would serve every corner against 320 ns now.
The loop testbench itself was not changed or run. The typ and slow corners miss 40 ns because the
tail's gate still rises with the bias after the release (0.34 V at the kick and 0.41 V only at
130 ns, at slow), and the swing follows it.

With MD at 4 um the operating point of vco_bands' pushing decks (band 8, one supply 20 mV off) still
failed at fast and was found only from the previous deck's operating point, 9 retries in all and
779 s of CPU against 508 s. Hand decks with MD at 2, 8 and 16 um failed alike. The testbench now
guesses the latch released by a nodeset, the state that every start finds. With it, single-bench
runs of vco_bands gave main's figures within 0.2% (swing 1.071 to 1.402 Vpp at fast, edges 3.41593
and 3.96409 GHz), the swing's overshoot a little lower (10.14, 2.67 and 1.66% at fast, typ and slow)
and settling within 0.01 ns except at typ (22.76 against 22.45 ns). Slow and typ needed no retry,
but one pushing deck at fast (vddh 20 mV high) still failed its transient's operating point twice,
although the same deck converges when run alone, and CPU rose to 576, 542 and 533 s against 508,
504 and 426 s (fast, typ, slow). The failing operating point is the transient's own, with ref held
at 0.9 V by the .ic. A further guess of trim at 0.33 V and the cascode at 0 let that deck converge
alone, but every band deck at fast then needed a retry, so it was not kept. The other testbenches
that start the oscillator from an operating point have not been run with the hold. The operating
point stays open.

**Ceq on the core alone (cell_ceq_ratio, unmet).** With the bank, the fixed MIM and the bank's mid
divider left out of the bench's copy of the cell, and the cell at the tail it runs with, the core's
Ceq is +4.6 fF against +17.2 fF for a cross-coupled npn13G2 pair of equal |Req| at typ (0.266), but
+26.0 against +20.9 fF at slow (1.25) and -20.4 against +14.4 fF at fast (1.42), in single-bench
runs of cell_ac. The unbiased core is about +70 fF at every corner, and its bias-dependent part is
-44 fF at slow, -65 at typ and -90 at fast, so the two cancel only near typ. Moving the tail does not
close the gap (about 4 to 5 fF/mA at every corner).

**Varactor ladder off vdd (RV-3), first attempt.** A 1 us RC on the ladder was not built, because
the pushing figure is a DC supply offset, which an RC does not change, and it would settle in about
5 us. The tail bias node was rejected because the level loop pulls up to 20 uA of its 100 uA. The
pump reference mirrored to vddh moved with vdd at slow (-1.19 V/V on the top tap). A local reference
on vddh (a device's Vgs across 24 kohm, 15 uA, copied four times into the ladder) cut pushing on vdd
from -88.6 to +2.9 MHz/V at typ (+3.7 slow, +0.7 fast), but its top tap carries about 142 nV/rtHz at
1 MHz against 6 to 16 nV/rtHz for the old ladder, about 0.4 ps of jitter by hand, so it was not
taken into the oscillator.

**Varactor ladder off vdd (RV-3), second attempt.** A follower on vddh (an hv NMOS in its own
p-well) drives the ladder's top, held by an lv NMOS sense device at its own Vgs and pulled up by an
rppd, with 142 uA in the ladder. Tap noise fell to 16, 18 and 14 nV/rtHz at 1 MHz (typ, slow, fast)
and pushing on vdd stayed at +3.0 and +4.1 MHz/V (typ, slow), but pushing on vddh rose from +0.35
to -28 and -30 MHz/V, about 0.3 of Kvco, because the pull-up's current moves with vddh against a
loop gain of about 5. The slow corner's decks needed 9 operating-point retries, which depended on
the follower's well size, and fast was not run through vco_bands, so this ladder was not taken
either.

**Varactor ladder off vdd (RV-3), third attempt.** The second attempt's follower on vddh was kept
and its error amplifier given two stages: an lv PMOS sense device (40 um by 2.4 um, one finger, its
source and well on the ladder's upper tap) holds the ladder at its own Vsg into a 10 kohm rppd
load, an hv NMOS second stage drives the follower's gate, and a 20 by 20 um MIM capacitor
compensates it. The pull-up's current still moves with vddh, but the second stage absorbs it. In
single-bench runs of vco_bands pushing was +4.7 and +7.3 MHz/V on vdd and -0.64 and -2.4 MHz/V on
vddh (typ, slow) against a Kvco of 111.9 and 95.0 MHz/V, the band edges and overlap held, and the
top tap carried 15.2 and 18.9 nV/rtHz at 1 MHz, about -120 dBc/Hz at 1 MHz by hand. At fast every
oscillator deck needed an operating-point retry and one run ended with a cycle without swing, so
vco_bands gave no figures there; its cause was not traced. The cell was not taken.

**Band set bench's CPU time (partly taken).** vco_bands ran the oscillator deck 45 times at typ and
43 times at slow and fast, each run 31 ns from the kick at the 5.6 ps ceiling. In single-bench runs
of d22e8d1 on the shared machine it took 640, 700 and 746 s of ngspice CPU at typ, slow and fast
(the bench's cpu_s). Every run here is of the schematic. In the typ run of 0fb8752 the 32 runs of
the band set took 459 s, the four further Kvco points 62 s, pushing 63 s, the two band steps 30 s
and the run at 2.8 ps 27 s. Nine tenths of a run is the transient, and three quarters of that is
device evaluation at three Newton iterations a point, so only fewer or shorter runs can cut it by
much.

Two changes were taken. The halved-step run repeats the Kvco run at 0.65 V instead of a run of its
own at 0.6 V, which saves one run at typ (step error 6.3 ppm against 7.0 ppm). A .save of the 23
vectors that the bench reads cuts ngspice's memory from 93 to 29 MB a run and its CPU by about 5%
(two alternating pairs of hand runs of band 0 at 0.25 V, typ). KLU was not taken, because the
transient's operating point of band 0 at 0.25 V fails with it at fast in a hand deck that converges
with the sparse solver.

Starting Newton in each run of a band from that band's last operating point, as nodesets of every
node inside the subcircuits except those that the deck sets itself, was tried and not taken. At fast
(commit 16f4453) it found the pushing deck with vddh 20 mV high at its first attempt instead of
after two retries, every figure stayed within 0.0006 MHz/V of the run before, and the bench took 685
s against 746 s. At typ the same runs at 0.95 V started from another state, with the pair's emitters
balanced to 0.2 nV in the DC operating point where the runner's own leaves 13 uV, and after gmin
stepping had failed once. Band 0 at 0.95 V then read 3.79224 against 3.80356 GHz, the largest Vce
rose from 1.593 to 1.701 V and one settling run did not settle, so the guess picks among the cell's
starting states and is not safe.

Shorter runs and both control voltages in one run were not taken, because the frequency settles far
more slowly than the swing. In 80 ns hand runs of band 0 at typ, the bench's reading over the 20
cycles before 31 ns is 70 ppm (0.25 V) and 126 ppm (0.95 V) above the reading before 80 ns, and near
31 ns it still moves by up to 10 ppm a nanosecond. At fast the swing of bands 0 to 5 comes within 1%
only at 23.5 to 24.4 ns, and the waves of the same runs (0fb8752) read 91 to 212 ppm lower had the
runs ended at 27 ns, and 37 to 83 ppm lower at 29 ns. With vctrl stepped from 0.25 to 0.95 V at 31
ns in band 0 at typ, the reading is 500 ppm below the band's own run at 0.95 V 14 ns after the step
and still 212 ppm below it 39 ns after, because the level loop resettles the swing. The bench's
frequency figures therefore carry a settling error of about 100 ppm, over ten times the step error
that it states. A bench of about 5 CPU minutes a corner would need its runs to branch from one
settled oscillation, which stock ngspice cannot do.

## Oscillator cell layout

Figures in this section come from Magic extractions of the drawn cell (`signoff extract`) at the
commits named.

**HBT terminals shorted.** The first extraction (commit 0a5f6c9) joined tank_p, tank_n, ef_p, ef_n
and vddh. The collector and base exits on Metal1 reached the emitter's Metal1 inside the kit's
npn13G2 cell, because a drawn wire's ends grow by half its width. The exits now stop 1.1 um from the
emitter's centre.

**Divider mid ends open.** R18 and R19 met the mid spine on Metal3 with no via to the Metal4 spine,
so the mid node split in three. The via was added.

**vddh under the fixed cap.** The vddh feed to the isolation ring ran under C19, whose bottom plate
is tank_n, which gave 6.9 fF from tank_n to vddh against 0.4 fF from tank_p (commit 0a5f6c9 plus
the two fixes above). The feed now runs beside C19, and the figures are 0.99 and 0.69 fF
(commit 1cbcfa1).

**Isolbox D1 not extracted.** Magic has no isolbox device, and signoff asks for the
project's own extracted netlist in its place. The kit's KLayout LVS deck extracts the isolbox but
connects its nBuLay terminal to no wire, so D1's vddh pin floats there as well. With D1 left out of
a copy of the schematic netlist and the diode recognition layer (99/31) cleared in a copy of the
GDS, Magic matches the rest of the cell (commits 1cbcfa1 and 316b029). D1 has since left the
schematic, and the isolated p-well under M1 and M2 stays drawn with its tap on tail. The well is now
drawn without the 99/31 mark, so the layout declares no device that the schematic lacks. The kit's
PCell leaves the mark out only for a false diode_layer value, because its choice 'nil' still draws
it. Magic matches with or without the mark (commit 505a4b1).

**Resized copy shorted trim to sink_p.** With C19 at 18 um, C20 at 24 um and the largest bank bit
at 18 um in a resized copy of the script, C20's riser to the trim line landed on the Metal4 spine
that carries sink_p from R1, because the smaller C19 moved R1 inward. The riser now keeps 1.6 um
from that spine, and three resized copies (tail, caps and divider; degeneration and bleed; bank and
fixed cap) pass DRC and match in Magic with D1 left out (commit 316b029).

**mid joined to vddh after the resize.** With the new bank, C19 (19.45 um) and divider sizes and
C20 removed, the first build (not committed) passed DRC, but lvs found mid on vddh. The lower end
of R12 and R13 fell inside the Metal3 line of the second vddh feed, which crosses the resistor
columns, and its via stack to the mid spine sat in that line. The plate and divider resistors now
reach the mid spine on Metal2, and each end climbs to the Metal4 spine only where no Metal3 line
crosses it. The cell passes DRC, LVS and extraction (commit 505a4b1), and so do copies with C19 at
18, 18.5, 19, 20, 20.5 and 21 um against a schematic netlist with the same C19.

After extraction (commit 505a4b1) tank_p has 22.0 fF to vss and tank_n 25.9 fF, and 2.0 fF lies
between them. The wiring adds 727.5 fF over the whole cell, whose area is 19,852 um2.

**Band set narrower once extracted (unmet at slow).** On the extracted cell, with the schematic
varactors and the coil model and no wiring estimate, the band set's edges are 3.229 and 3.706 GHz
at typ (477 MHz of span), 3.086 and 3.558 GHz at slow and 3.386 and 3.859 GHz at fast
(single-bench runs of vco_core's vco_bands on commit a485b73, C19 at 18.97 um). The schematic with
the 40 fF estimate spans 547 MHz at typ, so the cell's own parasitics (bank plates and switch
drains, degeneration nodes) cost far more than the tank wiring alone. The slow top edge misses
3.60 GHz by 42 MHz, and no retrim of C19 can give both edges 25 MHz: the two worst-corner margins add
up to about 22 MHz. The bank's unit is to grow so that the extracted span reaches at least 530 MHz,
and C19 then retrimmed from the extraction.

**DC devices in few wide fingers (not taken).** To cut the extracted cell's cost in vco_bands, a
copy of commit d22e8d1 drew the tail M4 as 8 fingers of 50 um and the sinks M5 and M6 as 6 fingers
of 25 um, turned on their side, with the schematic's ng following. The copy passed DRC and LVS, and
the left-out tail via was still caught. Its extraction holds 106 sg13_lv_nmos instead of 226 and
keeps the drain areas (76 um2 on tail, 28.5 um2 on each sink), and the cell grew to 20,062 um2. The
change was not taken because the kit's model sets an sg13_lv_nmos's current density by the width of
one finger, so wide fingers no longer mirror M3, whose fingers are 5 um like the old ones. At M3's
100 uA the tail carries 7.26 mA instead of 4.27 mA and each sink 2.35 mA instead of 1.60 mA at typ
(6.53 and 2.17 mA at slow, 7.90 and 2.51 mA at fast, from DC runs of the single devices). That is as
if their thresholds had dropped by 59 and 42 mV (typ). With these currents, vco_bands stopped at its
first deck for want of an operating point on the copy's extraction at every corner, and at typ on
its schematic. With the extracted tail and sinks given back 5 um fingers in the model, the first
deck (band 0 at 0.25 V, typ) found its operating point at once. It read 3.63106 GHz against 3.63050
GHz for the committed cell, with the same tail voltage, and used 32 s of CPU against 44 s. Wide
fingers need M3 drawn with its outputs' finger width, and the bias current or the ratios changed to
match.

## Divider

**Reset and modulus levels too close to the reference level.** Bleed resistors drew current through
the loads, so rst_top sat at 2.34 V against a vref of 2.33 V. The reset cascodes now sit on vlow
with no bleed, and the level-up bleeds are 300 kohm.

**Restart after div_rst took 2.3 to 3.3 oscillator periods.** The level-up was slow, the release
threshold sat near rst_bot's final level, and 24 reset transistors loaded one follower. Reset now
acts on the slaves only, the first cell is reset synchronously, the level-up is faster, and the
follower (500 uA) and threshold buffer (250 uA) are stronger. The restart is 1.7 periods.

**Ring on reset release.** When rst_top fell before the track forcing ended, the chain started a
ring. rst_top is now derived from rst_bot through a threshold pair at about 1.15 V, so the data
forcing always ends last.

**Undriven bias net in the retiming latches.** xschem stopped with exit 10 on a net with no driver.
The latches now take ibias.

**Time reversal in the co-simulation.** Icarus at 1 ps resolution reported events in the past
against ngspice's time steps. The bench's modulus register now runs on a 10 ps grid.

**Operating point at the slow and fast corners.** At 125 C a cell converges with its clock
unbalanced by 0.2 V but not with the balanced clock that the oscillator gives at DC, and the whole
divider fails even with reset held. gmin, rshunt, iteration limits and node sets did not help. The
testbench now finds the operating point by a 20 ns transient with a 10 ns supply ramp (ngspice's
optran) and kicks the tank with a 0.1 pC pulse, but at the slow corner the bias had not settled
when the transient began and the oscillator sat still for 48 ns, so only 8 periods were counted.
The slow and fast corners stay open.

**Oscillator start in the divider bench.** The bench ran the oscillator cell, its level loop and the
bias from zero supplies and released the divider at 160 ns of a 300 ns run, so it took 19.2 to 21.0
CPU minutes a corner, more than half of it before the first count. The divider is now driven by a
sine in place of the followers: the highest band's top frequency at the corner plus 3%, the smallest
swing that the level loop holds at the followers less about 5% (0.98, 0.95 and 1.02 Vpp at typ, slow
and fast), the followers' common mode and their output resistance (32, 40 and 25 ohm), and the
output buffer's input (55 fF a side). vco_bands fails when the cell's smallest swing falls below
that drive. The operating point comes from ngspice's pseudo-transient with KLU, whose last state has
the bias cell off, so the deck starts it with a 0.5 pC pull on pbias and releases the divider at 15
ns. With a 6 ps step over 480 drive cycles a run takes 3.8 to 4.5 CPU minutes, and the model bench's
release deck, driven the same way at band 8 and 0.6 V, 1.4 to 1.5 minutes instead of 4.0 to 4.6
(single-bench runs, schematic). With the modulus bit p0 held low inside the divider the bench read 6
wrong periods of 19.

## Detector and pump

**Reset pulse of 425 to 760 ps.** The kit flip-flop takes 210 ps from clock to output and 268 ps
from reset to output, so an AND, a delay and the reset path gave 425 to 530 ps at the typical
corner and 760 ps at the slow one. The outputs are now switched off by a kill path (NAND of both
outputs through an rppd and MIM delay) while the flip-flops are reset in parallel. The pulse is
215 ps typical, 265 ps slow and 174 ps fast.

**Up and down currents 15% apart across the output range.** The down legs alone drift with the
output voltage even at 4 to 6 um length. A replica branch with its own amplifier now sets the up
current so that the replica balances at the output voltage. The mismatch is at most 2.9% from 0.25
to 0.95 V.

**Replica loop latched above 0.85 V.** The amplifier's input pair went into triode because its
PMOS loads dropped too much, and the replica node stuck at 1.12 V. The loads were made five times
wider, with wider input devices and a wider up source.

**Mismatch test compared two bias blocks.** The first static mismatch test used two pumps, each
with its own bias cell, and read 5 to 7% under mismatch, mostly bias against bias. It now sweeps one
pump twice.

**Operating point failed on 3 of 10 mismatch seeds.** The PFD's flip-flops are bistable and gmin
stepping failed. The bench now gives their outputs and the clear node starting values.

**Mismatch samples lost at the oscillator's operating point.** Eight of the ten samples stopped at
the operating point of the bench's first oscillator deck. Full nominal nodesets, the options klu,
rshunt, pivtol, gminsteps, srcsteps and gmin, and a pseudo-transient operating point did not cure
it, and with the level loop removed and the bias cell replaced the core cell alone still failed.
Each oscillator point now first solves the corner's operating point with nominal devices and holds
it as .ic for the transient's first point, so Newton's path never runs on the sample's devices.
All ten samples are valued. The lock run starts the filter at the lock voltage and runs 0.42 us
instead of 1.2 us, which cut a run from about 9 to about 2.7 CPU minutes. At fast the loop still
hunts by about 6 mV with a 190 ns period through 0.8 us, so the spur reads -65.1 dBc there
against -80.8 dBc over the old later window.

**Pump oscillating near 140 MHz in the locked bench.** In the pfd_cp lock run vctrl wanders far
slower than the reference and far faster than the loop. Its 8 ns means swing from 584 to 616 mV with
a period of about 96 ns at fast and by about 4 mV at typ, so the reference spur read over the last
128 ns moved from 291 to 885 uV with the end of the window. Hand decks of the bench at fast
(schematic) place the cause in kasdeg_cp:

| Deck change at fast | vctrl 8 ns means, 250 to 420 ns |
|---|---|
| none | 584 to 616 mV, about 96 ns period |
| DAC, lock window and vctrl window removed | 577 to 623 mV, about 120 ns |
| the same, time step at most 10 ps | 582 to 619 mV, about 110 ns |
| the same, gear integration | 580 to 621 mV, about 110 ns |
| the same, pump replaced by an ideal 348 uA pump on up and dn | 599.7 to 600.6 mV |
| the same, ideal pump at four times the current | 599.9 to 600.4 mV |

With cp_out held at 0.6 V by a source and the detector disabled, so that no pulse reaches the pump,
the replica node swings between 511 and 701 mV, pbias between 766 and 811 mV and the dummy node by
57 mV peak to peak, at 141.5 MHz (fast). Holding iref with a source does not change it, so the
replica amplifier and the dummy follower oscillate by themselves. With up and dn pulsing at a fixed
phase the pump's charge per reference cycle then beats between -15 and +35 fC with a period of about
62 ns, the difference between 141.5 and 125 MHz. In the closed loop the net charge per cycle swings
from -30 to +33 fC while the phase moves by 32 ps peak to peak, which is worth only 11 fC at 348 uA,
and the loop turns the beat into the wobble of vctrl. The same tone stands on vctrl at 140 MHz at
typ in the clean-clone run of 44003a3 (276 uV, above the 125 MHz ripple) and at 135 MHz at fast (3.5
mV). It lies two bins from the reference in a 128 ns window, so it also leaks into the spur figure.
The bench's phase integrator, divider and time step are not the cause, and the cell is unchanged.
The lock run now fails when the two halves of its window differ by more than 1 mV in mean or by more
than 1 dB in ripple (the ripple test is waived below 100 uV in both halves). On the lock waveforms
of that clean-clone run only the third mismatch sample passes it. Fast moves by 7.1 mV and 8.4 dB,
typ by 2.3 mV and slow by 1.7 mV.

**Shorter or coarser lock run.** A lock run that starts cp_out and vctrl at the lock voltage as well
as the filter's zero node, with the preset cut from 20 to 1 ns and the detector enabled at 65
instead of 81 ns, still left the zero node at 594 mV at 200 ns at slow (591 mV before), and the
loop's last time constant there is microseconds. With either start vctrl's mean holds within 0.1 mV
only after about 600 ns, and the 125 MHz ripple still falls by 0.2 to 0.5 dB every 40 ns at 1 us
(122 uV and -86.1 dBc with the old start, 113 uV and -86.8 dBc with the new one, against -79.1 and
-82.8 dBc over the window that ends at 0.42 us, where the new start still moves by 1.04 mV between
the halves). At typ the figure from the same 1 us run jumps between -78.9 and -94.1 dBc with the end
of the window, because of the pump's oscillation. So the settled loop allows no earlier stop, and
the start was left as it was. A time-step ceiling of 250 ps instead of 100 ps took the lock run from
139 to 125 CPU seconds at typ and from 129 to 134 s at fast, and trtol 10 instead of 7 gave 135 s at
typ. The run's time goes into the reference edges, not into the quiet part of each cycle: at typ it
takes 6196 time points and 27476 Newton iterations, 88% of the time is device loading, and the whole
deck took 138 s against 58 s without the DAC and 22 s without the DAC and both windows. Neither
setting was taken.

**Oscillator gain from the tank's equation.** The bench's oscillator deck (an operating point and a
52 ns transient at each of 0.45 and 0.75 V in band 8, and a halved-step run at typ) was to give way to
the tank's equation. At typ with nominal devices (schematic, hand decks) an AC run of the varactors
across the tank reads 58.77 fF at 0.45 V and 39.54 fF at 0.75 V, and the coil's susceptance at the
transient's 3.464 GHz gives 2.58 nH and 818 fF of tank in all. With that capacitance held at the
measured frequency the equation gives 135.7 MHz/V, against 117.2 MHz/V from the two transients. The
varactors are not the cause. Weighting their curve over the transient's gate swing (0.25 to 0.29 V
peak) moves the figure by under 2%, and a transient of the varactors alone driven at 0.32 V a side
reads 58.92 and 40.05 fF. The oscillator's frequency moves about 14% less with the varactors than an
LC tank of 818 fF would, so another part of the tank, most likely the cell, holds a susceptance that
grows with frequency. The cell's AC run could give its small-signal slope, but the cell runs
compressed in the oscillator, so this was not taken. The bench now reads both voltages in one
transient from one operating point. The control steps from 0.45 to 0.75 V at 52 ns and the second
window reads 72 to 84 ns, after the level loop has brought the swing back. That window reads 3498.60
MHz against 3498.98 MHz from a run started at 0.75 V, so the gain reads 1.1% lower (115.9 against
117.2 MHz/V at typ), and the oscillator's part of a run falls from 48 to 31 CPU seconds.

**Lock run started from the pump's own operating point.** With the preset held low from the start, so
that the operating point already holds the replica loop in its running state, the detector can be
enabled at 9 instead of 81 ns and the run stopped at 348 instead of 420 ns with the same time from
enable to the window. That took the lock run from about 165 to 145 CPU seconds at typ, but the loop
started further from its settled state (vctrl's 8 ns mean at 630 mV 168 ns after the enable, against
614 mV with the preset) and the window's mean moved by 11.7 mV between its halves against 2.4 mV. The
preset's start was kept.

**DAC's word logic left out of the lock run.** At word zero every steering gate of kasdeg_cpdac holds
its switch gate at a rail, so the flops and gates were replaced by those rails, with every device on
cp_out, the dump and the bias kept. That cut the lock run from 166 to 101 CPU seconds at typ, but
the window's figures moved well beyond the spread that the time-step ceiling gives the deck as
built. Runs at typ with Kvco 115.9 MHz/V (schematic):

| Lock deck | Ripple (uV) | Drift (mV) | Spread (dB) | Reset pulse (ps) |
|---|---|---|---|---|
| as built, time-step ceiling 90, 99, 100 and 110 ps | 264 to 299 | -2.1 to -2.9 | 0.3 to 1.8 | 211.0 to 212.3 |
| flops and steering gates replaced by rails | 166 | -0.25 | -1.26 | 223.5 |
| flops kept, steering gates replaced | 154 | -0.98 | -3.13 | 215.7 |
| steering gates kept, flops replaced | 100 | -0.27 | -0.74 | 206.1 |
| clock held low, Kvco 117.2 MHz/V | 163 | +0.15 | -1.11 | 223.3 |

No electrical path from the word logic to cp_out other than the rails and fb was found, and no
variant brings the figures back, so the logic was left in place. While the pump oscillates the
window's figures follow the deck's smallest changes, and the test should be repeated once the pump
settles.

**DAC's word flops at one in the lock run.** The lock run's operating point found the cancellation
DAC's word flops at one (q0, q5 and sign at 1.2 V at 0 ns) although nodesets pointed their outputs at
zero. The flops' clock is high at the operating point, so the slave latch is transparent and the master
can hold either state. When fb first rose at 1.05 ns the DAC sank its full scale into cp_out until fb
fell and clocked the word in at 5.05 ns, and cp_out fell from 0.60 to 0.42 V. The preset could not hold
it, and the former run's 81 ns before the enable hid it. Each flop's latch nodes now start at word
zero through .ic, and cp_out stays at its start (hand decks at typ, schematic).

**Lock run's time points.** At typ with nominal devices the former lock run (preset released at 20 ns,
detector enabled at 81 ns, stop at 0.42 us) took 5,577 accepted and 629 rejected time points and
27,502 Newton iterations, and 89% of its CPU went into loading the devices (ngspice's rusage). 57% of
the points sat at the 100 ps ceiling and covered 75% of the run, at about one iteration each. The
points around the reference's rising and falling edges took about ten each. The 81 ns before the
enable cost as many points a nanosecond as the locked part (12.6 against 13.2). These runs at typ
(schematic, hand decks on a shared machine) moved nothing:

| Lock deck change | Points | Iterations | CPU (s) |
|---|---|---|---|
| none, 0.42 us | 5,577 | 27,502 | 206.8 |
| time-step ceiling 400 ps, 0.42 us | 3,569 | 25,823 | 204.8 |
| none, 90 ns from the lock voltage | 1,211 | 5,811 | 55.5 |
| divider edge tanh(100 sin) instead of tanh(20 sin), 90 ns | 1,225 | 5,806 | 60.5 |
| the same and 20 ps reference edges, 90 ns | 1,285 | 5,926 | 64.4 |
| itl4 40, 90 ns | 1,211 | 5,811 | 55.3 |

No point is rejected by Newton's iteration limit, and the edges cost the same whatever their rate, so
only the run's length was left as a lever.

**Lock run from the lock voltage.** The preset now stays low, so that the operating point holds the
replica loop running, and the filter's zero node, cp_out and vctrl start at 0.6 V, the locked mean
that the phase integrator sets. The detector is enabled at 9 ns and the run stops at 0.284 us, so the
window begins 147 ns after the enable. The former run reached 0.6 V about 70 ns after its enable and
read 142 ns after that. Single-bench runs of a802753 against d22e8d1 (schematic, two runs at a time on
a shared machine, the former deck's slow and sample lock runs by hand with the run's gain and load):

| Run | Lock CPU (s) | Iterations | v125 (uV) | Spur (dBc) | Drift (mV) | Spread (dB) | Reset pulse (ps) |
|---|---|---|---|---|---|---|---|
| typ, former | 199.8 | 27,502 | 264.2 | -78.2 | -2.43 | +1.76 | 211.7 |
| typ, new | 150.3 | 18,304 | 66.7 | -90.2 | +0.51 | -13.68 | 213.8 |
| slow, former | 202.4 | 25,775 | 285.0 | -78.8 | +1.86 | +2.59 | 262.0 |
| slow, new | 139.8 | 17,669 | 110.6 | -87.0 | -0.77 | +0.20 | 267.7 |
| fast, former | 197.8 | 27,702 | 1005.8 | -65.9 | -6.19 | -9.05 | 159.7 |
| fast, new | 154.6 | 19,416 | 681.3 | -69.3 | -14.39 | -3.69 | 161.1 |
| typ sample 1, former | 212.9 | 27,043 | 203.8 | -80.5 | +2.54 | +10.27 | 224.7 |
| typ sample 1, new | 144.6 | 18,408 | 309.4 | -76.9 | -0.62 | +20.81 | 220.3 |
| typ sample 2, former | 211.3 | 26,981 | 197.1 | -80.7 | -3.40 | -10.34 | 213.6 |
| typ sample 2, new | 157.1 | 18,561 | 123.6 | -84.7 | +0.73 | +5.96 | 211.7 |

With the new start slow and sample 2 passed the settling test, and every other run failed it. The pump's tone moves
each window figure by more than the change of start, so the figures were also compared over sliding
windows of the locked part. The 125 MHz ripple over 64 ns windows ran from 43 to 432 uV at typ in the
former run (windows ending 308 to 420 ns) and from 57 to 320 uV with the new start (160 to 336 ns, a
run to 0.348 us), and from 586 to 3,104 against 501 to 2,658 uV at fast. Between 148 and 276 ns the
former run's typ ripple stood at 1.1 to 1.35 mV, during and after its pull-in. Over 128 ns windows the
drift ran from -12.7 to +10.7 mV at fast in the former run and from -14.7 to +16.0 mV with the new
start. Started 50 mV below the lock voltage, the new run failed its settling test at typ with the mean
moving by 3.10 mV. Whether 147 ns suffices once the pump's amplifier is compensated is not known. That
amplifier's bench run from the preset was still settling at 0.42 us at fast and on nine of ten samples.

## Pump preset, DAC and comparators

**Preset at vdd/2.** The pump preset held vctrl at vdd/2, 0.57 V at slow, away from the steepest
part of the bands. It is now a 50 uA copy of the pump reference into a 10.4 kohm rppd, 0.52 V at typ
(0.508 to 0.529 V over vdd within 5%).

**DAC reference with a floating gate.** In the first cut of kasdeg_cpdac the PMOS reference device
had its gate on a floating net, so the unit currents were about 18 times too small. The diode was
reconnected.

**DAC switch edges.** The switch gates were driven from nand3 cells with 350 ps edges against a
584 ps window, and the PMOS switches conducted only at the bottom of the gate swing. Each bit now has
two inv_4 drivers and switches three times wider.

**DAC dump node offset.** The follower that holds the dump node at cp_out (25 uA tails) could not
absorb the mismatch of the PMOS and NMOS unit arrays, so the dump node sat 57 mV below cp_out and
+63 gave 64 fC and -63 gave -102 fC. The tails are now 100 uA and the diodes are resized for their
drain voltages, which gives +0.70% and -0.45% gain error at typ. The gain still moves with cp_out
(-43% for positive codes at 0.9 V) and misses the bench's limits at slow, so the DAC stays on the
pending list.

**Comparator tripping early.** A single-stage comparator cannot swing past its tail, so the high
comparator tripped 50 mV early. A second gain stage was added to each, and the input filter was
raised to 384 fF after vc_hi chattered on the reference ripple at fast.

**Comparator tripping late at fast.** vc_hi then set at 1.002 V at fast (vcwin bench, schematic),
52 mV above 0.95 V, and the bench reported one error there. The comparator was not the cause: in a DC
sweep its trip sat within 5 mV of ref_hi at every corner, and the input filter adds only about 3 mV
of lag on the bench's ramp. The ladder itself sat at 0.998 V at fast. The copy of the pump reference
was half a finger of the pump diode with its drain 0.35 V above the diode's, and it carried 3.5% less
than its ratio at slow, 2.7% less at typ and 0.7% less at fast, because the extra drain voltage
counts most in weak inversion at -40 C. The pump reference times rppd is itself 2.7% higher at slow
and 2.3% higher at fast than at typ. A first try with one full finger and no cascode left the drains
unmatched and made it worse (ref_hi 1.084 V at fast in a DC run). The copy is now one finger of the
pump diode under a cascode that holds its drain within 35 mV of the diode's, which keeps it within 1%
of its ratio at every corner, and both ladders are shortened so that the remaining spread of the pump
reference is centred. The vcwin bench on the schematic now sets vc_hi at 0.938 V (typ), 0.951 V
(slow) and 0.964 V (fast), and vc_lo at 0.245, 0.249 and 0.255 V, with one edge each way and no trip
in the hold run. The load on vctrl is unchanged (420 fF at 1 kHz in an AC run at typ).

**Lock window of 1.30 ns at slow.** The window flops were clocked through four sg13g2_dlygate4sd3_1
a side, 1.03 ns from ref to ref_late at fast and 2.01 ns at slow (hand deck of the schematic). The
lockwin bench run on that cell at slow gave a lead window of 1.025 ns (1.30 ns of pulse width), so a
1.0 ns phase error went clear (errors 1). Each side now has a one-shot: a kit flop clocked by ref or
fdiv starts the discharge of a 45 fF cap_cmim through a 22 kohm rppd, three inv_1 square the edge,
and the flop is cleared once the edge has fired. A PMOS returns the node within the cycle. The rc
spreads less over the corners than the gates, and ref to ref_late is 1.08 ns (fast), 1.39 ns (typ)
and 1.80 ns (slow) in the same hand deck. The lockwin bench on the schematic gives lead and lag
windows of 0.675 and 0.625 ns at typ, 0.825 and 0.725 ns at slow, and 0.525 ns both ways at fast,
with no misjudged cycle and no glitch.

The first cut drove the rc straight from ref and fb, without the flop, and passed the bench at all
three corners (lead and lag windows of 0.675 and 0.625 ns at typ, 0.775 and 0.725 ns at slow, 0.575
and 0.525 ns at fast). The bench's divider input is high for half a cycle, but the divider model
holds fdiv high for four oscillator periods (about 1.1 ns), and a hand deck with 1.05 ns divider
pulses at typ never raised fb_late, because the node was recharged when fdiv fell. The flop now
holds the start. In that cut a single inv_1 after the rc gave the window flops a 0.35 to 0.46 ns
clock edge, so two more inverters were added.

## Control logic

**Hop window too wide.** With a 14.2 MHz hop window a hop to the window's lower edge in band 7,
whose 256-cycle count reads 3.96 MHz low, took vctrl to 0.25 V and set the lock-window flag in 8 of
16 cycles (model, typical parameters). The hop register resets to 12.7 MHz, where the lowest vctrl
was 0.35 V.

**Lock flag back one cycle after a hop.** The clean-cycle count was cleared on the same edge at
which the sequencer read it. The sequencer now waits for the cleared count.

**Cell count.** The first RTL mapped to 2,388 cells. The error unit was narrowed, the judge shares
one subtractor, the wide-cycle count runs instead of a popcount, and the hop word is taken into the
held word, which brought it to 1,979.

**Hop cases expected the wrong band.** hop_to_neighbour and two_hops_in_relock missed on the refitted
typical plant (search point 0.52 V): they expected a step to the neighbour and got a new search. The
coarse 64-cycle binary search, whose count step is 31 MHz, left its base at band 7, so the
three-band compare counted bands 6, 7 and 8 and kept 6 at its edge; the cases took the neighbour of
the band nearest the channel (band 5), which the search had not counted, and a hop there must
search. The model now reports the bands the latest search counted, and the cases take the kept band
from a probe lock and expect a step only to a counted neighbour inside the window, a search
otherwise. The hop rule was not changed. Logic bench, refitted typical model: 0 of 21 fail.

**Late release never judged.** With the divider released 7 ns late at loop close (model, typical
parameters) the loop settled with each divider edge paired one reference edge late, so the edge
difference stayed at one: lock was never shown and lol never raised. The first fix took a clean
phase with the difference at one as a failed lock, retried once and then raised err (attempt 1).
The review of that change showed that the loop is locked on the right channel in that state, and
that a retry repeats the same release timing, so the fix parked a working loop in preset. The
detector now takes a difference of one after 256 clean cycles as the count's baseline, once a loop
close. Logic bench case late_release: releases 3 and 7 ns late both lock with one search and no
flag (12.70 and 12.24 us), the 7 ns one on a baseline of one.

## Loop model

**Oscillator fitted while it still settled.** The vco_bands deck kicks the varactor gates, and the
frequency drifts by about 1000 ppm over 14 ns as they relax. The model's own oscillator deck kicks
the tank instead, and the fit reads the frequency only once the swing has settled within 2%.

**Divider release at slow.** The slow corner's oscillator does not run until 30 to 40 ns after the
supply ramp, so the first divider releases gave no edge. The fit repeats the divider run 40 ns later
when the oscillator is not yet running.

**Settling read over 16 cycles.** In a settled loop the 16-cycle frequency error reaches 10 ppm
from the modulator's residual alone, which gave a false relock of 3.5 us at fast. Settling is read
over 32-cycle windows.

**Oscillator fit of 128 decks.** With the level loop's 60 to 100 ns decks the fit did not finish at
typ in 60 minutes, and its settling test (two quarters' peak-to-peak) stopped the bench at fast on
the phase of a ring. Each band is now one transient with vctrl stepped through its eight voltages by
a PWL source, read over 11 ns at the end of every hold, and a hold counts as settled only when every
cycle's swing is within 0.5% and every cycle's frequency within 60 ppm of their means. Holds of
20 ns read 90 to 250 ppm low, because the frequency crept on the loop's slow pole, and a 0.25%
envelope band failed fast band 0 even at 100 ns holds. The stepped read agrees with a deck at one
voltage within 5 to 141 ppm at typ.

**Bandwidth at slow (loop_bandwidth, open).** Attempt 1, preset at vdd/2 (0.558 V at slow): lowest
crossing 1.215 MHz, at band 1, 0.829 V, N = 28.696, where the band's slope is low. Attempt 2,
preset from the bias reference (0.505 V at slow): 1.224 MHz. The lock points that miss lie 20 to
24 MHz above their band's count, near 0.83 V. The next steps are a flatter varactor slope, which
comes with the final core, or a search reach that keeps lock points below about 0.75 V at slow.

**Relock at slow (relock, open).** Attempt 1, preset at vdd/2: 1.992 us. Attempt 2, preset at
0.505 V: 2.04 us, against 2 us. The worst hop is to the lower edge of the 12.7 MHz window.

**Divider release run stopped at slow.** With trap at its 5.6 ps ceiling, the model fit's divider
deck stopped at slow with a time step too small in the first 2/3 cell's HBT exactly where the reset
asserts, 6 ns after the first release, whether that edge rose in 50 ps or 1 ns and whether the
releases came 60 or 64 ns late. With the reset asserted 1.2 ns later the run ends and gives 18.65 and
18.71 oscillator periods for moduli 28 and 16. The fit now repeats a run stopped that way once with
the later reset. In the clean-clone run of b63ad6f the repeat was needed at typ and slow, in the model
bench and in the loop bench's own fit.
The stopped run cost about 5 CPU minutes at typ and slow, so the reset now asserts 7.2 ns after the
first release from the start and the earlier time is the fallback. At fast both times give 18.045
and 17.669 periods for moduli 28 and 16 (single runs of 3e236e4).

**Oscillator holds carried from band to band.** In a single-bench model run of 3e236e4 at fast, the
fit's three fixed schedules (first and later holds of 40 and 18, 70 and 35, 100 and 50 ns, a raised
schedule kept for every later band) took 18 decks and 39 minutes. Band 15 already missed the
shortest schedule, because its later holds settle 24 to 30 ns after the step (the frequency is the
last to settle), so starting every band at the shortest schedule would have cost a failed deck in
every band, and it was not tried. Band 3 missed the 60 ppm band by 1.3 ppm at 0.4 V with 35 ns holds,
since that hold settles 38 ns after its step, and the 100 and 50 ns schedule then ran bands 3 to 0,
whose first holds settle in 40 ns. Each hold is now sized from the settling time of the same hold in
the band before it and raised alone when it does not settle.

**Frequency read at shorter holds.** The frequency still creeps inside the 60 ppm band, so where the
holds are now shorter the curve reads differently. In the fast decks of bands 15 to 4 with 70 and
35 ns holds, a reading at each hold's own settling time with the margin of 1.15 lies 23 to 34 ppm
above the 70 ns reading at the first level and 0 to 51 ppm below the 35 ns reading at the later
levels. At typ the stepped curve of band 8 reads 185 ppm below a deck held at 0.52 V alone, and
relock moved from 1.688 to 1.768 us (single-bench run of 7ec171e against the clean-clone run of
b63ad6f). At fast the fitted curve moved by +18 to +32 ppm at the first level and -122 to +67 ppm at
the later ones (the largest in bands 0 to 3, which had 50 ns holds before), and relock, the same
down hop in band 10 to N = 28.5059, fell from 3.776 to 2.336 us, while the other rows' figures moved
by less than 0.2%. The relock figure therefore turns on curve errors well inside the settling test.

**Oscillator curves from the tank equation.** The stepped fit ran 16 to 19 transients, 27 to 37 CPU
minutes a corner. Every band's curve is now f = 1 / (2 pi sqrt(L C)) at the eight control voltages.
C is the tank without its coil, read as Im(Y) / omega of the differential port with the oscillator
not running, from one AC deck (every band at 0.6 V and band 8 from -0.4 to 1.6 V, each at 3.0 to 4.2
GHz). To it are added a fixed capacitance and the describing-function average of the varactor's
share over the swing. The small-signal C falls by about 37 fF from 3.0 to 4.2 GHz in every band, so
it is taken at the band's own frequency. The varactor's share is the same in bands 0, 8 and 15
within 0.001 fF, so one band's sweep serves all. The inductance, the fixed capacitance of bands 0, 8
and 15 and the ratio of the varactor's effective swing to the held tank swing are fitted to stepped
runs of those bands at 0.1, 0.6 and 1.1 V. Between those bands the fixed capacitance and the swing
are parabolas in the bank's capacitance. The describing function was chosen over a term interpolated
in vctrl because the four staggered varactor slices leave steps in the small-signal C(V), which
turns up again above 1.05 V, and a swing of about 0.4 V in vctrl's terms smooths both. Runs of bands
4 and 11 at two adjacent levels each are held out and printed as model.osc_fit_error_ppm and
model.osc_fit_slope_error_pct, and the fit stops beyond 500 ppm or 10%. In a single-bench model run
of 3cb0a6d at typ the oscillator fit took 4.3 CPU minutes (27.7 in the run of c41f104) in five
transients and the AC deck, the whole fit 9.5 minutes (34.0) and the bench 29.6 (53.3,
/usr/bin/time). The held-out error was +153 ppm (band 4, 0.4 V) and the slope error -2.9% (band 11),
with L = 2.55 nH against the coil's 2.5 nH, and the curve read 94 ppm below a deck held at band 8
and 0.52 V alone, against 177 ppm for the stepped fit. The stepped fit's curve differs from the new
one by up to 536 ppm (band 3, 0.25 V, 229 ppm rms) and in slope between 0.25 and 0.95 V by up to
8.4%, most of it where the stepped fit read low after its first step. The loop bandwidth moved from
1.746 to 2.190 MHz to 1.658 to 2.235 MHz, the phase margin from 52.0 to 51.7 deg and relock from
1.700 to 1.684 us, cold lock stayed at 11.68 us and the jitter went from 0.476 to 0.468 ps. In runs
of the oscillator fit alone on the same commit it took 5.1 CPU minutes at slow and 6.0 at fast (one
raised run), with held-out errors of +231 ppm (band 4, 0.4 V) and +269 ppm (band 4, 0.52 V) and
slope errors of -1.8% and -0.6%.

Two things hold the error above the 7.5 ppm of trap's step. The stepped readings are not settled to
that level: after a 0.5 V step the frequency creeps on a pole of about 19 ns and is still 70 to 100
ppm short at a 54 ns hold, and the stepped fit's own curve read 177 ppm below a deck held at one
voltage (curve_vs_point_ppm in the run of c41f104). The fit therefore reads where each hold is
heading, by an Aitken extrapolation over three 5.5 ns windows at its end, which moved the readings
after the steps up by 85 to 129 ppm. Second, read against the AC steps with the fitted inductance,
the stepped fit of c41f104 has large-signal bank steps 3.2% (bit 0) to 4.3% (bits 2 and 3) smaller
than the AC steps, since the off switches' junctions see the swing, and a fixed capacitance smooth
in the bank's capacitance leaves about 0.2 fF, 100 to 150 ppm, in bands that differ in bit 0 or 1.
Measuring each bit's large-signal step needs transients of bands 1, 2 and 4 as well, which was not
tried. With the bit-2 step of the AC deck doubled, the held-out error became -36,558 ppm, and with
bit 0, 1 or 3 doubled -5,535, -9,938 and +31,215 ppm, each stopping the fit (refits of the
transients of a scratch run at typ).

**Run time of the model's figures.** The model's own figures (bandwidth, cold lock, close phase,
window errors and relock) took 298 s of CPU at typ in the clean-clone run of 4cc95d5, about four
fifths of it in the 200 cold locks. Keeping every floating-point operation of the edge loop as it
was, and removing only the numpy scalars that had leaked into the phase and every time through the
quadrature weights and the DAC's unit current, cut a cold lock from about 0.97 to 0.53 s (four cold
locks on model/typ.json, process CPU on a loaded machine). That left the model part well above 1.5
CPU minutes a corner. The cold-lock, close-phase and relock runs therefore hold the preset's rest at
the search point at one frequency and take a DAC pulse as one filter piece, whose phase is still
read in 50 ps steps. These change the phase record only at its rounding. The lock times cannot see
that, but the window errors moved in their eighth significant digit (0.6138653761 to 0.6138653559
ppm at 500 ns), and on typ.json with the pump at 0.85, C1 at 1.1 and the oscillator 0.6% low one of
them changed in its sixth (-0.0365738 to -0.0365739 ppm at 1500 ns without the DAC). The window-error
runs and the loop bench's phase step therefore run without these shortcuts and give the same bits as
before. Reading vctrl from the modes as expm1 terms saved about 8% more and was dropped for the same
reason.

## Noise estimate

**Pump noise deck at slow.** The operating point of the bias, pump and filter failed from zero
(NaN in the bias cell's HBT). The deck first runs a 2 us power-up and feeds its last node voltages
back as node sets.

**Pump current through R3.** With vctrl held, the pump's DC current crossed R3 and the down current
read 13% low. The hold now sits on the pump output.

**Kick shifts moved with the reading window.** After each kick the oscillator's amplitude settles by
about 0.82 a period, longer than the 10 periods between kicks. Each kick is fitted as a step plus its
settling tail.

**CPU of the estimate.** The estimate took 12.0 minutes of ngspice CPU at typ on the model bench's
lock point (scratch run of c41f104 with per-run CPU): 175, 175 and 189 s for the unkicked, 10 fC and
20 fC kick runs, each stepped at 200 a period from zero, 78 s for a separate cycle run that repeated
their start-up, 42 s for each gate current run and 18 s for the rest. The kicks now come in one pair
of opposite sign, which cancels the term even in the charge that the 20 fC run was there to remove
and needs no unkicked run, and two check kicks of twice the charge take over the linearity check.
Every oscillator transient steps its start-up by the truncation error and pauses to switch to its
fixed step, and the kick runs write the held cycle at a further pause. At the same lock point (band
6, 0.418 V, scratch run of 482131c with per-run CPU) the estimate took 6.2 minutes: 138 and 134 s
for the pair, 40 and 41 s for the gate current runs and 18 s for the rest. Runs of the same decks
gave 300 to 374 s as the machine's load changed, KLU or not. jitter_ps stayed at 0.4250 ps (+0.003%), the
oscillator's share moved by -0.02% and the tail gate's by +0.3% with its slope (0.3641 to 0.3652
MHz/uA), and vco_fom_db moved from -172.232 to -172.230 dB. The pump, filter, bias and modulator
shares, the fractional spur and jitter_without_dac_ps (2.823 ps) did not move. The pair still takes
57,800 steps of 1.4 ps a run, so the estimate stays above the 4 minutes that the model bench's share
of the sign-off allows.

Three further cuts were tried and not kept. KLU gave the same crossings (within 1e-18 s over 15 ns
at typ) for about 20% less CPU in the kick deck, but it cannot place the node sets of the operating
point's last retry, so the fast corner's search runs failed with it. Kicks 7 periods apart instead
of 10 moved the ISF's rms by 0.5% and its mean by 0.24% of the rms from the three-run estimate,
against 0.07% and 0.18% for the pair at 10 periods, and the measured CPU fell by only 2%. The
start-up stepped by the truncation error costs about 15 s of the 55 ns before the kicks (about 20
steps a period, a fifth of them rejected), and a trtol of 20 in place of 7 saved only 3 s of it.

## Loop filter

**Phase margin of 40 deg with the planned filter.** The plan placed the C2 pole at 5 fc and the
R3C3 pole at 7 fc, and worked the margin as if R1 and C1 were the whole impedance. With 3 pF of C3
and its resistor hanging on the C2 node, the loop computed from the filter's full impedance
(Icp 400 uA, Kvco 80 MHz/V, N = 28.2) crossed at 1.58 MHz with 40 deg, and 38 deg at 1.3 times the
loop gain. C3 only has to be three times the varactors' load on vctrl (0.32 pF at the fast corner),
so C3 was cut to 1 pF, R3 to 3 kohm and C2 to 0.6 pF. The same calculation then gave 1.42 to
2.45 MHz and at least 57 deg over 0.7 to 1.3 times the loop gain.

**Oscillator gain 40% above plan.** After the oscillator's second pass Kvco at the middle band is
113 MHz/V at the typical corner (96 slow, 122 fast) and the varactors load vctrl with 0.53 to
0.56 pF. The default pump code moved from 3 to 2 (300 uA), C1 to 30 pF, C2 to 0.3 pF, R3 to
1 kohm and C3 to 1.7 pF, which gives 1.45 to 2.46 MHz and at least 55 deg over 0.7 to 1.3 times the
loop gain by the same calculation.

## Loop bring-up

**One Icarus simulation a run.** A second d_cosim instance on Icarus stops with "This VVP
simulation has already run and can not be reused". The behavioural divider and the modulator of
the bring-up decks share one co-simulated wrapper, and the transistor decks co-simulate the
modulator alone.

**Unknown modulus after reset.** The modulator's reset was low from time zero, so the
asynchronous reset saw no edge and the modulus bits stayed unknown, which stopped the behavioural
divider. The testbench reset now starts high and falls before the divider is released.

**Operating point of the whole loop deck, first loop.** The default solver, gmin
stepping and source stepping all failed on the whole transistor deck (NaN from the bias cell's
HBTs, singular nodes in the PFD's flip-flops and the divider's bias). With the KLU solver, ngspice's
transient operating point (behind gmin and source stepping) converges at the typical corner, with
its default settings and with an explicit 20 ns supply ramp alike. A 200 ns ramp with 0.1 ns steps
failed at the typical corner. At the slow and fast corners the operating point of the whole deck
still fails at the bias cell's first HBT, so the ten-cycle transistor run does not run there. A
0.1 pC current pulse into one side of the tank starts the oscillator at once.

**Control voltage dragged to 0.1 V before the first reference edge, first loop.** In the ten-cycle
transistor run vctrl falls from its preset 0.69 V to about 0.12 V before the first reference edge,
at the rate of the pump's full current, which points to the PFD's flip-flops leaving the operating
point with dn set (not probed). From the first reference edge on, the pump raises vctrl, which is
the correction the run checks. Holding the pump in preset and enabling the PFD at the divider's
release, as the sequencer will, made the operating point of the whole deck fail at the typical
corner, so the testbench keeps static controls until the sequencer is built.

**Whole-deck operating point at every corner.** No operating point of the whole transistor deck was
found at slow, and at typ only for some presets: the HBTs' self-heating nodes ran away in Newton's
steps. gmin and source stepping, rshunt, node sets from each block's own operating point, .ic on the
thermal nodes, a temperature sweep and optran all failed. The deck now powers up from zero supplies
(uic, 10 ns ramp, 400 ns), the oscillator is kicked after the bias settles, and the filter's
capacitors start through their inner nodes. Trap needs xmu 0.4 there, because plain trap lost its
step at the slow corner's bias start. The step then follows the truncation error (85 to 101 points
an oscillator cycle), so the ten-cycle runs cost about twice the planned CPU.

**Control voltage dragged before the first reference edge.** The detector was enabled while the
reference was silent. It is now held in reset from 1 ns to 1 ns before the first reference edge, the
power-up drift of vctrl is measured in a start run and offset, and a run fails unless vctrl is within
10 mV of its preset at that edge (4.8 to 8.7 mV seen).

**Reference 300 ps ahead, not 400 ps.** The reference reaches the detector 83 to 118 ps after its
source's edge. The start run measures that delay and places the reference 400 ps from the divider's
edge at the detector's inputs.

**Whole-deck oscillator 2,000 ppm fast (open).** At the preset found on the oscillator alone the
whole deck runs 2,100 to 2,500 ppm above the channel, and moving the preset by -70 to -85 mV did not
move it. The ten-cycle runs therefore start in phase but not in frequency. A Kvco near zero after
the power-up (an unsettled varactor or bank bias) would explain it; it is not isolated yet.

**Agreement peak (model_agrees_peak, open).** Attempt 1, reference placed at its source: 86.6% at
typ. Attempt 2, reference placed at the detector: 20.4% at typ (model 70.2 ps, settling run
58.3 ps) and 41.5% at fast (60.2 against 85.2 ps). The transistor loop overshoots less than the
model at typ and more at fast, which points to the pump current or filter at the corner rather than
to the gain alone. Not traced yet.

**Divider testbench at slow.** With the release at 60 ns the oscillator reached 90% of its swing
after the release. The release is at 80 ns, and 19 periods are checked.

**Ten-cycle run stopped in the power-up at typ.** In the clean-clone sign-off run of commit
42b194a the early ten-cycle run at typ stopped at 39.4 ns with a time step too small in the output
buffer's diode-connected HBT, so the loop bench gave no figure at typ. The same deck run alone stops
at 39.425 ns with the step at 6e-23 s, 29 ns after the supplies settle, while the buffer's current
rises through 2.6 mA with its HBT 1.8 K above ambient and fdiv and the modulus bits static. Newton
limits of 30 and 100 iterations stopped at the same point, and the HBT alone, driven through the
same current ramp with the same options, did not stop, so the cause in the model's evaluation is
not found. Each of gmin 1e-11 S, rshunt 1e10 ohm, gear, a 12 ns supply ramp and abstol 1e-11 A
carried that run through. abstol 1e-11 A then stopped the start run at 39.424 ns (attempt 1), so
none of these options is a mend. The bench now repeats a whole-deck run that stops within its 400 ns
power-up with the supplies ramped 1 ns slower, twice at most, keeps that ramp for the later runs, and
prints the count of stops (attempt 2). With the level loop's reference hold the slow corner's
whole deck stopped at 26% of the 10, 11 and 12 ns ramps and ran on the 13 ns one, so the bench
now has seven ramps, up to 16 ns. The single-bench run of 952a67c at typ stopped once and
ran to its end on the 11 ns ramp; the sign-off run of c0264cb stopped at no corner.

**Divider testbench cut at fast.** The divider's 220 ns run at fast took more than the sign-off's
default 30 minutes of wall time on the loaded machine, and the run was cut. The bench's cap is now
60 minutes (15 minutes of CPU when the machine is quiet).

**Divider testbench released before the swing, with the reference hold.** In the clean-clone
sign-off run of 85ffd98 the divider bench's oscillator reached 90% of its swing only at 110.8 ns at
typ and later at slow, after the divider's release at 80 ns, so the bench failed at both corners
(it had started within 5 ns at typ before the hold). Forcing the hold's latch released by an .ic
instead of a nodeset started typ at 17.6 ns but slow still at 109.7 ns. The divider now leaves reset
at 160 ns and the run ends at 300 ns. Single-bench runs of that change gave 0 wrong periods of 20 at
typ and 0 of 19 at slow, with the oscillator at 90% at 117.9 and 116.2 ns (21.0 and 19.2 minutes of
CPU).

**Whole deck's power-up (PU-1).** The whole deck powered up three times a corner, 400 ns each,
with xmu 0.4 and trtol 0.25, and its oscillator started from numerical noise about 200 ns before
the kick, so the start run alone took 64 CPU minutes at typ. The deck now powers up once for the
start and both phase steps (`stop when`, `alter` and `resume`), integrates by the oscillator decks'
rule (trap at a 5.6 ps ceiling), and kicks at 75 ns. ngspice drops trtol to 1 in a deck that holds
XSPICE devices, so the deck sets xtrtol to 7. The filter's two nodes are held at the preset by a
testbench source and two switches until the divider's release, because vctrl otherwise drifted 7 to
10 mV during the power-up. A point still costs about 23 ms of CPU (load 85% of it), from the
deck's size. The oscillator still starts by itself as soon as the bias comes up (45 ns at typ, 64
to 72 ns at slow), and its frequency drifts 10 to 20 ppm/ns for about 40 ns after the swing has
settled, so the preset is moved onto the channel from a reading just before the release. The
power-up still stops now and then inside the supply ramp (typ at 2.88 ns with a 10 ns ramp, slow at
4.35 ns with 11 ns), and the next ramp passes; the cause is not found.

**Whole deck's start from its own power-up (loop bench CPU).** The single power-up from zero
supplies took 19 to 23 of the loop bench's 50 to 59 CPU minutes a corner, because the 5.6 ps ceiling
holds over the whole run and the divider waited until 220 ns for the swing, which rose with the
bias. The power-up now runs alone (the loop's power-up deck, 150 ns) with a testbench switch of 10
ohm across the tank, so the oscillator does not start and the steps follow the bias (368 points,
about 20 s of CPU at fast and at slow). The node voltages at its end enter the main run as .ic lines
without uic, so the operating point solves only the devices' inner nodes with every circuit node
held, and the oscillator is kicked 1 ns later. Node sets from the same voltages did not converge at
fast (gmin and source stepping and the transient operating point failed), and uic with them stopped
at once with a singular matrix on the MOS models' implicit equations, which uic leaves at zero.
Nodes that only resistors meet (the level loop's reference tap, the varactor's bias taps, the
resistors' thermal nodes) have no matrix element that KLU can hold and are left out. From this start
the swing of band 8 settled to 1% 32 ns after the kick at fast and 46 ns at slow (scratch runs of
100 ns), so the held preset is corrected at 85 ns and the divider released at 105 ns. The supply
ramps and their retries now belong to the power-up run. In single-bench runs of 8e1128f the swing
settled 37.2 ns (typ) and 31.5 ns (fast) after the kick, the oscillator started -9.2 and +1.5 ppm
from the channel, and the main run reached the loop's start in 20,274 and 20,282 points, against at
least 41,500 (232 ns at the 5.6 ps ceiling) from zero supplies. On the loaded machine those points
cost 15.6 and 16.2 CPU minutes (46 and 48 ms a point, against 23 to 28 ms in the earlier runs), and
the bench took 48.7 and 53.5 minutes in all (with the stepped presets below), so the ten-cycle parts
(18.0 and 22.0 minutes, about 30,000 points at the 5.6 ps ceiling) and the settling run (7.3 and
8.6) now set the floor. A scratch run at fast from the same start with the lead's sign swapped gave
corrections of -30.8 and +27.3 mV, so two sign errors, where the bench's run gave +19.3 and -39.3
mV.

**Presets from one stepped run (loop bench CPU, not taken).** One run stepped vctrl through the five
levels (60 ns, then 30 ns holds read over their last 12 ns) in place of five 90 ns runs and a sixth
for the varactor load. After each step the frequency still rose about 10 ppm/ns at the end of the
hold, so at fast the stepped curve of band 12 read 63 to 234 ppm below the single runs at the four
later levels. That moved the settling run's fitted oscillator enough to move its figures at fast
(frequency error -2.41 against +1.49 ppm, settling agreement 201.3 against 85.3%, peak 73.5 against
98.3%, the second of each with single-run presets and the same whole-deck start). The bench keeps
the single runs, which cost 3.8 to 5.0 CPU minutes a corner.

**Earlier correction and release (loop bench CPU).** The swing settles to 1% at most 45 ns after
the kick (slow), so the preset is now corrected at 70 ns, from a reading that starts at 54.5 ns, and
the divider is released 15 ns later, about four time constants of the varactors' bias, in place of
85 and 105 ns. In a single-bench run at slow (commit 35034a1) the main run reached the loop's start
in 16,703 points (about 20,300 before) and 12.5 CPU minutes (14.3 in the run of 4cc95d5); the swing
settled 44.9 ns after the kick, the start read +42.5 ppm from the channel (+23.8), and the
ten-cycle figures stayed where they were (0 wrong periods, corrections +11.4 and -19.8 mV, 58.0 mW),
as did the settling and agreement figures (-0.87 ppm, 35.1 and 68.5%). A state of the level loop
carried over from the preset run of the same band was also tried, with the tank's nodes still from
the power-up: the swing then settled 38.4 ns after the kick at slow, 6 ns sooner, and was not taken.
The preset's oscillator points are now run once each (the varactor load at 0.6 V came from a second
run of the same point), and of the two outer points only the one on the start voltage's side, within
0.15 V of the inner span, because the settling run's vctrl spans its start less 20 mV to plus 100 mV.
Each preset run now stops at 70 ns in place of 90 ns. Its frequency, read from the swing's settling
to the run's end, still creeps down after the swing has settled, so the shorter read is higher by
+19.5, +30.0 and +18.9 ppm at typ, slow and fast (the last preset run of 4cc95d5's loop bench read
both ways). The start voltage moves by under 1 mV, which the whole deck's own correction takes up,
and the slope between 0.45 and 0.75 V by -0.08% (band 7 at typ, both points run to 90 ns by hand
and read both ways).
In the clean-clone run of dddb358, with these changes, the settling agreement at typ read 25.7%
against 18.6% before, and the peak agreement 26.0, 77.4 and 101.0% against 23.8, 68.9 and 98.7%. The
settling run's record at typ lies within 0.4 ps of its 5% band at 553 and 585 ns (Settling run's
CPU, below), so a start voltage 0.4 mV lower and a release 0.1 ns apart move the settling time across
it; the row was already unmet at slow and fast.

**Whole deck stopped at its first time point at fast.** In the clean-clone run of 3afceb7 the main
run at fast found its operating point from the power-up's voltages and then stopped at its first time
step, with the step too small in the bias cell's HBT (xq1). gmin 1e-11 S and rshunt 1e12 ohm stopped
the same way, and a power-up with an 11 ns supply ramp in place of 10 ns gave a start from which the
run went on (scratch runs of that deck to 0.3 ns). The bench now repeats a main run that stops at its
first time point from a power-up with the next ramp, and counts it in loop.power_up_stops.

**Settling run's CPU (loop bench CPU, open).** The settling run took 8.0 to 10.7 CPU minutes a
corner in the clean-clone run of 4cc95d5, almost all of it in its 3 us run. At typ that run took
67,031 points, about 80 a reference cycle from the 100 ps ceiling and 98 within about 2 ns of each
reference edge and at the reference's falling edge, where the detector and pump switch. Device
evaluation takes 90% of the time (3.6 Newton iterations a point, 20% of the points rejected). The
ceiling is set by d_osc, which predicts only its next edge from the last time point and so loses
an edge in any step longer than the spacing of its edges (139 ps at 3.6 GHz). The bench now fails a
run whose logged edges skip a period or run backwards, and it takes vctrl's mean weighted by time,
because the points crowd round the detector's edges (the plain mean of the samples differed from it
by +65, +138 and -185 uV at typ, slow and fast).

**Settling run, half-rate oscillator (not taken).** The behavioural oscillator ran at half the
frequency with the divider model counting both of its edges, which allowed a 250 ps ceiling. In
scratch runs of the settling part alone (the preset band and start of the corner, the divider's
release delay from the divider bench) the 3 us run took 54,507, 50,019 and 59,421 points at typ,
slow and fast against 67,031, 61,496 and 72,672 before. The Newton iterations fell less, from 61,007
to 53,541 over the first 600 ns at typ, because the rejected points stayed (3,286 and 3,246) and the
longer steps took more iterations each. The phase record moved by 0.4 ps rms at typ, which
is less than halving the old ceiling moved it (0.8 ps). That was still enough to move the settling
time at typ from 544.6 to 576.1 ns (settle_err_pct 18.6 to 25.5%), because the record's samples at
553 and 585 ns lie within 0.4 ps of the 5% band, and the run at the halved ceiling came within
0.02 ps of the same jump. At fast the record in lock wanders by up to 17 ps of the
20 ps band, and the half-rate run's reached 20.2 ps in its last quarter, so the record gave no
settling figure. The bench keeps the full-rate oscillator and the 100 ps ceiling.

**Settling run, half-rate oscillator at a 1 ns ceiling (not taken).** In the long steps between
reference edges d_osc placed edges late, so the edge file at typ held 158 gaps of two periods and as
many edges that ran backwards in time, and the frequency fit failed.

**Settling run with trtol 7 (not taken).** ngspice lowers trtol from 7 to 1 in a deck with XSPICE
devices. With xtrtol 7 the run took 43,794 points at full rate and 30,809 at half rate (250 ps
ceiling), but the divider output's delay behind the oscillator edge that makes it scattered by 5.1
and 5.9 ps rms, against 0.9 to 1.6 ps at trtol 1, and the peak overshoot moved from 55.9 to 43.8 and
44.3 ps at typ. The edge times feed the phase record, so trtol stays at 1.

## Sign-off time

The sign-off run is set to end within 80 minutes of wall time and 300 minutes of CPU on 8 cores.
The clean-clone run of b63ad6f took 100.3 and 493 minutes, that of 44003a3 92.9 and 452, that of
4cc95d5 88.4 and 371, that of dddb358 78.4 and 327.

**Attempt 1, one power-up (PU-1).** The whole deck powered up three times a corner and its
oscillator ran from numerical noise, so no loop or model row had a value within 110 minutes. One
power-up for the start and both phase steps, the one integration rule and the oscillator fit's
stepped runs brought every row a value at every corner (b63ad6f, 100.3 and 493 minutes).

**Attempt 2, the fit's holds.** Each hold of the oscillator fit is sized from the same hold of the
band before and raised on its own (44003a3, 92.9 and 452 minutes). In that run the CPU went to the
loop bench (184 minutes over the three corners), the model bench (138), pfd_cp (40 over its 13
runs), the divider bench (about 55, not printed then), vco_bands (24) and the rest (under 10).

**Attempt 3, the loop bench.** The model that the loop bench compares with the settling run now
takes the divider's release from that run, because the phase step's figures do not move with it
(pytest), which removes a 4.7-minute divider deck a corner. The level loop's reference hold (Design
failures, Oscillator) lets the whole deck release its divider at 220 instead of 320 ns. In a
single-bench run at slow (commit 8c9f708) the loop bench took 43.9 minutes of CPU against
54.3 in the run of 44003a3, its start 15.9 minutes. The clean-clone run of 85ffd98 took 83.2
minutes of wall time and 465 of CPU. Its loop bench took 51.7, 50.0 and 58.7 minutes (59.5, 54.3
and 70.4 before), but the model bench and vco_bands took 10 to 15% more than in the run of 44003a3
on the same decks, and the divider bench's release moved from 80 to 160 ns (Divider), so the CPU
did not fall.

**Attempt 4, the benches' own oscillator starts.** The divider bench is driven by sines standing
in for the followers (Divider), the model's oscillator curves come from the tank equation (Loop
model), the noise estimate runs a kick pair with coarse start-ups (Noise estimate), pfd_cp takes
its gain from one stepped transient (Detector and pump) and the whole deck starts from its own
power-up (Loop bring-up). The clean-clone run of 4cc95d5 took 88.4 minutes of wall time and 371 of
CPU (465 for 85ffd98). The model bench fell from 50 to 58 CPU minutes a corner to 21 to 23 and the
divider bench from 19 to 21 to 4.4 to 5.6, but the loop bench took 50.6 to 64.1 (50.0 to 58.7
before), pfd_cp 58.6 in all (about 43) and vco_bands 11.1 to 12.2 (8.8 to 9.8) on unchanged decks,
because a time point costs more on a loaded machine. The whole deck's start now takes about 20,300
points in place of at least 41,500, yet 14.3 to 17.1 CPU minutes in that run. The wall time rose,
because the loop bench starts about 23 minutes into the run, after the rows ahead of it in the
specification's order, and took 64 minutes at fast.

**Attempt 5, the benches' points and the loop model.** pfd_cp's lock run starts at the lock voltage
with the DAC's word flops at zero, so the detector is enabled at 9 ns and the run stops at 0.284 us
(Detector and pump); the loop model's edge loop runs on plain floats with two shortcuts that leave
every figure the same to the bit (Loop model); the whole deck corrects its preset at 70 ns and
releases the divider at 85 ns, and the loop bench runs each preset point once and stops it at 70 ns
(Loop bring-up); vco_bands pairs its halved-step run with a Kvco run and saves only what it reads
(Oscillator). The clean-clone run of dddb358 took 78.4 minutes of wall time and 327 of CPU. A run
of the same benches an hour earlier on the same machine, stopped when the loop bench failed at fast
(Loop bring-up, whole deck stopped at its first time point), had taken 20 to 45% less CPU for the
same decks (the loop bench 36.0 and 34.5 minutes at typ and slow, the model bench 13.0 to 14.1 a
corner), so the cost of a time point is not stable enough between runs to judge a budget by one run.
Tried and not taken: a half-rate behavioural oscillator in the settling run (Loop bring-up), shorter
or stepped vco_bands runs (Oscillator), and the drawn cell's DC devices in few fingers (Oscillator
cell layout).

**Where the floor lies.** A fixed tail current in place of the level loop does not shorten the
fit's holds. In the stepped deck of band 8 at typ, the frequency after each step of vctrl still
moved -1,553, -557, -342, -211, -121 and -57 ppm over successive 2 ns with the tail's gate held by a
source, against -1,381, -497, -429, -302, -187 and -86 ppm with the loop. The settling is the
varactor gates' bias, about 20 kohm of rppd into 180 fF (3.6 ns), so each of the seven later holds
needs about 14 ns to come within 60 ppm before its 11 ns reading. The whole deck has 7,545 equations
and takes 3.5 Newton iterations a time point, 85% of it in device evaluation (23 to 28 ms a point),
and the pump's locked run spends 88% of its time there too, most of it in the DAC and the two window
cells. Since attempt 4 the floor lies in the loop bench's ten-cycle parts (about 30,000 points at
the 5.6 ps ceiling, 18.7 to 26.7 CPU minutes a corner in the run of 4cc95d5) and settling run (8.0
to 10.7), in pfd_cp's thirteen locked runs (3.3 to 3.9 each) and in vco_bands (11 to 12 a corner).
The wall time needs the loop bench to start earlier or take less than about 50 minutes at fast.
