import resource

import numpy as np

from kasdeg.bench import BenchError, figures
from kasdeg.measure import crossings, frequency, read_wrdata
from kasdeg.oscillator import band_figures, kvco_spread

CYCLES = 20
LOW, HIGH = 0.25, 0.95
MIDDLE_BAND = 8
KVCO_POINTS = [0.25, 0.355, 0.45, 0.55, 0.65, 0.75, 0.845, 0.95]


def oscillate(run, code, vctrl):
    bits = {f"b{k}": (code >> k) & 1 for k in range(4)}
    log = run.simulate("vco_bands.sp", params={"vc": vctrl, **bits}, name=f"band{code}_{vctrl:g}")
    time, (out_p, out_n) = read_wrdata(run.folder / "waves.txt", 2)
    differential = out_p - out_n
    edges = crossings(time, differential)
    if edges.size < CYCLES + 5:
        raise BenchError(f"band {code} at {vctrl} V: only {edges.size} cycles, the oscillator did not start")
    swing = np.ptp(differential[time >= edges[-CYCLES - 1]])
    return frequency(time, differential, start=edges[-CYCLES - 1]), swing, log


def main(run):
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    low, high, swing = [], [], []
    load = None
    for code in range(16):
        f_low, s_low, log = oscillate(run, code, LOW)
        f_high, s_high, _ = oscillate(run, code, HIGH)
        low.append(f_low)
        high.append(f_high)
        swing += [s_low, s_high]
        if code == 0:
            load = figures(log).get("vctrl_load_ff")
    if load is None:
        raise BenchError("no varactor load on vctrl in the log")

    middle = [oscillate(run, MIDDLE_BAND, v)[0] for v in KVCO_POINTS]
    lower = LOW + 0.15 * (HIGH - LOW)
    upper = HIGH - 0.15 * (HIGH - LOW)
    kvco = (np.interp(upper, KVCO_POINTS, middle) - np.interp(lower, KVCO_POINTS, middle)) / (upper - lower)

    result = band_figures(low, high)
    end = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures_out = {
        "f_low_ghz": result["f_low_hz"] / 1e9,
        "f_high_ghz": result["f_high_hz"] / 1e9,
        "overlap_min_pct": result["overlap_min_pct"],
        "step_over_width_max": result["step_over_width_max"],
        "band_width_min_mhz": result["width_min_hz"] / 1e6,
        "band_width_max_mhz": result["width_max_hz"] / 1e6,
        "kvco_mhz_per_v": kvco / 1e6,
        "kvco_spread_pct": 100 * kvco_spread(KVCO_POINTS, middle, lower, upper),
        "vctrl_load_ff": load,
        "swing_min_vpp": min(swing),
        "swing_max_vpp": max(swing),
        "cpu_s": (end.ru_utime + end.ru_stime) - (start.ru_utime + start.ru_stime),
    }
    for code in range(16):
        figures_out[f"band{code}_low_ghz"] = low[code] / 1e9
        figures_out[f"band{code}_high_ghz"] = high[code] / 1e9
    return figures_out
