# Phase noise and jitter estimate

ngspice has no periodic noise analysis and its devices are silent in a transient, so the
integrated jitter, the oscillator's phase noise and its figure of merit are estimates. They are
built from simulated sensitivities and device noise on the schematic, and each source is taken
through its own transfer to the output with the model's open-loop gain. The code is
model/noise.py, its decks are in benches/noise/, and the model bench calls
`jitter_estimate(run, params, open_loop_fn, chan_word)`. The noise bench runs the same code at
N = 28.2 for design work and gates nothing.

## Oscillator

The lock point is found as the band search finds it: the band whose frequency at the model's
search point (params.search_point_v, 0.52 V in the typical parameters) is nearest the channel,
then vctrl interpolated on that band from runs at the search point and 0.2 V either side. A
caller that has already chosen the band passes it as `band`.

The impulse sensitivity function (ISF) comes from three transients of the transistor oscillator
at that point, at 200 steps a period. All three carry the same kick source across the tank
(into tank_p, out of tank_n), with 24 trapezoidal pulses of 10 fC, 20 fC or none. The kicks are
10 periods and 1/24 of a period apart, so they sample the whole cycle once. After each kick the
delay of the kicked run's zero crossings against the unkicked run settles by a factor of about
0.82 a period (0.81 to 0.82 at the three corners) as the amplitude recovers, which is longer than
the spacing of the kicks. The delay at every crossing is therefore fitted as a sum over the kicks
of a step and a geometric tail with one common ratio, and each kick's phase shift is its step.
Crossings that a kick's pulse overlaps are left out. The shifts are fitted with a Fourier series
of four harmonics in rad/C. The two kick sizes give the same rms within 0.1%, while their mean
grows with the charge, so the sensitivity used is extrapolated to zero charge (twice the 10 fC
fit less the 20 fC fit).

Device noise comes from .noise at 16 equally spaced instants of one settled cycle. At each
instant every node of the oscillator's cells is held at its transient value through 1 H, which is
open at the oscillator frequency, and .noise is run at that frequency with the tank's differential
voltage as output and a current across the tank as input. Each device's contribution, referred
to that input, is its current noise density at the instant. Sources named flicker or 1/f are
taken to fall as 1/f from the oscillator frequency, as the kit's PSP and VBIC flicker sources do
from 10 kHz to 100 MHz (the rppd body noise falls as 1/f^0.996). The coil's winding nodes are not held, and the
bench's own resistors (band bits, vctrl source) are left out of the sum.

The phase noise follows Hajimiri and Lee, with h(x) the sensitivity in rad/C and S the referred
densities at instant x:

| term | single-sideband density L(f) |
|---|---|
| white | mean over the cycle of h(x)^2 S_white(x), over 2 (2 pi f)^2 |
| flicker | (mean over the cycle of h(x) sqrt(S_flicker(x, f)))^2 summed over devices, over 2 (2 pi f)^2 |

The figure of merit is FoM = L(1 MHz) - 20 log10(f0 / 1 MHz) + 10 log10(P / 1 mW), with P the
mean power drawn from vddh by the core, its followers and its bias divider in the unkicked run.

## Pump, filter and bias

The detector's outputs are held static and the pump output is held at the lock voltage through
1 MH, so that its DC current is the pump's and the hold is open from 10 kHz up. The operating
point is taken from a 2 us power-up transient, because the bias cell does not converge from zero
at the slow corner. .noise is run from 10 kHz to 40 MHz with vctrl as output and a current into
the pump output as input, with both sides on (the reset pulse), one side on (a residue or DAC
pulse) and both off. The varactor load on vctrl is the one measured in the oscillator run.

In lock the pump's own noise is weighted by the share of the reference period in each state.
Both sides conduct for the PFD reset pulse (params.pfd_reset_s). One side conducts for the mean
width of the modulator's residue, and the DAC for a pulse of the same charge, taken with the
pump's noise. The two are counted as uncorrelated, which overstates them. The filter's resistors
are taken with the pump off. The bias reference feeds the pump and the DAC alike, so outside the
reset pulse it only scales each cycle's net charge, whose mean the loop holds at zero. Its share
is the integrated relative noise of the pump current times the spread of the net charge.

## Modulator and DAC

The divider's edge error is the running sum of the modulus less N from kasdeg/mash.py, the
bit-exact copy of the RTL. The DAC word is the RTL's residue, in 1/64 of an oscillator period,
aligned to the cycle whose error it cancels and applied with a gain error of 10%. The residual is
taken as a time error at the detector over 2^18 reference cycles, and its density (Welch, Hann
windows of 2^15) goes to the output through G/(1 + G).

The fractional spur is the largest tone of that residual through G/(1 + G) above 10 kHz over the
channels 27.99, 28.001, 28.01, 28.2, 28.5 and 28.75, from a Hann-windowed FFT of 2^17 cycles,
with the same 10% gain error.

## Transfers to the output

| source | transfer to the output phase |
|---|---|
| oscillator | 1 / (1 + G) |
| pump, filter and bias, as a current at the pump output | (2 pi N / Icp) G / (1 + G) |
| modulator residual, as a time error at the detector | 2 pi f_out G / (1 + G) |

Each share is integrated from 10 kHz to 40 MHz and the shares are summed in quadrature. The
budgets are those of the architecture: 0.5 ps for the modulator with the DAC's gain within 10%,
0.3 ps for the oscillator and 0.3 ps for the pump, filter and bias, against the specification's
1.5 ps.

## Results

The figures below are from the noise bench (`signoff sim signoff/kasdeg.toml noise --corner CORNER`)
on the schematic at N = 28.2. Its loop is the model's filter impedance and delay with the typical
filter values, and the oscillator gain and pump current measured at each corner's lock point. The
model bench gives the specification's rows with the parameters fitted at each corner. The plot
doc/noise.png is drawn from the slow corner's run by doc/noise_plot.py.

| figure | typ | slow | fast |
|---|---|---|---|
| integrated jitter, 10 kHz to 40 MHz (ps rms) | 0.349 | 0.372 | 0.382 |
| modulator with the DAC at 10% gain error (ps) | 0.185 | 0.187 | 0.247 |
| oscillator (ps) | 0.130 | 0.128 | 0.113 |
| pump (ps) | 0.258 | 0.285 | 0.261 |
| filter resistors (ps) | 0.062 | 0.075 | 0.061 |
| bias (ps) | 0.002 | 0.002 | 0.002 |
| jitter with the DAC removed (ps) | 1.83 | 1.86 | 2.41 |
| oscillator L(1 MHz), free running (dBc/Hz) | -115.2 | -115.3 | -115.2 |
| oscillator figure of merit at 1 MHz (dB) | -174.0 | -174.2 | -173.7 |
| oscillator power on vddh (mW) | 16.3 | 16.1 | 17.5 |
| largest fractional spur, 10% DAC gain error (dBc) | -56.4 | -56.3 | -52.6 |
| kick relaxation a period | 0.818 | 0.808 | 0.820 |
| ngspice CPU time (s) | 299 | 283 | 323 |

The largest fractional spur is at N = 28.5, 31.25 MHz from the carrier, at every corner. The
DAC word peaks at code 63 at fractions 0.01, 0.2 and 0.99 and at 32 at 0.5, and never leaves
-64 to 64.

## Limitations

- Each device's sensitivity is the tank's ISF times the magnitude of its transfer to the tank at
  that instant, so a source whose transfer changes sign within the cycle is not modelled in its
  flicker term.
- The DAC is not yet in the pump cell, so its noise is taken as the pump's for the same charge.
