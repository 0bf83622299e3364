import re
import resource

import numpy as np

from kasdeg.bench import BenchError, figures
from kasdeg.measure import MeasureError, crossings, read_wrdata

WIDTHS_UM = [15, 30, 45, 60, 90, 120, 150]
FINGER_UM = 5


def core_netlist(run, width_um=None):
    """The core's netlist, with the cross-coupled pair's width replaced when WIDTH_UM is given."""
    text = (run.folder / "cells.spice").read_text()
    if width_um is not None:
        pattern = re.compile(r"^(XM[12] drain_\w+ drain_\w+ tail \w+ sg13_lv_nmos) w=\S+ (l=\S+) ng=\S+",
                             re.MULTILINE | re.IGNORECASE)
        fingers = max(1, round(width_um / FINGER_UM))
        text, count = pattern.subn(rf"\1 w={width_um}u \2 ng={fingers}", text)
        if count != 2:
            raise BenchError(f"found {count} cross-coupled devices in the core netlist, expected 2")
    (run.folder / "core.spice").write_text(text)


def write_nodeset(run, source=None):
    """Nodesets for the next run from the operating point that SOURCE holds, or none without it.

    Wide pairs at the cold and hot corners, and the reference pair at some tail currents, leave
    Newton without a close enough guess, so each run starts from the one before.
    """
    lines = ["* nodesets from the nominal cell's operating point"]
    if source is not None:
        path = run.folder / source
        if not path.is_file():
            raise BenchError(f"missing {path}")
        for line in path.read_text().splitlines():
            name, equals, value = line.partition(" = ")
            name = name.strip()
            if not equals or "#" in name or name.startswith("@"):
                continue
            try:
                lines.append(f".nodeset v({name}) = {float(value):.6g}")
            except ValueError as error:
                raise BenchError(f"{path}: {line!r}") from error
        if len(lines) < 10:
            raise BenchError(f"{path}: only {len(lines) - 1} node voltages")
    (run.folder / "nodeset.spice").write_text("\n".join(lines) + "\n")


def admittance(run, name, ix=0.5e-3):
    """Admittances at the lowest band; the cell is its biased copy less an unbiased one, so that the
    drawn cell's bank and its core's unbiased load count with the tank."""
    log = run.simulate("cell_ac.sp", params={"ix": ix}, name=name)
    write_nodeset(run, "operating_point.txt")
    freq, (g_cell, b_cell, g_tank, b_tank, g_pair, b_pair, g_alone, b_alone) = read_wrdata(
        run.folder / "admittance.txt", 8)
    return freq, g_cell - g_alone, b_cell - b_alone, g_tank, b_tank, g_pair, b_pair, figures(log)


def main(run):
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    core_netlist(run)
    write_nodeset(run)
    freq, g_cell, b_cell, g_tank, b_tank, _, _, found = admittance(run, "cell")

    # lowest band: where the tank and the cell together resonate
    resonance = crossings(freq, b_cell + b_tank, 0.0, "rise")
    if resonance.size != 1:
        raise MeasureError(f"{resonance.size} resonances of the lowest band between 2.9 and 3.7 GHz")
    f0 = resonance[0]
    omega = 2 * np.pi * f0
    req = 1 / np.interp(f0, freq, g_cell)
    ceq = np.interp(f0, freq, b_cell) / omega
    rp = 1 / np.interp(f0, freq, g_tank)
    if req >= 0:
        raise MeasureError(f"the cell shows no negative resistance at {f0 / 1e9:.3f} GHz")

    # cross-coupled pair of equal |Req|: bisect its tail current on a log scale
    low, high = 0.02e-3, 5e-3
    for step in range(14):
        ix = (low * high) ** 0.5
        freq_x, _, _, _, _, g_pair, b_pair, _ = admittance(run, f"pair{step}", ix)
        g = np.interp(f0, freq_x, g_pair)
        if g < 0 and 1 / -g < -req:
            high = ix
        else:
            low = ix
    req_pair = 1 / np.interp(f0, freq_x, g_pair)

    # the pair's ceq taken like the cell's, biased less unbiased
    _, _, _, _, _, _, b_pair_off, _ = admittance(run, "pair_off", 1e-9)
    ceq_pair = (np.interp(f0, freq_x, b_pair) - np.interp(f0, freq_x, b_pair_off)) / omega
    if req_pair >= 0 or abs(req_pair / req - 1) > 0.05:
        raise MeasureError(f"the cross-coupled pair reached {req_pair:.0f} ohm against {req:.0f} ohm")

    # transconductance ratio against the pair's width
    # a width whose operating point needs gmin stepping is counted and left out of the sweep
    sweep, failed = [], []
    for width in WIDTHS_UM:
        core_netlist(run, width)
        try:
            freq_w, g_w, _, _, _, _, _, found_w = admittance(run, f"width{width}")
        except BenchError:
            failed.append(width)
            continue
        g = np.interp(f0, freq_w, g_w)
        sweep.append((found_w["gm_ratio"], 1 / -g if g < 0 else np.inf, width))
    if len(sweep) < 3:
        raise BenchError(f"only {len(sweep)} widths of the sweep converged")
    best = min(sweep, key=lambda item: item[1])
    core_netlist(run)

    end = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = {
        "f_lowest_band_ghz": f0 / 1e9,
        "req_ohm": req,
        "ceq_ff": ceq * 1e15,
        "tank_rp_ohm": rp,
        "req_ratio": -req / rp,
        "pair_tail_ma": ix * 1e3,
        "pair_req_ohm": req_pair,
        "pair_ceq_ff": ceq_pair * 1e15,
        "ceq_ratio": abs(ceq) / ceq_pair,
        "gm_ratio": found["gm_ratio"],
        "gm_ratio_best": best[0],
        "req_best_ohm": best[1],
        "sweep_failed_count": len(failed),
        "cpu_s": (end.ru_utime + end.ru_stime) - (start.ru_utime + start.ru_stime),
    }
    for width in failed:
        result[f"sweep_w{width}_failed"] = 1
    for ratio, magnitude, width in sweep:
        result[f"sweep_w{width}_gm_ratio"] = ratio
        result[f"sweep_w{width}_req_ohm"] = magnitude
    return result
