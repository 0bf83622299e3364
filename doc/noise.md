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
caller that has already chosen the band passes it as `band`. The model bench also passes the lock
point's control voltage, frequency and slope from its fitted curve (`lock`), and the search runs are
then left out. The frequency there only places the kicks and sets the step, because the kicked
runs give the frequency that the estimate uses. The search runs step their first 25 ns by the
truncation error, as the kick runs below do, and read the last 30 ns at 50 steps a period.

The impulse sensitivity function (ISF) comes from two transients of the transistor oscillator at
that point, kicked with opposite signs. Both carry the same kick source across the tank (into
tank_p, out of tank_n) with trapezoidal pulses, of +10 fC in one run and -10 fC in the other. The
first 24 kicks are 10 periods and 1/24 of a period apart, so they sample the whole cycle once, and
two check kicks of twice the charge follow on the same schedule, near the phases of the first two.
After each kick the delay between the two runs' zero crossings settles by a factor of 0.81 to 0.86 a
period at the three corners as the amplitude recovers, which is longer than the spacing of the
kicks. The delay at every crossing is therefore fitted as a sum over the kicks of a step and a
geometric tail with one common ratio, and each kick's phase shift is half its step. Crossings that a
kick's pulse overlaps are left out, and a kick's phase counts from the crossing halfway between the
two runs.

Half the difference of the two runs is odd in the charge, so the term by which a single run's mean
sensitivity grows with its charge cancels, and the 24 kicks give the sensitivity at zero charge
directly. Their shifts are fitted with a Fourier series of four harmonics in rad/C. Each check
kick's shift per coulomb must agree with that fit at its phase within 10% of the fit's rms
(kick_linearity_pct), or the estimate fails because the kicks are not small. A cubic term that moves
the check kicks by 10% moves the sensitivity at 10 fC by a third of that. The single 10 fC kicks
scatter about the fit by up to 0.6% of the rms at typ and 2.0% at slow, so a tighter bound would
fail on the fit and not on the kicks. The frequency and the power are the two runs' mean over the
kicks, which is the unkicked oscillator's to second order in the charge.

Both runs step the start-up as coarsely as trap's truncation error allows (about 20 steps a period)
and switch to 200 steps a period 3 ns before their record starts, 6 periods before the first kick.
The switch is a pause and resume of the same transient, so the tank keeps its state. At the model
bench's lock point at typ the pair's frequency over the kicks came out 13 ppm below, and its power
0.013% below, those of an unkicked run stepped at 200 a period from zero (scratch runs of c41f104
and 482131c).

Device noise comes from .noise at 16 equally spaced instants of one settled cycle, which the kicked
run writes at a pause 3.5 periods before the first kick. At each instant every node of the
oscillator's cells is held at its transient value through 1 H, which is open at the oscillator
frequency, and .noise is run at that frequency with the tank's differential voltage as output and a
current across the tank as input. Each device's contribution, referred to that input, is its current
noise density at the instant. Sources named flicker or 1/f are taken to fall as 1/f from the
oscillator frequency, as the kit's PSP and VBIC flicker sources do from 10 kHz to 100 MHz (the rppd
body noise falls as 1/f^0.996). The coil's winding nodes are not held, and the bench's own resistors
(band bits, vctrl source) are left out of the sum.

The phase noise follows Hajimiri and Lee, with h(x) the sensitivity in rad/C and S the referred
densities at instant x:

| term | single-sideband density L(f) |
|---|---|
| white | mean over the cycle of h(x)^2 S_white(x), over 2 (2 pi f)^2 |
| flicker | (mean over the cycle of h(x) sqrt(S_flicker(x, f)))^2 summed over devices, over 2 (2 pi f)^2 |

The figure of merit is FoM = L(1 MHz) - 20 log10(f0 / 1 MHz) + 10 log10(P / 1 mW), with P the
mean power drawn from vddh by the core, its followers and its bias divider in the unkicked run.
L(1 MHz) here is the sum of the tank's own sources and the tail gate term below.

## Tail gate

Noise on the tail's gate (xvco.trim) moves the frequency through the tail current, because the
cell's capacitance and the held swing both depend on it. The kicks enter the tank only, so this
path is estimated on its own at the same lock point.

The slope K comes from two transients of the oscillator with +1 uA and -1 uA stepped into the gate
1 ns after the operating point, so that both start from the same one. Each runs 100 ns, stepped by
the truncation error up to 70 ns and with trap at a hundredth of the period from there, and the
last 25 ns are read. The amplitude hold acts in both runs, so K is the
slope with the hold closed. Both frequencies are corrected for trap's step error, and K is their
difference over 2 uA. The two halves of each run's window must agree within 10% of the difference
between the runs, or the estimate fails as not settled.

The gate's noise is a .noise run from 10 kHz to 100 MHz with the tail node (xvco.tail) as output
and a current into the gate as input. Every cell node of the oscillator is held at its mean over
the whole cycles of both runs, through 1 MH, so the devices sit at their running operating point
and the holds are open over the band. Each device's contribution referred to that input is its
equivalent current into the gate, the tail device's own channel noise included. The sources are
summed in three shares:

| share | devices |
|---|---|
| cell | the drawn cell's bias diode M3, tail device M4 and gate resistor R20 |
| bias | the bias cell |
| hold | every other block of the oscillator except the tank (the amplitude hold) |

The core, the coil, the varactors, the isolated well and the bench's own sources are left out.
The decks name only the gate node and the cell's M4, so they serve any amplitude hold that drives
the gate.

The free-running density of the term is K^2 S(f) / (2 f^2), with S the summed gate current
density. It reaches the output through 1 / (1 + G) like the tank's own sources.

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
| oscillator, tank and tail gate | 1 / (1 + G) |
| pump, filter and bias, as a current at the pump output | (2 pi N / Icp) G / (1 + G) |
| modulator residual, as a time error at the detector | 2 pi f_out G / (1 + G) |

Each share is integrated from 10 kHz to 40 MHz and the shares are summed in quadrature. The
budgets are those of the architecture: 0.5 ps for the modulator with the DAC's gain within 10%,
0.3 ps for the oscillator and 0.3 ps for the pump, filter and bias, against the specification's
1.5 ps.

## Results

The figures below are from the noise bench (`signoff sim signoff/kasdeg.toml noise --corner CORNER`)
on the schematic at N = 28.2, in runs of commit 04e0345 at typ, 482131c at fast and 2ee2850 at slow.
These differ only in the bound on the check kicks (2% before 04e0345, which no run reached) and in
2ee2850's solving the transients with KLU. Its loop is the model's filter impedance and delay with
the typical filter values, and the oscillator gain and pump current measured at each corner's lock
point. The model bench gives the specification's rows with the parameters fitted at each corner. The
plot doc/noise.png was drawn from an earlier slow run, before the kick pair, by doc/noise_plot.py
and has not been redrawn. Slow and fast ran one simulation at a time (KASDEG_NGSPICE_JOBS=1), typ
two.

| figure | typ | slow | fast |
|---|---|---|---|
| integrated jitter, 10 kHz to 40 MHz (ps rms) | 0.377 | 0.402 | 0.371 |
| modulator with the DAC at 10% gain error (ps) | 0.204 | 0.191 | 0.232 |
| oscillator, tank's own sources (ps) | 0.142 | 0.149 | 0.126 |
| oscillator, tail gate (ps) | 0.051 | 0.115 | 0.045 |
| pump (ps) | 0.271 | 0.289 | 0.250 |
| filter resistors (ps) | 0.067 | 0.077 | 0.057 |
| bias (ps) | 0.002 | 0.002 | 0.002 |
| jitter with the DAC removed (ps) | 2.01 | 1.90 | 2.27 |
| lock point, band and vctrl (V) | 6, 0.448 | 2, 0.532 | 12, 0.630 |
| oscillator L(1 MHz), free running, both terms (dBc/Hz) | -113.3 | -111.5 | -113.8 |
| tank's own sources alone (dBc/Hz) | -113.9 | -113.8 | -114.4 |
| tail gate alone (dBc/Hz) | -122.0 | -115.3 | -122.6 |
| output L(1 MHz), loop closed (dBc/Hz) | -110.1 | -108.9 | -111.4 |
| oscillator figure of merit at 1 MHz (dB) | -172.5 | -170.8 | -172.4 |
| oscillator power on vddh (mW) | 15.2 | 14.8 | 17.0 |
| tail current, settled (mA) | 2.54 | 2.62 | 2.81 |
| slope against the gate current (MHz/uA) | +0.308 | -0.580 | +0.322 |
| gate noise at 1 MHz, cell, bias and hold (pA/rtHz) | 1.35, 2.00, 2.71 | 1.49, 2.51, 2.99 | 1.26, 1.77, 2.43 |
| largest fractional spur, 10% DAC gain error (dBc) | -55.1 | -56.0 | -53.4 |
| ISF rms at zero charge (rad/pC) | 1.419 | 1.211 | 1.626 |
| check kicks off the ISF fit (% of its rms) | 0.95 | 1.49 | 1.15 |
| kick relaxation a period | 0.851 | 0.812 | 0.862 |
| ngspice CPU time, search runs included (s) | 476 | 525 | 553 |

Against the noise bench's run of c41f104 at typ, with the three kick runs and the cycle run, the
same lock point gave the same jitter within 0.004%, the tank's share within 0.06%, L(1 MHz) of the
tank within 0.005 dB and the figure of merit within 0.002 dB. The tail gate's slope moved by +0.7%
(0.306 to 0.308 MHz/uA) with the new stepping of its runs, and its share with it. The pump, filter,
bias and modulator shares and the spur did not move. The ngspice CPU at typ fell from 1,086 to 476
s.

The largest fractional spur is at N = 28.5, 31.25 MHz from the carrier, at every corner. The
DAC word peaks at code 63 at fractions 0.01, 0.2 and 0.99 and at 32 at 0.5, and never leaves
-64 to 64.

The tail gate's slope changes size and sign from band to band. Scratch runs of the same code at
the typical corner gave +0.35 MHz/uA in band 8 at 0.52 V (-120.9 dBc/Hz at 1 MHz) and
+1.22 MHz/uA in the lowest band at 0.25 V (-110.7 dBc/Hz), where the term is larger than the
tank's own sources. A channel at the bottom of the range therefore sees a worse oscillator than
the one at N = 28.2. Per milliampere of tail current the settled oscillator moves 1.7 to 8.5 MHz,
well below the 20 to 30 MHz/mA that the small-signal Ceq suggests, because the held swing and the
varactors answer the tail as well. The two kick runs go side by side unless KASDEG_NGSPICE_JOBS is 1.

## Limitations

- The tail gate term uses the static slope K at every offset. Above the amplitude hold's bandwidth
  the hold no longer opposes the gate current, and above the pole of R20 with M4's gate the current
  no longer reaches the tail, so the term is approximate above a few megahertz.
- The detector devices of the amplitude hold are taken at their mean operating point, while in the
  oscillator they conduct in pulses.
- Each device's sensitivity is the tank's ISF times the magnitude of its transfer to the tank at
  that instant, so a source whose transfer changes sign within the cycle is not modelled in its
  flicker term.
- The DAC is not yet in the pump cell, so its noise is taken as the pump's for the same charge.
