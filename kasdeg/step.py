"""Phase step of the closed loop: phase records, settling, overshoot and model agreement."""

import numpy as np

from kasdeg.measure import MeasureError

SETTLE_SHARE = 0.05
PEAK_FLOOR = 0.01
FINAL_SHARE = 0.25


def _edges(values, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
        raise MeasureError(f"{name}: need two or more finite edge times")
    if np.any(np.diff(values) <= 0):
        raise MeasureError(f"{name}: edge times do not increase")
    return values


def oscillator_phase(edges, times):
    """Oscillator phase in cycles at TIMES, counted from the first edge and interpolated between edges."""
    edges = _edges(edges, "oscillator")
    times = np.asarray(times, dtype=float)
    if times.min() < edges[0] or times.max() > edges[-1]:
        raise MeasureError("a time lies outside the oscillator's edges")
    return np.interp(times, edges, np.arange(edges.size, dtype=float))


def phase_record(osc_edges, ref_edges, fdiv_edges, moduli, n_div, ref_hz):
    """Output phase error and the modulator's residue at each reference edge, in seconds of the output.

    As the model's phase step: the phase at reference edge j is theta(t_j) - theta_0 - j N cycles,
    theta_0 taken at the divider's first edge, and the residue is the sum of the first j division
    moduli less j N. MODULI are the division cycles that start at the divider's edges.
    """
    ref_edges = _edges(ref_edges, "reference")
    fdiv_edges = _edges(fdiv_edges, "divider")
    moduli = np.asarray(moduli, dtype=float)
    if n_div <= 0 or ref_hz <= 0:
        raise MeasureError("N and the reference frequency must be positive")
    count = min(ref_edges.size, moduli.size + 1)
    if count < 8:
        raise MeasureError(f"only {count} reference edges with known moduli")
    times = ref_edges[:count]
    theta = oscillator_phase(osc_edges, np.concatenate([[fdiv_edges[0]], times]))
    index = np.arange(count)
    unit = n_div * ref_hz
    phase = (theta[1:] - theta[0] - index * n_div) / unit
    totals = np.concatenate([[0.0], np.cumsum(moduli)])[:count]
    residue = (totals - index * n_div) / unit
    return {"t_s": times, "phase_s": phase, "residue_s": residue}


def step_figures(t_s, phase_s, residue_s, step_s):
    """Settling time to 5% of the step, first zero crossing and peak overshoot of a phase record.

    The oscillator's phase cannot follow the residue cycle by cycle, far above the loop's bandwidth,
    so it settles to the residue's mean, which is taken off. What is left starts negative (the
    reference ahead by STEP_S) and settles to a small static offset, the mean of the last quarter,
    which must itself lie within the settling band, so a record still moving at its end never
    gives a figure. The peak is the largest excursion of opposite sign to the start, and one under
    1% of the step is taken for ripple, not an overshoot.
    """
    t_s, phase_s, residue_s = (np.asarray(values, dtype=float) for values in (t_s, phase_s, residue_s))
    if t_s.ndim != 1 or t_s.shape != phase_s.shape or t_s.shape != residue_s.shape or t_s.size < 16:
        raise MeasureError("the phase record needs 16 or more equal-length samples")
    error = phase_s - np.mean(residue_s)
    if not (np.all(np.isfinite(t_s)) and np.all(np.isfinite(error))):
        raise MeasureError("the phase record holds values that are not finite")
    if np.any(np.diff(t_s) <= 0):
        raise MeasureError("the record's times do not increase")
    if not np.isfinite(step_s) or step_s == 0:
        raise MeasureError("the step must be a finite, nonzero time")

    tolerance = SETTLE_SHARE * abs(step_s)
    tail = t_s >= t_s[0] + (1 - FINAL_SHARE) * (t_s[-1] - t_s[0])
    final = float(np.mean(error[tail]))
    error = error - final
    if np.max(np.abs(error[tail])) > tolerance:
        raise MeasureError("the record has not settled within 5% of the step by its last quarter")
    sign = -np.sign(step_s)
    if np.sign(error[0]) != sign or abs(error[0]) < 0.25 * abs(step_s):
        raise MeasureError(f"the record starts at {error[0] * 1e12:.1f} ps, not near minus the step "
                           f"of {step_s * 1e12:.1f} ps")

    outside = np.nonzero(np.abs(error) > tolerance)[0]
    last = outside[-1]
    if tail[last]:
        raise MeasureError("the record leaves the settling band in its last quarter")
    # the band is left between samples LAST and LAST + 1
    a, b = abs(error[last]), abs(error[last + 1])
    fraction = (a - tolerance) / (a - b) if a != b else 0.0
    settle = t_s[last] + fraction * (t_s[last + 1] - t_s[last]) - t_s[0]

    crossed = np.nonzero(np.sign(error) != sign)[0]
    if crossed.size == 0:
        raise MeasureError("the record never crosses zero, so it has no overshoot")
    k = crossed[0]
    zero = t_s[k - 1] + error[k - 1] / (error[k - 1] - error[k]) * (t_s[k] - t_s[k - 1]) - t_s[0]
    peak = float(np.max(-sign * error[k:]))
    if peak < PEAK_FLOOR * abs(step_s):
        raise MeasureError(f"the overshoot of {peak * 1e12:.2f} ps is below 1% of the step")
    return {"settle_s": float(settle), "zero_s": float(zero), "peak_s": peak, "final_s": final}


def agreement_pct(model, transistors):
    """Disagreement of two positive figures, max(m/t, t/m) - 1, in percent."""
    for name, value in (("model", model), ("transistor", transistors)):
        if not np.isfinite(value) or value <= 0:
            raise MeasureError(f"the {name} figure must be positive and finite, not {value}")
    return (max(model / transistors, transistors / model) - 1.0) * 100.0
