"""Checks of the ten-cycle runs of the whole transistor deck."""

import math

import numpy as np

from kasdeg.measure import MeasureError, crossings

PRESET_TOLERANCE_V = 0.010


def check_start(vctrl_v, preset_v, tolerance_v=PRESET_TOLERANCE_V):
    """Raise unless vctrl at the first reference edge is within TOLERANCE_V of its preset."""
    if not (math.isfinite(vctrl_v) and math.isfinite(preset_v)):
        raise MeasureError("vctrl or its preset is not finite")
    if abs(vctrl_v - preset_v) > tolerance_v:
        raise MeasureError(f"vctrl is {vctrl_v:.4f} V at the first reference edge, "
                           f"{(vctrl_v - preset_v) * 1e3:+.1f} mV from its preset, so the run did not start in lock")


def sign_errors(early_v, late_v):
    """Runs whose correction on C1 has the wrong sign.

    EARLY_V is the change of the C1 node over the run with the reference ahead of the divider,
    which must pump up, and LATE_V that of the run with the reference behind, which must pump down.
    A change of exactly zero is no correction and counts as wrong.
    """
    for name, value in (("early", early_v), ("late", late_v)):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError(f"the {name} run's correction is not a finite number: {value!r}")
    return int(not early_v > 0) + int(not late_v < 0)


def swing_settled(time, wave, start, tolerance=0.01, least_cycles=20):
    """Time from which every cycle's peak-to-peak swing stays within TOLERANCE of the final swing.

    Cycles run between rising zero crossings after START, and the final swing is the mean of the
    last five. Returns the settling time and the final swing; raises unless LEAST_CYCLES settled
    cycles follow, so that a frequency can still be read after it.
    """
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape or not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))):
        raise MeasureError("time and wave must be equal 1-d arrays of finite values")
    if not 0 < tolerance < 1:
        raise MeasureError("tolerance must lie between 0 and 1")
    rises = crossings(time, wave, 0.0)
    rises = rises[rises >= start]
    if rises.size < least_cycles + 6:
        raise MeasureError(f"{rises.size} cycles after {start * 1e9:g} ns, too few to judge the swing")
    index = np.searchsorted(time, rises)
    swings = np.array([np.ptp(wave[first:last + 1]) for first, last in zip(index[:-1], index[1:])])
    final = float(np.mean(swings[-5:]))
    if not final > 0:
        raise MeasureError("the oscillator has no swing")
    tail = swings[-least_cycles:]
    if np.ptp(tail) / final > tolerance / 2:
        raise MeasureError(f"the swing still moves by {np.ptp(tail) / final:.2%} over the last {least_cycles} "
                           f"cycles before {rises[-1] * 1e9:.1f} ns, so it has not settled")
    outside = np.nonzero(np.abs(swings / final - 1.0) > tolerance)[0]
    first = 0 if outside.size == 0 else outside[-1] + 1
    if swings.size - first < least_cycles:
        raise MeasureError(f"the swing settles to {tolerance:.0%} only {swings.size - first} cycles "
                           f"before the end of the window at {rises[-1] * 1e9:.1f} ns")
    return float(rises[first]), final
