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
