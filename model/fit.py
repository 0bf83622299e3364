"""Fit the loop model to block benches at one corner."""

import argparse
import itertools
import math
import os
import pathlib
import re
import resource
import sys

import numpy as np

from kasdeg.bench import BenchError, Run, figures
from kasdeg.divider import DRIVE
from kasdeg.measure import MeasureError, crossings, halved_step_error_ppm, read_wrdata, trap_corrected
from kasdeg.pump import overlap_width
from model.params import BANDS, Params

ROOT = pathlib.Path(__file__).resolve().parent.parent
OSC_POINTS = [0.1, 0.25, 0.4, 0.52, 0.65, 0.8, 0.95, 1.1]
# first and later holds of the stepped run: those of the first band, and the longest. Every later
# band starts from the settling times of the band before it, with OSC_HOLD_MARGIN, and a hold that
# does not settle is raised by OSC_HOLD_RAISE.
OSC_FIRST_HOLD_S = (55e-9, 100e-9)
OSC_LATER_HOLD_S = (32e-9, 50e-9)
OSC_HOLD_MARGIN = 1.15
OSC_HOLD_RAISE = 1.35
OSC_HOLD_GRID_S = 0.5e-9
# half the level loop's ring period (about 22 ns), so that a ring shows at least half its amplitude
# in the window at any phase
OSC_WINDOW_S = 11e-9
OSC_LEAST_CYCLES = 20
ENVELOPE_BAND = 0.005
# after a step the frequency creeps on the level loop's slow pole, and a spread of 60 ppm over the
# window leaves about 100 ppm to go at typ
FREQUENCY_BAND = 60e-6
# tank equation: the AC deck's frequencies and vctrl grid, the bands and levels of the fitted and
# held-out transients, and the largest held-out error that the fit lets through
TANK_FREQUENCIES = (3.0e9, 4.2e9, 7)
TANK_GRID = (-0.4, 0.05, 41)
TANK_BANK_V = 0.6
TANK_VARACTOR_BAND = 8
TANK_FIT = ((0, 8, 15), (0.1, 0.6, 1.1))
TANK_HELD = ((4, (0.4, 0.52)), (11, (0.65, 0.8)))
TANK_LIMIT_PPM = 500
TANK_SLOPE_LIMIT_PCT = 10
# first hold of the first fitted run, and the shortest later holds of the fitted runs with their
# ceiling. A carried hold is never shorter than these, because a raised run costs a whole minute:
# slow's band 15 starts in 59 ns, and after the 0.5 V step the frequency still creeps by about 70 ppm
# at 50 ns in band 0 at typ.
TANK_FIRST_HOLD_S = 65e-9
TANK_LATER_HOLDS_S = (60e-9, 25e-9)
TANK_LATER_CEILING_S = 80e-9
DESCRIBING_POINTS = 24
# the frequency creeps on a pole of about 19 ns after each step, so the fit reads where each hold is
# heading from three 5.5 ns windows at its end; a ratio closer to one would extrapolate noise
TANK_TAIL_S = 16.5e-9
TANK_TAIL_RATIO = 0.9
OSC_STEP = "5.6p"
HALVED_STEP = "2.8p"
STEP_CHECK = (8, 0.52)
DIV_BAND, DIV_VCTRL = 8, 0.6
# the divider's clock at DIV_BAND and DIV_VCTRL from vco_bands' deck at each corner (schematic,
# trap-corrected, one 31 ns run a corner)
DIV_CLOCK_HZ = {"typ": 3.482e9, "slow": 3.334e9, "fast": 3.640e9}
DIV_RELEASES = ((18e-9, 28), (30e-9, 16))
# the reset before the second release asserts 7.2 ns after the first, because at 6 ns trap's step
# collapses in the first cell's HBT at typ and slow; the earlier time is the fallback
DIV_RESETS_S = (15.2e-9, 14e-9)
PFD_WINDOW_S = (20e-9, 60e-9)
PRESET_SPAN_V = 0.1
FILTER_ROLES = ("r1", "c1", "c2", "r3", "c3")
MODELS = {"rppd": 3, "rsil": 3, "rhigh": 3, "cap_cmim": 2, "cap_rfcmim": 3}
DAC_NOTE = ("nominal structure (unit Icp / 256, pulse 4 oscillator periods), because the DAC leaf "
            "has not been measured")


class FitError(RuntimeError):
    pass


def band_bits(code):
    return {f"b{k}": (code >> k) & 1 for k in range(4)}


# oscillator

def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def vertex(time, value, index):
    """Value at the vertex of the parabola through the sample INDEX and its two neighbours."""
    if index == 0 or index == value.size - 1:
        return value[index]
    t = time[index - 1:index + 2] - time[index]
    v = value[index - 1:index + 2]
    a, b, c = np.polyfit(t, v, 2)
    if a == 0:
        return value[index]
    peak = -b / (2 * a)
    if abs(peak) > max(-t[0], t[2]):
        return value[index]
    return c - b * b / (4 * a)


def cycles(time, value):
    """Rising zero crossings, and the frequency and peak-to-peak swing of each whole cycle between them."""
    edges = crossings(time, value)
    if edges.size < 3:
        raise MeasureError(f"only {edges.size} rising crossings")
    bounds = np.searchsorted(time, edges)
    swings = []
    for start, stop in zip(bounds[:-1], bounds[1:]):
        if stop - start < 4:
            raise MeasureError("fewer than four samples in a cycle")
        segment = slice(max(start - 1, 0), min(stop + 1, time.size))
        t, v = time[segment], value[segment]
        inner = slice(start - segment.start, stop - segment.start)
        high = inner.start + int(np.argmax(v[inner]))
        low = inner.start + int(np.argmin(v[inner]))
        swings.append(vertex(t, v, high) - vertex(t, v, low))
    return edges, 1.0 / np.diff(edges), np.asarray(swings)


def spread(values):
    """Largest departure of any value from the mean of all, relative to the mean."""
    mean = np.mean(values)
    if not mean > 0:
        raise MeasureError("a swing or frequency that is not positive")
    return float(np.max(np.abs(values / mean - 1.0)))


def hold_reading(time, value, start, stop):
    """Frequency over the whole cycles between START and STOP, with the spread of the cycle-by-cycle
    swing and frequency about their means over the same cycles."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("time and value must be equal 1-d arrays of finite values")
    if not start < stop or start < time[0] or stop > time[-1] + 1e-15:
        raise MeasureError("the window lies outside the waveform")
    inside = (time >= start) & (time <= stop)
    edges, freqs, swings = cycles(time[inside], value[inside])
    if swings.size < OSC_LEAST_CYCLES:
        raise MeasureError(f"{swings.size} whole cycles in the window, {OSC_LEAST_CYCLES} are needed")
    return {"hz": float((edges.size - 1) / (edges[-1] - edges[0])), "swing": float(np.mean(swings)),
            "envelope": spread(swings), "frequency": spread(freqs)}


def final_frequency(time, value, stop, span=TANK_TAIL_S):
    """Frequency that the run at STOP is heading for: an Aitken extrapolation over three equal windows
    ending at STOP, or the last window's own frequency where the three do not decay geometrically."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    parts = []
    for index in range(3):
        start = stop - span * (3 - index) / 3
        inside = (time >= start) & (time <= start + span / 3)
        edges, _, _ = cycles(time[inside], value[inside])
        parts.append((edges.size - 1) / (edges[-1] - edges[0]))
    first, second = parts[1] - parts[0], parts[2] - parts[1]
    if first == 0 or not 0 < second / first < TANK_TAIL_RATIO:
        return float(parts[2])
    ratio = second / first
    return float(parts[2] + second * ratio / (1 - ratio))


def settled(reading):
    return reading["envelope"] <= ENVELOPE_BAND and reading["frequency"] <= FREQUENCY_BAND


def hold_ends(first, hold, count):
    """End of every hold; HOLD is one later hold for all or one for each later level."""
    holds = list(hold) if np.ndim(hold) else [hold] * (count - 1)
    if len(holds) != count - 1:
        raise FitError(f"{len(holds)} later holds for {count} levels")
    return list(first + np.concatenate(([0.0], np.cumsum(holds))))


def settling_time(time, value, start, stop):
    """Time from START to the earliest window end on a grid of OSC_HOLD_GRID_S back from STOP after
    which every window up to STOP reads settled, or None when the window at STOP does not."""
    end = stop
    while end - OSC_WINDOW_S >= start - 1e-15:
        try:
            calm = settled(hold_reading(time, value, end - OSC_WINDOW_S, end))
        except MeasureError:
            calm = False
        if not calm:
            break
        end -= OSC_HOLD_GRID_S
    if end == stop:
        return None
    return float(end + OSC_HOLD_GRID_S - start)


def oscillator_run(run, band, levels, first, hold, step=OSC_STEP, name=None):
    """One transient of BAND with vctrl stepped through LEVELS; the reading at the end of every hold,
    and the varactor load at each level of the deck."""
    if not 1 <= len(levels) <= len(OSC_POINTS):
        raise FitError(f"the stepped oscillator deck takes 1 to {len(OSC_POINTS)} control voltages")
    # levels beyond the run's end keep the curve's points, so that the load is read there too
    volts = list(levels) + OSC_POINTS[len(levels):]
    params = {f"v{index + 1}": f"{level:g}" for index, level in enumerate(volts)}
    params.update(band_bits(band), first=f"{first * 1e9:g}n", tstep=step)
    ends = hold_ends(first, hold, len(levels))
    if len(levels) < len(OSC_POINTS):
        params["tstop"] = f"{ends[-1] * 1e9:g}n"
    params.update({f"hold{index + 2}": f"{length * 1e9:g}n" for index, length in enumerate(np.diff(ends))})
    log = run.simulate("model/vco_curve.sp", name=name or f"osc_{band}", params=params)
    time, (differential,) = read_wrdata(run.folder / "waves.txt", 1)
    found = figures(log)
    loads = [found.get(f"vctrl_load_ff_{index}") for index in range(1, len(OSC_POINTS) + 1)]
    if None in loads:
        raise FitError("the oscillator deck printed no varactor load at some level")
    readings = []
    for level, start, end in zip(levels, [0.0] + ends[:-1], ends):
        try:
            reading = hold_reading(time, differential, end - OSC_WINDOW_S, end)
            reading["settles_s"] = settling_time(time, differential, start, end)
            if end - start >= TANK_TAIL_S:
                reading["final_hz"] = final_frequency(time, differential, end)
        except MeasureError as error:
            raise FitError(f"band {band} at {level:g} V: {error}") from error
        readings.append(reading)
    return readings, [load * 1e-15 for load in loads]


def whole_ns(seconds):
    return math.ceil(seconds * 1e9 - 1e-6) * 1e-9


def raised(hold, limits):
    return min(whole_ns(hold * OSC_HOLD_RAISE), limits[1])


def starting_hold(reading, limits):
    """A hold for the next band from the settling time of this band's hold at the same level."""
    return min(whole_ns(reading["settles_s"] * OSC_HOLD_MARGIN), limits[1])


def stepped_readings(run, band, levels, first, holds, limits, name):
    """Readings of one stepped run, repeated with each hold that did not settle raised; the readings,
    loads and holds of the run that settled."""
    for attempt in itertools.count(1):
        readings, loads = oscillator_run(run, band, levels, first, holds, name=f"{name}_{attempt}")
        loose = [index for index, reading in enumerate(readings) if not settled(reading)]
        if not loose:
            return readings, loads, first, holds, attempt
        lengths = [first, *holds]
        ceilings = [limits[0][1]] + [limits[1][1]] * len(holds)
        stuck = [index for index in loose if lengths[index] >= ceilings[index]]
        if stuck:
            index = stuck[0]
            reading = readings[index]
            raise FitError(f"band {band} at {levels[index]:g} V: the swing still moves "
                           f"{100 * reading['envelope']:.2f}% and the frequency {1e6 * reading['frequency']:.0f} ppm "
                           f"about their means at the end of a hold of {lengths[index] * 1e9:g} ns")
        if 0 in loose:
            first = raised(first, limits[0])
        holds = [raised(hold, limits[1]) if index + 1 in loose else hold for index, hold in enumerate(holds)]


def oscillator(run, bands, report):
    """Every band's curve: from the tank equation when every band is asked for, otherwise from one
    stepped run a band."""
    if sorted(bands) == list(range(BANDS)):
        return tank_curves(run, report)
    return stepped_curves(run, bands, report)


def stepped_curves(run, bands, report):
    """Every band's curve from one stepped run each, each hold raised until the swing and frequency
    settle at its end."""
    curves = [None] * BANDS
    loads = []
    first, holds = OSC_FIRST_HOLD_S[0], [OSC_LATER_HOLD_S[0]] * (len(OSC_POINTS) - 1)
    longest = [0.0, 0.0]
    runs = 0
    worst = {"envelope": 0.0, "frequency": 0.0}
    # the highest bands (lowest codes) ring longest, so they come last and set the holds of no
    # other band
    for band in sorted(bands, reverse=True):
        readings, band_loads, first, holds, attempts = stepped_readings(
            run, band, OSC_POINTS, first, holds, (OSC_FIRST_HOLD_S, OSC_LATER_HOLD_S), f"osc_{band}")
        runs += attempts
        curve = [reading["hz"] for reading in readings]
        if np.any(np.diff(curve) <= 0):
            raise FitError(f"band {band}: frequency does not rise with vctrl: {curve}")
        curves[band] = curve
        loads.extend(band_loads)
        longest = [max(longest[0], first), max(longest[1], *holds)]
        for key in worst:
            worst[key] = max(worst[key], max(reading[key] for reading in readings))
        first = starting_hold(readings[0], OSC_FIRST_HOLD_S)
        holds = [starting_hold(reading, OSC_LATER_HOLD_S) for reading in readings[1:]]
    report.update(osc_first_hold_ns=longest[0] * 1e9, osc_hold_ns=longest[1] * 1e9, osc_runs=runs,
                  osc_envelope_spread_pct=100 * worst["envelope"], osc_frequency_spread_ppm=1e6 * worst["frequency"])
    return curves, max(loads)


# tank equation

def step_seconds(step):
    match = re.fullmatch(r"([0-9.]+)p", step)
    if not match:
        raise FitError(f"time step {step!r} is not in ps")
    return float(match.group(1)) * 1e-12


def trap_read(freq_hz, step_s):
    """What a trap run at STEP_S reads for a true FREQ_HZ, the inverse of trap_corrected."""
    return math.atan(math.pi * freq_hz * step_s) / (math.pi * step_s)


def describing_nodes(count=DESCRIBING_POINTS):
    """Nodes and weights of (2 / pi) times the integral of g(x) sqrt(1 - x^2) over -1 to 1, which is
    (1 / pi) times the integral of g(cos theta) sin^2 theta over a whole cycle."""
    angles = np.arange(1, count + 1) * np.pi / (count + 1)
    return np.cos(angles), 2.0 / (count + 1) * np.sin(angles) ** 2


class Tank:
    """Small-signal capacitance of the tank without its coil, from the AC deck: every band at
    TANK_BANK_V and one band over a grid of vctrl, each against frequency."""

    def __init__(self, freqs, bank, volts, varactor, bank_v=TANK_BANK_V):
        self.freqs = np.asarray(freqs, dtype=float)
        self.bank = np.asarray(bank, dtype=float)
        self.volts = np.asarray(volts, dtype=float)
        self.varactor = np.asarray(varactor, dtype=float)
        self.bank_v = float(bank_v)
        if self.bank.shape != (BANDS, self.freqs.size) or self.varactor.shape != (self.volts.size, self.freqs.size):
            raise FitError(f"tank tables of {self.bank.shape} and {self.varactor.shape} for {self.freqs.size} "
                           f"frequencies and {self.volts.size} control voltages")
        for table in (self.freqs, self.bank, self.volts, self.varactor):
            if not np.all(np.isfinite(table)):
                raise FitError("a tank capacitance or axis that is not finite")
        if self.freqs.size < 4 or np.any(np.diff(self.freqs) <= 0) or np.any(np.diff(self.volts) <= 0):
            raise FitError("the tank's frequencies and control voltages must rise, four frequencies at least")
        if np.any(self.bank <= 0):
            raise FitError("a band's tank capacitance is not positive")
        if not self.volts[0] <= self.bank_v <= self.volts[-1]:
            raise FitError(f"the bank's control voltage {self.bank_v:g} V lies outside the varactor's sweep")
        from scipy.interpolate import CubicSpline
        self._spline = CubicSpline
        self._bank = CubicSpline(self.freqs, self.bank, axis=1)
        self._varactor = CubicSpline(self.freqs, self.varactor, axis=1)
        self._nodes = describing_nodes()
        self.check()

    def check(self):
        """Every bank bit must add capacitance, and the varactor's must fall from the curve's first
        control voltage to its last, or the frequency would not rise with either. Near the top of the
        span the small-signal capacitance can turn up again, which the swing's average smooths out."""
        for bit in range(4):
            steps = np.array([self.bank[code | 1 << bit] - self.bank[code] for code in range(BANDS)
                              if not code >> bit & 1])
            if np.any(steps <= 0):
                raise FitError(f"bank bit {bit} does not add capacitance in every band")
        ends = [np.argmin(np.abs(self.volts - volts)) for volts in (OSC_POINTS[0], OSC_POINTS[-1])]
        if ends[1] - ends[0] < 2 or np.any(self.varactor[ends[1]] >= self.varactor[ends[0]]):
            raise FitError("the varactor's capacitance does not fall as vctrl rises")

    def _inside(self, hz):
        if not self.freqs[0] <= hz <= self.freqs[-1]:
            raise FitError(f"{hz / 1e9:.4f} GHz lies outside the AC deck's {self.freqs[0] / 1e9:g} to "
                           f"{self.freqs[-1] / 1e9:g} GHz")

    def bank_c(self, band, hz):
        self._inside(hz)
        return float(self._bank(hz)[band])

    def varactor_c(self, vctrl, hz, amplitude=0.0):
        """The varactor's share at VCTRL, averaged over a swing of AMPLITUDE in vctrl's terms by the
        describing function."""
        self._inside(hz)
        nodes, weights = self._nodes
        volts = vctrl + amplitude * nodes
        if volts.min() < self.volts[0] - 1e-9 or volts.max() > self.volts[-1] + 1e-9:
            raise FitError(f"a swing of {amplitude:.3f} V about {vctrl:g} V leaves the varactor's sweep")
        shape = self._spline(self.volts, self._varactor(hz))
        return float(np.dot(weights, shape(volts)))

    def capacitance(self, band, vctrl, hz, amplitude=0.0):
        return self.bank_c(band, hz) + self.varactor_c(vctrl, hz, amplitude) - self.varactor_c(self.bank_v, hz)


def quadratic_weights(points, at):
    """Lagrange weights of the parabola through three POINTS, at AT."""
    a, b, c = points
    return np.array([(at - b) * (at - c) / ((a - b) * (a - c)), (at - a) * (at - c) / ((b - a) * (b - c)),
                     (at - a) * (at - b) / ((c - a) * (c - b))])


class TankFit:
    """f = 1 / (2 pi sqrt(L C)), with C the tank's small-signal capacitance at f, the varactor's share
    averaged over GAIN times the swing, and a fixed capacitance that the fitted bands set and that is
    a parabola in the bank's capacitance between them. The swing is a parabola in the bank's
    capacitance and in vctrl between the fitted transients."""

    REFERENCE_HZ = 3.5e9

    def __init__(self, tank, bands, levels, swing, inductance, gain, extra):
        self.tank = tank
        self.bands = list(bands)
        self.levels = list(levels)
        self.swing = np.asarray(swing, dtype=float)
        self.inductance = float(inductance)
        self.gain = float(gain)
        self.extra = np.asarray(extra, dtype=float)
        self._places = np.array([tank.bank_c(band, self.REFERENCE_HZ) for band in self.bands])

    def band_weights(self, band):
        return quadratic_weights(self._places, self.tank.bank_c(band, self.REFERENCE_HZ))

    def amplitude(self, band, vctrl):
        return self.gain * float(self.band_weights(band) @ self.swing @ quadratic_weights(self.levels, vctrl))

    def frequency(self, band, vctrl, iterations=8):
        """True frequency, found by iterating on the capacitance's dependence on frequency."""
        if not self.inductance > 0:
            raise FitError("the fitted inductance is not positive")
        extra = float(self.band_weights(band) @ self.extra)
        amplitude = self.amplitude(band, vctrl)
        hz = self.REFERENCE_HZ
        for _ in range(iterations):
            capacitance = self.tank.capacitance(band, vctrl, hz, amplitude) + extra
            if not capacitance > 0:
                raise FitError(f"band {band} at {vctrl:g} V: the tank's capacitance is not positive")
            hz = 1.0 / (2 * math.pi * math.sqrt(self.inductance * capacitance))
        return hz


def fit_tank(tank, points):
    """The tank equation fitted to transient POINTS, (band, vctrl, true frequency, swing) at every
    band and level of a three-by-three set."""
    from scipy.optimize import least_squares

    bands = sorted({point[0] for point in points})
    levels = sorted({point[1] for point in points})
    if len(bands) != 3 or len(levels) != 3 or len(points) != 9:
        raise FitError(f"the tank fit takes three bands at three levels, not {len(points)} points")
    table = {(band, level): (hz, swing) for band, level, hz, swing in points}
    if len(table) != 9:
        raise FitError("a band and level given twice")
    swing = np.array([[table[band, level][1] for level in levels] for band in bands])
    measured = np.array([table[band, level][0] for band in bands for level in levels])
    if not (np.all(np.isfinite(measured)) and np.all(measured > 0) and np.all(swing > 0)):
        raise FitError("a fitted frequency or swing that is not positive")

    def model(values):
        inductance, gain, *extra = values
        return TankFit(tank, bands, levels, swing, inductance * 1e-9, gain, np.array(extra) * 1e-15)

    def residual(values):
        fitted = model(values)
        try:
            found = np.array([fitted.frequency(band, level) for band in bands for level in levels])
        except FitError:
            return np.full(measured.size, 1e6)
        return (found / measured - 1.0) * 1e6

    start = []
    for band, level in zip(bands, levels):
        hz = table[band, level][0]
        start.append(1e9 / ((2 * math.pi * hz) ** 2 * tank.capacitance(band, level, min(max(hz, tank.freqs[0]),
                                                                                          tank.freqs[-1]))))
    solution = least_squares(residual, [float(np.mean(start)), 0.1, 0.0, 0.0, 0.0],
                             bounds=([0.5, 0.0, -500, -500, -500], [20.0, 2.0, 500, 500, 500]),
                             x_scale=[0.01, 0.05, 1.0, 1.0, 1.0], max_nfev=400)
    if not solution.success:
        raise FitError(f"the tank fit did not converge: {solution.message}")
    fitted = model(solution.x)
    fitted.residual_ppm = float(np.max(np.abs(residual(solution.x))))
    return fitted


def held_out_errors(fitted, held):
    """Worst frequency error in ppm of the equation at HELD, (band, vctrl, true frequency) in pairs of
    one band, with its band and vctrl, and the worst error of the slope between each pair in percent."""
    worst = None
    slope_worst = None
    for (band, low, low_hz), (other, high, high_hz) in zip(held[::2], held[1::2]):
        if band != other or not high > low:
            raise FitError("held-out points come in pairs of one band at two rising control voltages")
        found = [fitted.frequency(band, low), fitted.frequency(band, high)]
        for volts, hz, model_hz in ((low, low_hz, found[0]), (high, high_hz, found[1])):
            error = (model_hz / hz - 1.0) * 1e6
            if worst is None or abs(error) > abs(worst[0]):
                worst = (error, band, volts)
        measured_slope = (high_hz - low_hz) / (high - low)
        if not measured_slope > 0:
            raise FitError(f"band {band}: the held-out frequency does not rise from {low:g} to {high:g} V")
        error = ((found[1] - found[0]) / (high - low) / measured_slope - 1.0) * 100
        if slope_worst is None or abs(error) > abs(slope_worst[0]):
            slope_worst = (error, band, 0.5 * (low + high))
    if worst is None:
        raise FitError("no held-out points")
    return {"osc_fit_error_ppm": worst[0], "osc_fit_error_band": worst[1], "osc_fit_error_vctrl_v": worst[2],
            "osc_fit_slope_error_pct": slope_worst[0], "osc_fit_slope_error_band": slope_worst[1],
            "osc_fit_slope_error_vctrl_v": slope_worst[2]}


def tank_ac(run):
    """The Tank at the corner, from one AC deck."""
    low, step, count = TANK_GRID
    start, stop, points = TANK_FREQUENCIES
    output = run.folder / "tank_ac.txt"
    output.unlink(missing_ok=True)
    log = run.simulate("model/tank_ac.sp", name="tank_ac", params={
        "vbank": f"{TANK_BANK_V:g}", "bandv": TANK_VARACTOR_BAND, "vlow": f"{low:g}", "vstep": f"{step:g}",
        "vcount": count, "fstart": f"{start / 1e9:g}g", "fstop": f"{stop / 1e9:g}g", "fcount": points})
    return tank_from_ac(output, figures(log).get("points"))


def tank_from_ac(path, printed):
    """Tank from the AC deck's wrdata file: a frequency and a capacitance a row, TANK_FREQUENCIES rows
    for every band and then for every level of TANK_GRID."""
    low, step, count = TANK_GRID
    start, stop, points = TANK_FREQUENCIES
    blocks = BANDS + count
    if printed != blocks:
        raise FitError(f"the tank's AC deck ran {printed} of {blocks} points")
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise FitError(f"tank AC output: {error}") from error
    if data.shape != (blocks * points, 2):
        raise FitError(f"tank AC output of {data.shape}, expected {(blocks * points, 2)}")
    freqs = np.linspace(start, stop, points)
    if not np.allclose(data[:, 0].reshape(blocks, points), freqs, rtol=1e-6):
        raise FitError("tank AC output out of order")
    table = data[:, 1].reshape(blocks, points)
    return Tank(freqs, table[:BANDS], low + step * np.arange(count), table[BANDS:])


def tank_curves(run, report):
    """Every band's curve from the tank equation, fitted to stepped runs of TANK_FIT and checked
    against those of TANK_HELD."""
    clock = cpu_seconds()
    tank = tank_ac(run)
    report["osc_ac_cpu_s"] = cpu_seconds() - clock
    step = step_seconds(OSC_STEP)
    first = TANK_FIRST_HOLD_S
    longest = [0.0, 0.0]
    runs = 0
    worst = {"envelope": 0.0, "frequency": 0.0}
    loads = []
    measured = {}
    fitted_holds = list(TANK_LATER_HOLDS_S)
    plan = [(band, TANK_FIT[1], True) for band in sorted(TANK_FIT[0], reverse=True)]
    plan += [(band, levels, False) for band, levels in TANK_HELD]
    for band, levels, fitted_run in plan:
        if fitted_run:
            holds, limits = fitted_holds, (OSC_FIRST_HOLD_S, (OSC_LATER_HOLD_S[0], TANK_LATER_CEILING_S))
        else:
            holds, limits = [OSC_LATER_HOLD_S[0]] * (len(levels) - 1), (OSC_FIRST_HOLD_S, OSC_LATER_HOLD_S)
        readings, band_loads, first, holds, attempts = stepped_readings(run, band, list(levels), first, holds,
                                                                        limits, f"tank_{band}")
        runs += attempts
        loads.extend(band_loads)
        longest = [max(longest[0], first), max(longest[1], *holds)]
        for key in worst:
            worst[key] = max(worst[key], max(reading[key] for reading in readings))
        for level, reading in zip(levels, readings):
            if "final_hz" not in reading:
                raise FitError(f"band {band} at {level:g} V: a hold shorter than {TANK_TAIL_S * 1e9:g} ns")
            measured[band, level] = (trap_corrected(reading["final_hz"], step), reading["swing"])
        first = max(starting_hold(readings[0], OSC_FIRST_HOLD_S), OSC_FIRST_HOLD_S[0])
        if fitted_run:
            fitted_holds = [max(starting_hold(reading, limits[1]), floor)
                            for reading, floor in zip(readings[1:], TANK_LATER_HOLDS_S)]

    fitted = fit_tank(tank, [(band, level, *measured[band, level]) for band in TANK_FIT[0] for level in TANK_FIT[1]])
    held = [(band, level, measured[band, level][0]) for band, levels in TANK_HELD for level in levels]
    checks = held_out_errors(fitted, held)
    curves = [[trap_read(fitted.frequency(band, volts), step) for volts in OSC_POINTS] for band in range(BANDS)]
    for band, curve in enumerate(curves):
        if np.any(np.diff(curve) <= 0):
            raise FitError(f"band {band}: frequency does not rise with vctrl: {curve}")
    report.update(checks)
    report.update(osc_fit_residual_ppm=fitted.residual_ppm, tank_inductance_nh=fitted.inductance * 1e9,
                  tank_swing_gain=fitted.gain,
                  **{f"tank_fixed_{band}_ff": float(value) * 1e15 for band, value in zip(fitted.bands, fitted.extra)},
                  osc_first_hold_ns=longest[0] * 1e9, osc_hold_ns=longest[1] * 1e9, osc_runs=runs,
                  osc_envelope_spread_pct=100 * worst["envelope"], osc_frequency_spread_ppm=1e6 * worst["frequency"])
    judge_held_out(checks)
    return curves, max(loads)


def judge_held_out(checks):
    if abs(checks["osc_fit_error_ppm"]) > TANK_LIMIT_PPM or abs(checks["osc_fit_slope_error_pct"]) > TANK_SLOPE_LIMIT_PCT:
        raise FitError(f"the tank equation misses the held-out runs by {checks['osc_fit_error_ppm']:+.1f} ppm "
                       f"(band {checks['osc_fit_error_band']} at {checks['osc_fit_error_vctrl_v']:g} V) and their "
                       f"slope by {checks['osc_fit_slope_error_pct']:+.2f}%")


def point_frequency(run, band, vctrl, first, step):
    readings, _ = oscillator_run(run, band, [vctrl], first, first, step=step, name=f"osc_point_{step}")
    if not settled(readings[0]):
        raise FitError(f"band {band} at {vctrl:g} V with a {step}s step: the swing moves "
                       f"{100 * readings[0]['envelope']:.2f}% at {first * 1e9:g} ns")
    return readings[0]["hz"]


def step_check(run, params, first_ns):
    """Trap's residual step error from one point at the halved step, and the stepped curve against a
    deck held at that point alone, as read."""
    band, vctrl = STEP_CHECK
    first = first_ns * 1e-9
    point = point_frequency(run, band, vctrl, first, OSC_STEP)
    halved = point_frequency(run, band, vctrl, first, HALVED_STEP)
    stepped = params.osc_hz[band][params.osc_v.index(vctrl)]
    return {"step_error_ppm": halved_step_error_ppm(point, halved),
            "curve_vs_point_ppm": (stepped / point - 1.0) * 1e6,
            "step_check_band": band, "step_check_vctrl_v": vctrl}


# pump and preset

def preset_point(volts, current):
    """Voltage and output resistance of the preset from its current into the output (out of the pump
    positive) against the output voltage."""
    volts = np.asarray(volts, dtype=float)
    current = np.asarray(current, dtype=float)
    flips = np.nonzero(np.diff(np.sign(current)) < 0)[0]
    if flips.size != 1 or np.count_nonzero(np.diff(np.sign(current)) > 0):
        raise FitError("the preset current must cross zero once, falling")
    k = flips[0]
    point = float(volts[k] + current[k] * (volts[k + 1] - volts[k]) / (current[k] - current[k + 1]))
    near = np.abs(volts - point) <= PRESET_SPAN_V
    slope = np.polyfit(volts[near], current[near], 1)[0]
    return point, float(-1.0 / slope)


def pump(run):
    run.simulate("model/pump.sp", name="pump")
    volts, (up, down) = read_wrdata(run.folder / "pump_currents.dat", 2)
    sweep, (preset,) = read_wrdata(run.folder / "pump_preset.dat", 1)
    search_point, preset_ohm = preset_point(sweep, preset)
    return {
        "pump_v": [float(v) for v in volts],
        "pump_up_a": [float(max(i, 0.0)) for i in up],
        "pump_down_a": [float(max(i, 0.0)) for i in down],
        "search_point_v": search_point,
        "preset_ohm": preset_ohm,
    }


def reset_pulse(run):
    run.simulate("model/pfd.sp", name="pfd")
    time, (up, down, _, _) = read_wrdata(run.folder / "pfd_pulses.dat", 4)
    return overlap_width(time, up, down, run.vdd / 2, *PFD_WINDOW_S)


# divider

def divider(run):
    """Release to first edge, in oscillator periods, at each modulus of DIV_RELEASES.

    The divider runs from the followers' stand-in of the divider bench at the clock of DIV_BAND and
    DIV_VCTRL. A run that stops in a time step too small where the reset asserts is repeated once
    with the reset 1.2 ns earlier.
    """
    if run.corner not in DIV_CLOCK_HZ or run.corner not in DRIVE:
        raise FitError(f"no divider clock for corner {run.corner}")
    drive = DRIVE[run.corner]
    for reset_at in DIV_RESETS_S:
        try:
            run.simulate("model/div_release.sp", name=f"div_release_{reset_at * 1e9:g}n",
                         params={"treset": f"{reset_at * 1e9:g}n", "fclk": f"{DIV_CLOCK_HZ[run.corner]:.6g}",
                                 "swing": drive["vpp"], "common": drive["common_v"], "rsource": drive["ohm"]})
            break
        except BenchError as error:
            if "Timestep too small" not in str(error) or reset_at == DIV_RESETS_S[-1]:
                raise
    time, (osc, fdiv, reset) = read_wrdata(run.folder / "div_release.dat", 3)
    periods = release_periods(time, osc, fdiv, reset, run.vdd / 2, DIV_RELEASES)
    moduli = sorted(periods)
    return {"div_release_moduli": moduli, "div_release_periods": [periods[m] for m in moduli]}


def release_periods(time, osc, fdiv, reset, level, releases):
    """Oscillator periods from each release of the reset near its nominal time to the next fdiv edge,
    with the oscillator's frequency taken over the releases."""
    edges = crossings(time, osc, 0.0)
    first, last = releases[0][0] - 3e-9, releases[-1][0] + 7e-9
    edges = edges[(edges >= first) & (edges <= last)]
    if edges.size < 20:
        raise FitError("the oscillator behind the divider did not run")
    freq = (edges.size - 1) / (edges[-1] - edges[0])
    falls = crossings(time, reset, level, "fall")
    rises = crossings(time, fdiv, level, "rise")
    found = {}
    for nominal, modulus in releases:
        near = falls[np.abs(falls - nominal) < 1e-9]
        if near.size != 1:
            raise FitError(f"no release of the divider near {nominal * 1e9:g} ns")
        after = rises[rises > near[0]]
        if after.size == 0 or after[0] - near[0] > 10e-9:
            raise FitError(f"modulus {modulus}: no divider edge within 10 ns of the release")
        found[modulus] = float((after[0] - near[0]) * freq)
    return found


# filter from the netlist

def subcircuit(text, name):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    inside = None
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            inside = {"ports": words[2:], "devices": []}
        elif inside is not None and words[0].lower() == ".ends":
            return inside
        elif inside is not None and not words[0].startswith("*"):
            inside["devices"].append(words)
    raise FitError(f"no subcircuit {name} in the netlist")


def filter_devices(text):
    """The filter's device lines by role, from the kasdeg_lpf subcircuit's connections."""
    cell = subcircuit(text, "kasdeg_lpf")
    if len(cell["ports"]) != 3:
        raise FitError(f"kasdeg_lpf has ports {cell['ports']}, expected in, vctrl and vss")
    pump_node, vctrl, ground = cell["ports"]
    roles = {role: [] for role in FILTER_ROLES}
    internal = set()
    parsed = []
    for words in cell["devices"]:
        model = next((word for word in words[1:] if word in MODELS), None)
        if model is None:
            raise FitError(f"kasdeg_lpf: unknown device {' '.join(words)}")
        nodes = words[1:1 + MODELS[model]]
        parsed.append((words, model, nodes[:2]))
        internal.update(node for node in nodes[:2] if node not in cell["ports"])
    if len(internal) != 1:
        raise FitError(f"kasdeg_lpf should have one inner node (R1 to C1), found {sorted(internal)}")
    zero = internal.pop()
    for words, model, (a, b) in parsed:
        pair = {a, b}
        resistor = model.startswith("r")
        if resistor and pair == {pump_node, zero}:
            roles["r1"].append(words)
        elif resistor and pair == {pump_node, vctrl}:
            roles["r3"].append(words)
        elif not resistor and pair == {zero, ground}:
            roles["c1"].append(words)
        elif not resistor and pair == {pump_node, ground}:
            roles["c2"].append(words)
        elif not resistor and pair == {vctrl, ground}:
            roles["c3"].append(words)
        else:
            raise FitError(f"kasdeg_lpf: {words[0]} does not fit the third-order filter")
    for role in FILTER_ROLES:
        if not roles[role]:
            raise FitError(f"kasdeg_lpf has no {role.upper()}")
        if role.startswith("r") and len(roles[role]) != 1:
            raise FitError(f"kasdeg_lpf has {len(roles[role])} devices as {role.upper()}, one is expected")
    return roles


def probe_lines(roles):
    """Each device between its probe node and ground, capacitors of one role in parallel."""
    lines = []
    for role, devices in roles.items():
        for index, words in enumerate(devices):
            model = next(word for word in words[1:] if word in MODELS)
            pins = MODELS[model]
            rest = words[1 + pins:]
            nodes = [f"{role}_a", "0"] + ["0"] * (pins - 2)
            lines.append(" ".join([f"{words[0]}_{role}_{index}"] + nodes + rest))
    return "\n".join(lines) + "\n"


def filter_values(run, netlist_text):
    roles = filter_devices(netlist_text)
    (run.folder / "filter_devices.spice").write_text(probe_lines(roles))
    found = figures(run.simulate("model/passives.sp", name="passives"))
    missing = [name for name in ("r1_ohm", "r3_ohm", "c1_ff", "c2_ff", "c3_ff") if name not in found]
    if missing:
        raise FitError(f"the passives deck printed no {', '.join(missing)}")
    return {"r1_ohm": found["r1_ohm"], "r3_ohm": found["r3_ohm"], "c1_f": found["c1_ff"] * 1e-15,
            "c2_f": found["c2_ff"] * 1e-15, "c3_f": found["c3_ff"] * 1e-15}


def wire_loads(path=ROOT / "netlist" / "pll.sp"):
    """Estimated wire capacitance on the pump's output and on vctrl in the analog top."""
    loads = {"cp_out": 0.0, "vctrl": 0.0}
    units = {"f": 1e-15, "p": 1e-12}
    for line in pathlib.Path(path).read_text().splitlines():
        words = line.split()
        if len(words) == 4 and words[0].lower().startswith("c") and words[1] in loads:
            match = re.fullmatch(r"([0-9.]+)([fp])", words[3].lower())
            if not match:
                raise FitError(f"pll.sp: cannot read {line.strip()}")
            loads[words[1]] += float(match.group(1)) * units[match.group(2)]
    if not all(loads.values()):
        raise FitError("pll.sp gives no wire load on cp_out or vctrl")
    return loads


# the corner

def measure_corner(run, bands=None, report=None, release=None):
    """The corner's parameters; REPORT, when given, receives the oscillator's holds and spreads and the
    CPU seconds of each part.

    RELEASE, a modulus and the oscillator periods from the divider's release to its first edge at
    that modulus, stands in for the divider deck where a caller has measured the release itself.
    """
    bands = list(range(BANDS)) if bands is None else sorted(set(bands))
    report = {} if report is None else report
    netlist_text = pathlib.Path(os.environ.get("SIGNOFF_NETLIST", run.folder / "cells.spice")).read_text()
    clock = cpu_seconds()

    def part(name):
        nonlocal clock
        now = cpu_seconds()
        report[f"fit_{name}_cpu_s"] = now - clock
        clock = now

    try:
        filter_part = filter_values(run, netlist_text)
        wires = wire_loads()
        part("filter")
        pump_part = pump(run)
        part("pump")
        pulse = reset_pulse(run)
        part("pfd")
        if release is None:
            divider_part = divider(run)
        else:
            modulus, periods = release
            divider_part = {"div_release_moduli": [modulus], "div_release_periods": [float(periods)]}
        part("div")
        curves, varactor = oscillator(run, bands, report)
        part("osc")
    except MeasureError as error:
        raise FitError(str(error)) from error
    return Params(
        corner=run.corner,
        source=f"model.fit.measure_corner at {run.corner}, bands {bands[0]} to {bands[-1]}"
               if len(bands) > 1 else f"model.fit.measure_corner at {run.corner}, band {bands[0]}",
        pfd_reset_s=pulse,
        dac_source=DAC_NOTE,
        pump_node_load_f=wires["cp_out"],
        vctrl_load_f=varactor + wires["vctrl"],
        osc_v=list(OSC_POINTS),
        osc_hz=curves,
        **filter_part, **pump_part, **divider_part)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.fit",
                                     description="Fit the loop model at the corner of SIGNOFF_HEADER.")
    parser.add_argument("--write", required=True, help="JSON file for the fitted parameters")
    parser.add_argument("--folder", default=str(ROOT / "build" / "model_fit"), help="run folder")
    parser.add_argument("--bands", default=None, help="comma-separated band codes (default every band)")
    parser.add_argument("--header", default=None, help="corner header (default SIGNOFF_HEADER)")
    parser.add_argument("--netlist", default=None, help="cell netlists (default SIGNOFF_NETLIST)")
    args = parser.parse_args(argv)
    bands = None if args.bands is None else [int(code) for code in args.bands.split(",")]
    if args.netlist:
        os.environ["SIGNOFF_NETLIST"] = args.netlist
    try:
        run = Run(args.folder, header=args.header, netlist=args.netlist)
        params = measure_corner(run, bands)
    except (BenchError, FitError) as error:
        print(f"model.fit failed: {error}", file=sys.stderr)
        return 1
    header = args.header or os.environ.get("SIGNOFF_HEADER", "")
    params.save(args.write, note=f"generated by python3 -m model.fit at the {run.corner} corner from "
                                 f"{pathlib.Path(header).name} and the block benches; do not edit by hand")
    print(f"wrote {args.write} ({params.source})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
