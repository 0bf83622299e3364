import resource

import numpy as np

from kasdeg.bench import BenchError, figures
from kasdeg.divider import check_drive
from kasdeg.measure import STEP, MeasureError, crossings, frequency, halved_step_error_ppm, read_wrdata, trap_corrected
from kasdeg.oscillator import (band_figures, cover_margins, cycle_swings, envelope_figures, hbt_peaks, kvco_spread,
                               terminal_peak)

CYCLES = 20
LOW, HIGH = 0.25, 0.95
MIDDLE_BAND = 8
PUSH_V = 0.02
PUSH_VCTRL = 0.6
KVCO_POINTS = [0.25, 0.355, 0.5, 0.65, 0.845, 0.95]
# the halved-step run repeats this Kvco point's run of the middle band
TRAP_VCTRL = 0.65
KICK = 0.1e-9
SETTLED_BANDS = (0, 8, 15)
# band steps out of codes 0 and 15, made after the start
BAND_STEPS = {"step_0_1": (0, 1, HIGH), "step_15_14": (15, 14, LOW)}
# The step and its 56 ps edge sit on the time grid, because a breakpoint off it makes ngspice
# write the last point twice.
BAND_STEP_AT = 3214 * STEP
# the deck's tstop: 25 ns for the swing to settle and the 20 cycles that are measured
RUN_LENGTH = 31e-9
LIMIT_NODES = ["vddh", "base_p", "base_n", "emit_p", "emit_n", "out_p", "out_n", "drain_p", "drain_n", "tail",
               "ibias", "sink_p", "sink_n", "vctrl", "gate_p0", "gate_n0", "gate_p1", "gate_n1", "gate_p2",
               "gate_n2", "gate_p3", "gate_n3"]
DC_NODES = ["dc_vddh", "dc_base_p", "dc_base_n", "dc_emit_p", "dc_emit_n", "dc_out_p", "dc_out_n", "dc_tail"]


def device_limits(run, start, log):
    """Largest terminal voltages of every core and varactor device after START, and the DC bias.

    The HBTs' Vce is taken over the whole run from the kick, because the start and band steps
    are where it peaks.
    """
    time, waves = read_wrdata(run.folder / "limits.txt", len(LIMIT_NODES))
    keep = time >= start
    node = {name: wave[keep] for name, wave in zip(LIMIT_NODES, waves)}
    whole = {name: wave[time >= KICK] for name, wave in zip(LIMIT_NODES, waves)}
    found = figures(log)
    missing = [name for name in DC_NODES if name not in found]
    if missing:
        raise BenchError(f"no operating point for {', '.join(missing)} in the log")
    dc = {name: found[name] for name in DC_NODES}

    # cross-coupled pair sits in its own p-well on the tail
    core = max(terminal_peak(node["drain_p"], node["drain_n"], node["tail"], node["tail"]),
               terminal_peak(node["drain_n"], node["drain_p"], node["tail"], node["tail"]))
    bias = max(terminal_peak(node[drain], node["ibias"], 0.0, 0.0) for drain in ("tail", "sink_p", "sink_n"))
    varactor = max(terminal_peak(node["vctrl"], node[f"gate_{side}{k}"], node["vctrl"], node["vctrl"])
                   for side in "pn" for k in range(4))
    bipolar = [hbt_peaks(node["vddh"], node[f"base_{side}"], node[f"{stage}_{side}"])
               for side in "pn" for stage in ("emit", "out")]
    vce = [hbt_peaks(whole["vddh"], whole[f"base_{side}"], whole[f"{stage}_{side}"])["vce_max"]
           for side in "pn" for stage in ("emit", "out")]
    core_vcb = [hbt_peaks(node["vddh"], node[f"base_{side}"], node[f"emit_{side}"])["vcb_min"] for side in "pn"]
    return {
        "mos_core_peak_v": core,
        "mos_bias_peak_v": bias,
        "varactor_peak_v": varactor,
        "hbt_vce_peak_v": max(vce),
        "hbt_vcb_peak_v": max(item["vcb_max"] for item in bipolar),
        "core_vcb_min_v": min(core_vcb),
        "core_vce_dc_v": max(dc["dc_vddh"] - dc[f"dc_emit_{side}"] for side in "pn"),
        "follower_vce_dc_v": max(dc["dc_vddh"] - dc[f"dc_out_{side}"] for side in "pn"),
        "core_vcb_dc_v": min(dc["dc_vddh"] - dc[f"dc_base_{side}"] for side in "pn"),
        "tail_dc_v": dc["dc_tail"],
    }


def oscillate(run, code, vctrl, limits=False, supplies=None, name=None, after=None, step=None):
    bits = {f"b{k}": (code >> k) & 1 for k in range(4)}
    bits["b0_after"] = bits["b0"]
    if after is not None:
        if (after ^ code) != 1:
            raise BenchError(f"a band step must change bit 0 only, not {code} to {after}")
        bits.update(b0_after=after & 1, tband=BAND_STEP_AT)
    wiring = {"wiring": 0 if run.extracted else 1}
    timing = {"tstep": step} if step else {}
    name = name or f"band{code}_{vctrl:g}"
    log = run.simulate("vco_bands.sp", params={"vc": vctrl, **bits, **wiring, **timing, **(supplies or {})},
                       name=name)
    # moved beside the log, so that a deck that writes none fails here instead of reading the last one
    waves = run.folder / f"{name}.waves.txt"
    try:
        (run.folder / "waves.txt").replace(waves)
    except FileNotFoundError:
        raise BenchError(f"{name}: the deck wrote no waves.txt") from None
    time, (out_p, out_n) = read_wrdata(waves, 2)
    differential = out_p - out_n
    edges = crossings(time, differential)
    if edges.size < CYCLES + 5:
        raise BenchError(f"band {code} at {vctrl} V: only {edges.size} cycles, the oscillator did not start")
    start = edges[-CYCLES - 1]
    half = edges[-CYCLES // 2 - 1]
    swing = np.ptp(differential[time >= start])
    growth = np.ptp(differential[time >= half]) / np.ptp(differential[(time >= start) & (time < half)])
    ends, swings = cycle_swings(time, differential)
    read = frequency(time, differential, start=start)
    result = {"f": trap_corrected(read, step or STEP), "f_read": read, "swing": swing, "growth": growth, "log": log,
              "envelope": envelope_figures(ends, swings, KICK, final_cycles=CYCLES)}
    if limits:
        result["limits"] = device_limits(run, start, log)
    return result


def worst(first, second):
    return {key: (min if key.endswith("_min_v") or key == "core_vcb_dc_v" else max)(first[key], second[key])
            for key in first}


def edges(run):
    """The band set's two edges and their margins, for the drawn cell's own configuration."""
    runs = {(code, vctrl): oscillate(run, code, vctrl, limits=True) for code in (0, 15) for vctrl in (LOW, HIGH)}
    f_low = min(item["f"] for item in runs.values())
    f_high = max(item["f"] for item in runs.values())
    margins = cover_margins(f_low, f_high)
    return {
        "f_low_ghz": f_low / 1e9,
        "f_high_ghz": f_high / 1e9,
        "low_edge_margin_mhz": margins["low_edge_margin_hz"] / 1e6,
        "high_edge_margin_mhz": margins["high_edge_margin_hz"] / 1e6,
        "cover_margin_mhz": margins["cover_margin_hz"] / 1e6,
        "vce_peak_max_v": max(item["limits"]["hbt_vce_peak_v"] for item in runs.values()),
        "swing_min_vpp": min(item["swing"] for item in runs.values()),
        "growth_max": max(item["growth"] for item in runs.values()),
        "op_retries": sum(run.op_retries.values()),
    }


def main(run):
    if run.extracted:
        return edges(run)
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    spent = {}
    runs = {}
    for code in range(16):
        for vctrl in (LOW, HIGH):
            runs[code, vctrl] = oscillate(run, code, vctrl, limits=True)
    spent["range"] = sum(run.cpu_seconds.values())
    # the divider bench drives the divider with this swing, so the cell must hold at least that much
    swing_min = min(item["swing"] for item in runs.values())
    try:
        drive = check_drive(swing_min, run.corner)
    except MeasureError as error:
        raise BenchError(str(error)) from error
    load = figures(runs[0, LOW]["log"]).get("vctrl_load_ff")
    if load is None:
        raise BenchError("no varactor load on vctrl in the log")

    for vctrl in KVCO_POINTS:
        if (MIDDLE_BAND, vctrl) not in runs:
            runs[MIDDLE_BAND, vctrl] = oscillate(run, MIDDLE_BAND, vctrl)
    spent["kvco"] = sum(run.cpu_seconds.values())
    middle = [runs[MIDDLE_BAND, vctrl]["f"] for vctrl in KVCO_POINTS]
    lower = LOW + 0.15 * (HIGH - LOW)
    upper = HIGH - 0.15 * (HIGH - LOW)
    kvco = (np.interp(upper, KVCO_POINTS, middle) - np.interp(lower, KVCO_POINTS, middle)) / (upper - lower)

    # supply pushing at the middle band
    pushing = {}
    for rail in ("vdd", "vddh"):
        pushed = [oscillate(run, MIDDLE_BAND, PUSH_VCTRL, supplies={f"d{rail}": sign * PUSH_V},
                            name=f"push_{rail}_{'up' if sign > 0 else 'down'}")["f"] for sign in (1, -1)]
        pushing[rail] = (pushed[0] - pushed[1]) / (2 * PUSH_V)
    spent["pushing"] = sum(run.cpu_seconds.values())

    # the swing from the kick, and the band steps for the HBTs
    settled = [runs[code, vctrl]["envelope"] for code in SETTLED_BANDS for vctrl in (LOW, HIGH)]
    unsettled = sum(item["settle"] is None for item in settled)
    steps = {name: oscillate(run, code, vctrl, limits=True, after=after, name=name)
             for name, (code, after, vctrl) in BAND_STEPS.items()}
    spent["steps"] = sum(run.cpu_seconds.values())

    # one halved-step run states what is left of trap's step error
    if run.corner == "typ":
        if TRAP_VCTRL not in KVCO_POINTS:
            raise BenchError(f"the halved-step run at {TRAP_VCTRL} V has no run at the full step to pair with")
        halved = oscillate(run, MIDDLE_BAND, TRAP_VCTRL, name="trap_2p8", step=STEP / 2)
        step_error = halved_step_error_ppm(runs[MIDDLE_BAND, TRAP_VCTRL]["f_read"], halved["f_read"], STEP)
        spent["trap"] = sum(run.cpu_seconds.values())

    low = [runs[code, LOW]["f"] for code in range(16)]
    high = [runs[code, HIGH]["f"] for code in range(16)]
    result = band_figures(low, high)
    margins = cover_margins(result["f_low_hz"], result["f_high_hz"])
    end = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures_out = {
        "f_low_ghz": result["f_low_hz"] / 1e9,
        "f_high_ghz": result["f_high_hz"] / 1e9,
        "overlap_min_pct": result["overlap_min_pct"],
        "low_edge_margin_mhz": margins["low_edge_margin_hz"] / 1e6,
        "high_edge_margin_mhz": margins["high_edge_margin_hz"] / 1e6,
        "cover_margin_mhz": margins["cover_margin_hz"] / 1e6,
        "step_over_width_max": result["step_over_width_max"],
        "band_width_min_mhz": result["width_min_hz"] / 1e6,
        "band_width_max_mhz": result["width_max_hz"] / 1e6,
        "kvco_mhz_per_v": kvco / 1e6,
        "kvco_spread_pct": 100 * kvco_spread(KVCO_POINTS, middle, lower, upper),
        "vctrl_load_ff": load,
        "swing_min_vpp": swing_min,
        "div_drive_vpp": drive,
        "swing_max_vpp": max(item["swing"] for item in runs.values()),
        "growth_max": max(item["growth"] for item in runs.values()),
        "vce_peak_max_v": max(item["limits"]["hbt_vce_peak_v"]
                              for item in [*runs.values(), *steps.values()] if "limits" in item),
        "amp_settle_ns_max": 1e9 * max(RUN_LENGTH - KICK if item["settle"] is None else item["settle"]
                                       for item in settled),
        "amp_unsettled_runs": unsettled,
        "amp_overshoot_pct_max": 100 * max(item["overshoot"] for item in settled),
        "amp_final_min_vpp": min(item["final"] for item in settled),
        "amp_final_max_vpp": max(item["final"] for item in settled),
        "step_vce_peak_v": max(item["limits"]["hbt_vce_peak_v"] for item in steps.values()),
        "pushing_vdd_mhz_per_v": pushing["vdd"] / 1e6,
        "pushing_vddh_mhz_per_v": pushing["vddh"] / 1e6,
        "cpu_s": (end.ru_utime + end.ru_stime) - (start.ru_utime + start.ru_stime),
        "op_retries": sum(run.op_retries.values()),
    }
    # ngspice's own CPU in each group of runs
    before = 0.0
    for group, total in spent.items():
        figures_out[f"cpu_{group}_s"] = total - before
        before = total
    if run.corner == "typ":
        figures_out["step_error_ppm"] = step_error
    for name, code in (("low_band", 15), ("high_band", 0)):
        for key, value in worst(runs[code, LOW]["limits"], runs[code, HIGH]["limits"]).items():
            figures_out[f"{name}_{key}"] = value
    for code in range(16):
        figures_out[f"band{code}_low_ghz"] = low[code] / 1e9
        figures_out[f"band{code}_high_ghz"] = high[code] / 1e9
    return figures_out
