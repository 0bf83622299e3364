"""Band-set and swing figures of a banded oscillator from its measured waveforms."""

import numpy as np

from kasdeg.measure import MeasureError, crossings


def band_figures(low_hz, high_hz):
    """Figures of a band set from each band's frequency at the lowest and highest control voltage.

    Bands are ranked by frequency, not by code. Overlap of two neighbours is the shared span as a
    share of the narrower band, and the step is the distance of their low edges over the wider band.
    """
    low = np.asarray(low_hz, dtype=float)
    high = np.asarray(high_hz, dtype=float)
    if low.ndim != 1 or low.shape != high.shape or low.size < 2:
        raise MeasureError("need two or more bands with a low and a high frequency each")
    if not (np.all(np.isfinite(low)) and np.all(np.isfinite(high))) or np.any(low <= 0):
        raise MeasureError("band frequencies must be finite and positive")
    width = high - low
    if np.any(width <= 0):
        raise MeasureError("a band does not rise with its control voltage")
    order = np.argsort(low)
    low, high, width = low[order], high[order], width[order]
    overlap = (high[:-1] - low[1:]) / np.minimum(width[:-1], width[1:])
    step = (low[1:] - low[:-1]) / np.maximum(width[:-1], width[1:])
    return {
        "f_low_hz": float(low[0]),
        "f_high_hz": float(high.max()),
        "overlap_min_pct": float(100.0 * overlap.min()),
        "step_over_width_max": float(step.max()),
        "width_min_hz": float(width.min()),
        "width_max_hz": float(width.max()),
    }


def cover_margins(f_low_hz, f_high_hz, low_hz=3.45e9, high_hz=3.60e9):
    """Margins of the band set's edges beyond the range LOW_HZ to HIGH_HZ, each and the smaller."""
    values = [f_low_hz, f_high_hz, low_hz, high_hz]
    if not all(np.isfinite(values)) or min(values) <= 0 or f_low_hz >= f_high_hz or low_hz >= high_hz:
        raise MeasureError("need finite positive edges, the lower one first")
    low = low_hz - f_low_hz
    high = f_high_hz - high_hz
    return {"low_edge_margin_hz": float(low), "high_edge_margin_hz": float(high), "cover_margin_hz": float(min(low, high))}


def kvco_spread(vctrl, freq_hz, lower, upper):
    """Largest relative departure of the local slope from the mean slope between LOWER and UPPER."""
    vctrl = np.asarray(vctrl, dtype=float)
    freq = np.asarray(freq_hz, dtype=float)
    if vctrl.ndim != 1 or vctrl.shape != freq.shape or vctrl.size < 3:
        raise MeasureError("need three or more control voltages with a frequency each")
    if np.any(np.diff(vctrl) <= 0):
        raise MeasureError("control voltages must increase")
    if not lower < upper:
        raise MeasureError("the window is empty")
    slope = np.diff(freq) / np.diff(vctrl)
    middle = 0.5 * (vctrl[1:] + vctrl[:-1])
    inside = (middle >= lower) & (middle <= upper)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("fewer than two slopes inside the window")
    nominal = (np.interp(upper, vctrl, freq) - np.interp(lower, vctrl, freq)) / (upper - lower)
    if nominal == 0:
        raise MeasureError("no tuning inside the window")
    return float(np.max(np.abs(slope[inside] / nominal - 1.0)))


def _waveforms(values):
    """Broadcast terminal voltages (arrays or constants) to one common length."""
    arrays = [np.atleast_1d(np.asarray(value, dtype=float)) for value in values]
    lengths = {array.size for array in arrays if array.size > 1}
    if len(lengths) > 1:
        raise MeasureError("terminal waveforms differ in length")
    if any(array.ndim != 1 or array.size == 0 for array in arrays):
        raise MeasureError("a terminal waveform is empty or not one-dimensional")
    length = lengths.pop() if lengths else 1
    arrays = [np.broadcast_to(array, (length,)) if array.size == 1 else array for array in arrays]
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise MeasureError("terminal waveforms must be finite")
    return arrays


def terminal_peak(*terminals):
    """Largest voltage between any two of a device's terminals over the record."""
    if len(terminals) < 2:
        raise MeasureError("a device needs two or more terminals")
    arrays = _waveforms(terminals)
    return float(max(np.max(np.abs(arrays[i] - arrays[k]))
                     for i in range(len(arrays)) for k in range(i + 1, len(arrays))))


def hbt_peaks(collector, base, emitter):
    """Largest Vce, largest Vcb and smallest Vcb of a bipolar transistor over the record."""
    collector, base, emitter = _waveforms((collector, base, emitter))
    return {
        "vce_max": float(np.max(collector - emitter)),
        "vcb_max": float(np.max(collector - base)),
        "vcb_min": float(np.min(collector - base)),
    }


def nearest_band(frequency_at, target_hz):
    """Band code whose frequency is nearest TARGET_HZ, and every frequency read on the way.

    frequency_at(code) is the band's frequency at the search point; code 0 is the highest band. The
    codes are halved as the binary band search does, then the two bands either side of the target
    are compared.
    """
    found = {}
    low, high = 0, 15
    while low < high:
        code = (low + high + 1) // 2
        found[code] = frequency_at(code)
        if found[code] >= target_hz:
            low = code
        else:
            high = code - 1
    for code in (low, low + 1):
        if code <= 15 and code not in found:
            found[code] = frequency_at(code)
    code = min((key for key in (low, low + 1) if key in found), key=lambda key: abs(found[key] - target_hz))
    return code, found


def cycle_swings(time, value):
    """Peak-to-peak of VALUE in each whole cycle between rising zero crossings, with each cycle's end time."""
    time, value = _checked_record(time, value)
    edges = crossings(time, value)
    if edges.size < 2:
        raise MeasureError("fewer than two rising crossings, no whole cycle")
    index = np.searchsorted(time, edges)
    swings = np.array([np.ptp(value[start:stop]) for start, stop in zip(index[:-1], index[1:])])
    if np.any(swings <= 0):
        raise MeasureError("a cycle without swing")
    return edges[1:], swings


def envelope_figures(ends, swings, start, final_cycles=20, tolerance=0.01):
    """Settling and overshoot of a swing envelope after START.

    The final value is the mean of the last FINAL_CYCLES swings. Settling is the time from START
    to the end of the last cycle outside TOLERANCE of it, or None when that cycle is the last one
    before the final window. Every cycle is checked, so a ring is seen whatever its phase.
    """
    ends = np.asarray(ends, dtype=float)
    swings = np.asarray(swings, dtype=float)
    if ends.ndim != 1 or ends.shape != swings.shape:
        raise MeasureError("cycle ends and swings must be equal 1-d arrays")
    if not (np.all(np.isfinite(ends)) and np.all(np.isfinite(swings))):
        raise MeasureError("cycle ends and swings must be finite")
    if np.any(np.diff(ends) <= 0) or np.any(swings <= 0):
        raise MeasureError("cycle ends must increase and swings must be positive")
    if not 0 < tolerance < 1 or final_cycles < 2:
        raise MeasureError("need a tolerance between 0 and 1 and two or more final cycles")
    keep = ends > start
    ends, swings = ends[keep], swings[keep]
    if swings.size < final_cycles + 2:
        raise MeasureError(f"only {swings.size} cycles after the start, {final_cycles + 2} needed")
    final = float(np.mean(swings[-final_cycles:]))
    outside = np.nonzero(np.abs(swings / final - 1.0) > tolerance)[0]
    if outside.size == 0:
        settle = 0.0
    elif outside[-1] >= swings.size - final_cycles:
        settle = None
    else:
        settle = float(ends[outside[-1]] - start)
    return {"final": final, "settle": settle, "overshoot": float(np.max(swings) / final - 1.0)}


def _checked_record(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 3:
        raise MeasureError("time and value must be equal 1-d arrays of three points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("the record holds values that are not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    return time, value
