"""Charge of the cancellation DAC, cycle by cycle, and its gain and linearity."""

import numpy as np

from kasdeg.measure import MeasureError, _check


def cycle_charges(time, current, starts, period):
    """Charge of CURRENT over each cycle [start, start + PERIOD), by the trapezoid rule."""
    time, current = _check(time, current)
    starts = np.asarray(starts, dtype=float)
    if period <= 0 or starts.size == 0:
        raise MeasureError("need a positive period and at least one cycle")
    if starts.min() < time[0] or starts.max() + period > time[-1]:
        raise MeasureError("a cycle lies outside the waveform")
    cumulative = np.concatenate([[0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))])
    return np.interp(starts + period, time, cumulative) - np.interp(starts, time, cumulative)


def gain_and_linearity(codes, charges, lsb):
    """Gain of each sign against LSB, the offset, and the integral nonlinearity in LSB.

    The gain of a sign is the slope of a least-squares line through that sign's codes, over
    LSB. The nonlinearity is the largest distance of any code from one line through all codes.
    """
    codes = np.asarray(codes, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if codes.shape != charges.shape or codes.size < 4:
        raise MeasureError("codes and charges must be equal arrays of four or more")
    if not np.all(np.isfinite(charges)) or not lsb > 0:
        raise MeasureError("charges must be finite and the step positive")
    positive, negative = codes > 0, codes < 0
    if np.count_nonzero(positive) < 2 or np.count_nonzero(negative) < 2:
        raise MeasureError("each sign needs two codes or more")
    gain_positive = np.polyfit(codes[positive], charges[positive], 1)[0] / lsb
    gain_negative = np.polyfit(codes[negative], charges[negative], 1)[0] / lsb
    slope, offset = np.polyfit(codes, charges, 1)
    inl = np.max(np.abs(charges - (slope * codes + offset))) / lsb
    return gain_positive, gain_negative, offset / lsb, inl
