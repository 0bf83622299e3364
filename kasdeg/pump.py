"""Detector and pump measurements: reference ripple, spur, up/down mismatch and the reset pulse."""

import re

import numpy as np

from kasdeg.measure import MeasureError, _check, crossings, frequency, trap_corrected


TRANSIENT_COUNTS = {"iterations": "Transient iterations", "points": "Accepted timepoints",
                    "rejected": "Rejected timepoints"}


def transient_counts(log):
    """Newton iterations, accepted and rejected time points of the one transient whose rusage lines LOG holds."""
    counts = {}
    for key, label in TRANSIENT_COUNTS.items():
        found = re.findall(rf"^\s*{label}\s*=\s*(.*?)\s*$", log, re.MULTILINE)
        if len(found) != 1:
            raise MeasureError(f"the log holds {len(found)} lines of {label}, exactly one is needed")
        if not re.fullmatch(r"\d+", found[0]):
            raise MeasureError(f"garbled count: {label} = {found[0]}")
        counts[key] = int(found[0])
    if counts["points"] < 2 or counts["iterations"] < counts["points"]:
        raise MeasureError(f"{counts['iterations']} iterations for {counts['points']} accepted points is no transient")
    return counts


def tone_amplitude(time, value, frequency, start, stop):
    """Peak amplitude of the FREQUENCY component of VALUE over the whole periods that end at STOP.

    A straight line is fitted and taken out first, because the loop is still drifting slowly
    and a ramp leaks into the fundamental of a finite window.
    """
    time, value = _check(time, value)
    if frequency <= 0:
        raise MeasureError("frequency must be positive")
    if not start < stop or start < time[0] or stop > time[-1]:
        raise MeasureError("the window lies outside the waveform")
    periods = int(np.floor((stop - start) * frequency + 1e-9))
    if periods < 2:
        raise MeasureError(f"the window holds {periods} periods of {frequency:g} Hz, two or more are needed")
    begin = stop - periods / frequency

    grid = np.linspace(begin, stop, 64 * periods + 1)
    inside = (time >= begin) & (time <= stop)
    if np.count_nonzero(inside) < 8 * periods:
        raise MeasureError("fewer than eight points a period in the window")
    sampled = np.interp(grid, time, value)

    # uniform resampling from the simulator's own time points
    phase = 2 * np.pi * frequency * (grid - begin)
    basis = np.column_stack([np.ones_like(grid), grid - begin])
    line, *_ = np.linalg.lstsq(basis, sampled, rcond=None)
    residue = sampled - basis @ line
    weight = np.full(grid.size, 1.0)
    weight[0] = weight[-1] = 0.5
    cosine = 2 * np.sum(weight * residue * np.cos(phase)) / (grid.size - 1)
    sine = 2 * np.sum(weight * residue * np.sin(phase)) / (grid.size - 1)
    return float(np.hypot(cosine, sine))


def window_halves(time, value, frequency, start, stop):
    """Mean and FREQUENCY amplitude of VALUE over each half of the whole periods that end at STOP.

    Each half holds a whole number of periods, so the ripple drops out of the means.
    """
    time, value = _check(time, value)
    if frequency <= 0:
        raise MeasureError("frequency must be positive")
    periods = int(np.floor((stop - start) * frequency + 1e-9))
    if periods < 4:
        raise MeasureError(f"the window holds {periods} periods of {frequency:g} Hz, four or more are needed")
    if start < time[0] or stop > time[-1]:
        raise MeasureError("the window lies outside the waveform")
    half = periods // 2
    middle = stop - half / frequency
    first = middle - half / frequency
    means = []
    amplitudes = []
    for begin, end in ((first, middle), (middle, stop)):
        grid = np.linspace(begin, end, 64 * half + 1)
        means.append(float(np.trapezoid(np.interp(grid, time, value), grid) / (end - begin)))
        amplitudes.append(tone_amplitude(time, value, frequency, begin, end))
    return means, amplitudes


def halves_change(time, value, frequency, start, stop):
    """Change of the mean, in V, and of the FREQUENCY amplitude, in dB, from the window's first half to its second,
    and the larger of the two amplitudes."""
    means, amplitudes = window_halves(time, value, frequency, start, stop)
    if min(amplitudes) <= 0:
        raise MeasureError("a half of the window holds no ripple at the reference")
    return means[1] - means[0], float(20 * np.log10(amplitudes[1] / amplitudes[0])), max(amplitudes)


def settled_spread(time, value, frequency, start, stop, drift_v, spread_db, floor_v):
    """Change of the mean, in V, and of the FREQUENCY amplitude, in dB, from the window's first half to its second.

    Fails when the mean moves by more than DRIFT_V or the amplitude by more than SPREAD_DB. The amplitude
    test is skipped when both halves stay under FLOOR_V, because a ripple that small moves by decibels
    with a fraction of a picosecond of phase.
    """
    drift, spread, largest = halves_change(time, value, frequency, start, stop)
    if abs(drift) > drift_v:
        raise MeasureError(f"the mean moves by {drift * 1e3:.2f} mV between the halves of the window, "
                           f"more than {drift_v * 1e3:g} mV, so the loop is not settled")
    if largest >= floor_v and abs(spread) > spread_db:
        raise MeasureError(f"the ripple moves by {spread:.2f} dB between the halves of the window, "
                           f"more than {spread_db:g} dB, so the loop is not settled")
    return drift, spread


def reference_spur_dbc(kvco_hz_per_v, amplitude_v, reference_hz):
    """Narrow-band FM sideband of a ripple of AMPLITUDE_V at REFERENCE_HZ on the control voltage."""
    if kvco_hz_per_v <= 0 or reference_hz <= 0:
        raise MeasureError("oscillator gain and reference frequency must be positive")
    if not np.isfinite(amplitude_v) or amplitude_v <= 0:
        raise MeasureError(f"ripple amplitude {amplitude_v} is not a positive number")
    return float(20 * np.log10(kvco_hz_per_v * amplitude_v / (2 * reference_hz)))


def mismatch_pct(volts, up, down, low, high):
    """Worst |up - down| over their mean, in percent, for output voltages from LOW to HIGH."""
    volts, up = _check(volts, up)
    _, down = _check(volts, down)
    if not low < high or volts[0] > low + 1e-9 or volts[-1] < high - 1e-9:
        raise MeasureError(f"the sweep {volts[0]:g} to {volts[-1]:g} V does not cover {low:g} to {high:g} V")
    inside = (volts >= low - 1e-9) & (volts <= high + 1e-9)
    mean = (up[inside] + down[inside]) / 2
    if np.any(mean <= 0) or np.any(up[inside] <= 0) or np.any(down[inside] <= 0):
        raise MeasureError("an up or down current is not positive, so a switch or a source is off")
    return float(np.max(np.abs(up[inside] - down[inside]) / mean) * 100)


def current_at(volts, current, point):
    """Current interpolated at the output voltage POINT."""
    volts, current = _check(volts, current)
    if not volts[0] <= point <= volts[-1]:
        raise MeasureError(f"{point:g} V lies outside the sweep")
    return float(np.interp(point, volts, current))


def overlap_width(time, first, second, level, start, stop):
    """Mean width of the intervals in which FIRST and SECOND both stand above LEVEL, within START to STOP.

    In lock this is the reset pulse: both outputs are up from the later edge until the reset.
    """
    time, first = _check(time, first)
    _, second = _check(time, second)
    both = np.minimum(first, second)
    rises = crossings(time, both, level, "rise")
    falls = crossings(time, both, level, "fall")
    widths = []
    for rise in rises[(rises >= start) & (rises < stop)]:
        after = falls[falls > rise]
        if after.size and after[0] <= stop:
            widths.append(after[0] - rise)
    if not widths:
        raise MeasureError("no interval with both outputs up in the window")
    return float(np.mean(widths))


def step_frequencies(time, value, step_s, before, after):
    """Frequencies of VALUE over the window BEFORE a control step at STEP_S and the window AFTER it.

    Each window is (start, stop) and must lie wholly on its side of the step and inside the record, so
    that a run cut short fails instead of reading fewer cycles.
    """
    time, value = _check(time, value)
    (first, last), (settled, stop) = before, after
    if not first < last <= step_s < settled < stop:
        raise MeasureError(f"the windows {first:g} to {last:g} s and {settled:g} to {stop:g} s do not lie "
                           f"on either side of the step at {step_s:g} s")
    if first < time[0] or stop > time[-1] * (1 + 1e-9):
        raise MeasureError(f"the record from {time[0]:g} to {time[-1]:g} s does not hold both windows")
    return frequency(time, value, 0.0, first, last), frequency(time, value, 0.0, settled, stop)


def oscillator_gain(volts, read_hz, step_s):
    """Oscillator gain in Hz/V between two control voltages, from frequencies that trap read at STEP_S.

    Each frequency is corrected for trap's step error first, because the error grows with frequency
    and would take about 0.4% off the gain at 5.6 ps and 3.5 GHz.
    """
    volts = np.asarray(volts, dtype=float)
    read = np.asarray(read_hz, dtype=float)
    if volts.shape != (2,) or read.shape != (2,) or not np.all(np.isfinite(volts)):
        raise MeasureError("the gain needs two control voltages and two frequencies")
    if not volts[1] > volts[0]:
        raise MeasureError("the control voltages must rise")
    low, high = trap_corrected(read, step_s)
    gain = (high - low) / (volts[1] - volts[0])
    if gain <= 0:
        raise MeasureError(f"the frequency does not rise with the control voltage ({gain / 1e6:.1f} MHz/V)")
    return float(gain)
