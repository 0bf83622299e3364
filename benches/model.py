import time

import numpy as np

from kasdeg import mash
from kasdeg.bench import BenchError
from model.control import register_resets
from model.fit import FitError, cpu_seconds, measure_corner, step_check
from model.linear import extremes, lock_points, lock_voltage, open_loop, sweep
from model.loop import Oscillator
from model.simulate import cold_lock, relock, window_errors

N_LOW, N_HIGH = 27.6, 28.8
CHANNEL_STEP_HZ = 1e6
COUNT_ERROR_HZ = 4e6
COLD_CHANNELS = 200
SEED = 1
JITTER_CHANNEL = 28.2037
CLOSE_DELAYS_S = [k * 1e-9 for k in range(8)]
FIT_WINDOWS_NS = (250, 500, 1000, 1500)
CANCEL_BIT = 1 << 6
STEP_ERROR_LIMIT_PPM = 200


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


def close_phase_figures(params, oscillator):
    """Cold locks at 0.85 of the way to the middle between bands, the loop closed 0 to 7 ns late."""
    centres = sorted(oscillator.frequency(band, params.search_point_v) for band in params.measured_bands)
    middle = N_LOW * params.ref_hz + 0.5 * (N_HIGH - N_LOW) * params.ref_hz
    below = max(f for f in centres if f <= middle)
    above = min(f for f in centres if f > middle)
    worst = 0.0
    for freq in (below + 0.85 * 0.5 * (above - below), above - 0.85 * 0.5 * (above - below)):
        for delay in CLOSE_DELAYS_S:
            result = cold_lock(params, round(freq / params.ref_hz * (1 << mash.FRACTION_BITS)), seed=SEED,
                               close_delay_s=delay)
            worst = max(worst, np.inf if result["lock_s"] is None else result["lock_s"])
    return {"close_phase_lock_us": 40.0 if not np.isfinite(worst) else worst * 1e6}


def keepable_bands(params, oscillator, reach_hz):
    centres = {band: oscillator.frequency(band, params.search_point_v) for band in params.measured_bands}
    bands = set()
    for freq in np.arange(N_LOW * params.ref_hz, N_HIGH * params.ref_hz + 1, CHANNEL_STEP_HZ):
        band = min(centres, key=lambda code: abs(centres[code] - freq))
        if abs(centres[band] - freq) <= reach_hz:
            bands.add(band)
    return sorted(bands)


def relock_figures(params, bands):
    worst, lol, not_kept, outside = None, 0, 0, 0
    for band in bands:
        result = relock(params, band, seed=SEED, n_range=(N_LOW, N_HIGH))
        if result is None:
            not_kept += 1
            continue
        if not result:
            outside += 1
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
        "relock_bands": len(bands) - not_kept - outside,
        "relock_bands_not_kept": not_kept,
        "relock_bands_outside": outside,
        "relock_lol": lol,
    }


def noise_figures(run, params, oscillator):
    """Jitter at a fractional channel's lock point, in its nearest band; nothing without the estimate."""
    try:
        from model.noise import jitter_estimate
    except ImportError:
        return {}
    freq = JITTER_CHANNEL * params.ref_hz
    band = min(params.measured_bands, key=lambda code: abs(oscillator.frequency(code, params.search_point_v) - freq))
    volts = lock_voltage(oscillator, band, freq)
    if volts is None:
        raise BenchError(f"band {band} cannot reach N = {JITTER_CHANNEL}")
    gain = open_loop(params, band, volts, JITTER_CHANNEL, oscillator=oscillator)
    lock = (volts, oscillator.frequency(band, volts), oscillator.slope(band, volts))
    result = jitter_estimate(run, params, gain, mash.channel_word(JITTER_CHANNEL), band=band, lock=lock)
    figures = {key: float(value) for key, value in result.items()
               if isinstance(value, (int, float, np.number)) and not isinstance(value, bool)}
    figures.update(jitter_band=band, jitter_vctrl_v=volts)
    return figures


def main(run):
    start = cpu_seconds()
    report = {}
    try:
        params = measure_corner(run, report=report)
        params.save(run.folder / "params.json", note=f"model bench at {run.corner}")
        fitted = cpu_seconds()
        if run.corner == "typ":
            report.update(step_check(run, params, report["osc_first_hold_ns"]))
            if abs(report["step_error_ppm"]) > STEP_ERROR_LIMIT_PPM:
                raise BenchError(f"trap's residual step error is {report['step_error_ppm']:.0f} ppm")
    except FitError as error:
        raise BenchError(str(error)) from error
    checked = cpu_seconds()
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
        "pump_icp_ua": params.icp_a() * 1e6,
        "reset_pulse_ps": params.pfd_reset_s * 1e12,
        "release_periods_28": params.release_periods(28),
        "c3_pf": params.c3_f * 1e12,
        "vctrl_load_pf": params.vctrl_load_f * 1e12,
        "hop_window_mhz": window_hz / 1e6,
    }
    figures.update(bandwidth_figures(params, window_hz))
    figures.update(cold_lock_figures(params))
    figures.update(close_phase_figures(params, oscillator))
    errors = window_errors(params, mash.channel_word(JITTER_CHANNEL), [ns * 1e-9 for ns in FIT_WINDOWS_NS], SEED)
    figures.update({f"ppm_fit_{ns}ns": errors[ns * 1e-9] for ns in FIT_WINDOWS_NS})
    # the same with the cancellation DAC off, as the transistor settling run has it
    plain = dict(registers)
    plain[0x0] &= ~CANCEL_BIT
    errors = window_errors(params, mash.channel_word(JITTER_CHANNEL), [ns * 1e-9 for ns in FIT_WINDOWS_NS], SEED,
                           registers={0x0: plain[0x0]})
    figures.update({f"ppm_fit_nodac_{ns}ns": errors[ns * 1e-9] for ns in FIT_WINDOWS_NS})
    figures.update(relock_figures(params, keepable_bands(params, oscillator, reach_hz)))
    modelled = cpu_seconds()

    # kept in the run folder, because a failed noise run voids what the bench prints
    (run.folder / "model_figures.txt").write_text(
        "".join(f"{key} = {value}\n" for key, value in figures.items()))
    figures.update(noise_figures(run, params, oscillator))
    figures.update(report)
    figures["fit_cpu_s"] = fitted - start
    figures["step_check_cpu_s"] = checked - fitted
    figures["model_cpu_s"] = modelled - checked
    figures["noise_cpu_s"] = cpu_seconds() - modelled
    figures["model_wall_s"] = time.time() - wall
    return figures
