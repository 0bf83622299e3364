import resource
import time

import numpy as np

from kasdeg import mash
from kasdeg.bench import BenchError
from model.control import register_resets
from model.fit import FitError, measure_corner
from model.linear import extremes, lock_points, open_loop, sweep
from model.loop import Oscillator
from model.simulate import cold_lock, relock

N_LOW, N_HIGH = 27.6, 28.8
CHANNEL_STEP_HZ = 1e6
COUNT_ERROR_HZ = 4e6
COLD_CHANNELS = 200
SEED = 1
JITTER_CHANNEL = 28.2037


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def slope_peaks(params, oscillator):
    """Control voltage of each band's steepest slope between the window comparators."""
    volts = np.linspace(params.comparator_low_v, params.comparator_high_v, 141)
    return [float(volts[np.argmax([oscillator.slope(band, v) for v in volts])]) for band in params.measured_bands]


def bandwidth_figures(params, window_hz):
    channels = np.arange(N_LOW * params.ref_hz, N_HIGH * params.ref_hz + 1, CHANNEL_STEP_HZ)
    found, unreachable = sweep(params, lock_points(params, channels, window_hz, COUNT_ERROR_HZ))
    worst = extremes(found)
    figures = {
        "bandwidth_mhz": [worst["lowest"]["bandwidth_hz"] / 1e6, worst["highest"]["bandwidth_hz"] / 1e6],
        "bandwidth_min_mhz": worst["lowest"]["bandwidth_hz"] / 1e6,
        "bandwidth_max_mhz": worst["highest"]["bandwidth_hz"] / 1e6,
        "phase_margin_deg": worst["margin"]["margin_deg"],
        "lock_points": len(found),
        "lock_points_unreachable": len(unreachable),
    }
    for name, point in worst.items():
        figures[f"{name}_point_band"] = point["band"]
        figures[f"{name}_point_vctrl_v"] = point["vctrl_v"]
        figures[f"{name}_point_n"] = point["n_div"]
    return figures


def cold_lock_figures(params):
    generator = np.random.default_rng(SEED)
    channels = generator.uniform(N_LOW, N_HIGH, COLD_CHANNELS)
    phases = generator.uniform(0.0, 1.0 / params.ref_hz, COLD_CHANNELS)
    times, unsettled, lol = [], 0, 0
    worst = None
    for index, (n_div, phase) in enumerate(zip(channels, phases)):
        result = cold_lock(params, mash.channel_word(n_div), ref_phase_s=phase, seed=SEED + index)
        lol += result["lol"]
        if result["lock_s"] is None:
            unsettled += 1
            continue
        times.append(result["lock_s"])
        if worst is None or result["lock_s"] > worst[0]:
            worst = (result["lock_s"], n_div, result["band"])
    if not times:
        raise BenchError("no cold lock settled")
    figures = {
        # a run that never settled is printed as the run's own length, which the row then fails
        "cold_lock_us": 40.0 if unsettled else max(times) * 1e6,
        "cold_lock_median_us": float(np.median(times)) * 1e6,
        "cold_lock_channels": COLD_CHANNELS,
        "cold_lock_unsettled": unsettled,
        "cold_lock_lol": lol,
        "cold_lock_worst_n": worst[1],
        "cold_lock_worst_band": worst[2],
    }
    return figures


def keepable_bands(params, oscillator, reach_hz):
    centres = {band: oscillator.frequency(band, params.search_point_v) for band in params.measured_bands}
    bands = set()
    for freq in np.arange(N_LOW * params.ref_hz, N_HIGH * params.ref_hz + 1, CHANNEL_STEP_HZ):
        band = min(centres, key=lambda code: abs(centres[code] - freq))
        if abs(centres[band] - freq) <= reach_hz:
            bands.add(band)
    return sorted(bands)


def relock_figures(params, bands):
    worst, lol, skipped = None, 0, 0
    for band in bands:
        result = relock(params, band, seed=SEED, n_range=(N_LOW, N_HIGH))
        if not result:
            skipped += 1
            continue
        for direction, hop in result.items():
            lol += hop["lol"]
            value = np.inf if hop["relock_s"] is None else hop["relock_s"]
            if worst is None or value > worst[0]:
                worst = (value, band, direction, hop["n_div"])
    if worst is None:
        raise BenchError("no band held a relock case")
    return {
        "relock_us": 40.0 if not np.isfinite(worst[0]) else worst[0] * 1e6,
        "relock_worst_band": worst[1],
        "relock_worst_up": int(worst[2] == "up"),
        "relock_worst_n": worst[3],
        "relock_bands": len(bands) - skipped,
        "relock_bands_skipped": skipped,
        "relock_lol": lol,
    }


def noise_figures(run, params):
    try:
        from model.noise import jitter_estimate
    except ImportError:
        return {}
    result = jitter_estimate(run, params, open_loop, mash.channel_word(JITTER_CHANNEL))
    return {key: float(value) for key, value in result.items() if np.ndim(value) == 0}


def main(run):
    start = cpu_seconds()
    try:
        params = measure_corner(run)
    except FitError as error:
        raise BenchError(str(error)) from error
    params.save(run.folder / "params.json", note=f"model bench at {run.corner}")
    fitted = cpu_seconds()
    wall = time.time()

    oscillator = Oscillator(params.osc_v, params.osc_hz)
    registers = register_resets()
    unit_hz = params.ref_hz * (1 << 16) / (1 << mash.FRACTION_BITS)
    window_hz = (registers[0x1] & 0xFF) * unit_hz
    reach_hz = (registers[0x3] & 0x7F) * unit_hz
    peaks = slope_peaks(params, oscillator)

    figures = {
        "search_point_v": params.search_point_v,
        "slope_peak_mean_v": float(np.mean(peaks)),
        "slope_peak_min_v": min(peaks),
        "slope_peak_max_v": max(peaks),
        "icp_ua": params.icp_a() * 1e6,
        "reset_pulse_ps": params.pfd_reset_s * 1e12,
        "release_periods_28": params.release_periods(28),
        "c3_pf": params.c3_f * 1e12,
        "vctrl_load_pf": params.vctrl_load_f * 1e12,
        "hop_window_mhz": window_hz / 1e6,
    }
    figures.update(bandwidth_figures(params, window_hz))
    figures.update(cold_lock_figures(params))
    figures.update(relock_figures(params, keepable_bands(params, oscillator, reach_hz)))
    figures.update(noise_figures(run, params))
    figures["fit_cpu_s"] = fitted - start
    figures["model_cpu_s"] = cpu_seconds() - fitted
    figures["model_wall_s"] = time.time() - wall
    return figures
