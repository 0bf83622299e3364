"""Waveform measurements shared by the benches."""

import pathlib

import numpy as np


class MeasureError(ValueError):
    pass


def read_wrdata(path, columns):
    """Read an ngspice wrdata file written with COLUMNS vectors; return time and one array each."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"missing {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from error
    if data.shape[1] != 2 * columns or data.shape[0] < 2:
        raise MeasureError(f"{path}: expected {2 * columns} columns, found {data.shape[1]} in {data.shape[0]} rows")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: values that are not finite")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return time, [data[:, 2 * k + 1] for k in range(columns)]


def _check(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal 1-d arrays of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("values that are not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    return time, value


def crossings(time, value, level=0.0, edge="rise"):
    """Times where VALUE crosses LEVEL on the given edge, by linear interpolation."""
    time, value = _check(time, value)
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge}")
    above = value > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(time, value, level=0.0, start=None, stop=None):
    """Mean frequency over whole cycles between START and STOP, from rising crossings."""
    edges = crossings(time, value, level)
    if start is not None:
        edges = edges[edges >= start]
    if stop is not None:
        edges = edges[edges <= stop]
    if edges.size < 3:
        raise MeasureError(f"only {edges.size} rising crossings of {level} in the window")
    return (edges.size - 1) / (edges[-1] - edges[0])


def phase_fit(edges, target_hz):
    """Least-squares frequency of a train of edge times, as an error in ppm of TARGET_HZ.

    The phase is the edge count, so the slope of count against time is the mean frequency
    and a phase offset at the start of the window does not bias it.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 3 or not np.all(np.isfinite(edges)):
        raise MeasureError("need three or more finite edge times")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError("edge times do not increase")
    if target_hz <= 0:
        raise MeasureError("target frequency must be positive")
    count = np.arange(edges.size, dtype=float)
    slope = np.polyfit(edges - edges[0], count, 1)[0]
    return (slope / target_hz - 1.0) * 1e6


def average_power(time, current, volts, start, stop):
    """Mean power drawn from a supply of VOLTS whose source current is CURRENT (ngspice sign)."""
    time, current = _check(time, current)
    if not start < stop or start < time[0] or stop > time[-1]:
        raise MeasureError("the window lies outside the waveform")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("fewer than two points in the window")
    t, i = time[inside], current[inside]
    # ngspice reports a source's current flowing into its positive node, so a load reads negative
    return -volts * np.trapezoid(i, t) / (t[-1] - t[0])


def settling_time(time, value, final, tolerance, start=0.0):
    """Time from START after which VALUE stays within TOLERANCE of FINAL; None if it never settles."""
    time, value = _check(time, value)
    if tolerance <= 0:
        raise MeasureError("tolerance must be positive")
    outside = np.nonzero(np.abs(value - final) > tolerance)[0]
    if outside.size == 0:
        return max(time[0] - start, 0.0)
    last = outside[-1]
    if last == time.size - 1:
        return None
    return time[last + 1] - start


STEP = 5.6e-12


def _trap_phase(freq_hz, step_s):
    freq = np.asarray(freq_hz, dtype=float)
    if not np.all(np.isfinite(freq)) or np.any(freq <= 0) or not step_s > 0:
        raise MeasureError("frequency and step must be finite and positive")
    phase = 2 * np.pi * freq * step_s
    if np.any(phase >= np.pi):
        raise MeasureError("fewer than two steps a cycle")
    return phase


def trap_error(freq_hz, step_s=STEP):
    """Relative frequency error of an LC oscillation integrated by trap at a fixed STEP_S.

    Trap maps the tank's resonance w onto (2 / h) atan(w h / 2), so a run reads low by about
    (w h)^2 / 12, 1,300 ppm at 50 steps a cycle.
    """
    phase = _trap_phase(freq_hz, step_s)
    error = 2 * np.arctan(phase / 2) / phase - 1.0
    return error if np.ndim(error) else float(error)


def trap_corrected(freq_hz, step_s=STEP):
    """The frequency that a run at STEP_S read as FREQ_HZ, corrected for trap's step error."""
    phase = _trap_phase(freq_hz, step_s)
    true = np.tan(phase / 2) / (np.pi * step_s)
    return true if np.ndim(true) else float(true)


def halved_step_error_ppm(freq_hz, halved_hz, step_s=STEP):
    """Error in ppm left in a corrected figure, from one run at STEP_S and one at half of it."""
    return (trap_corrected(freq_hz, step_s) / trap_corrected(halved_hz, step_s / 2) - 1.0) * 1e6
