import math
import re
import resource

import numpy as np

from kasdeg.bench import BenchError, figures
from kasdeg.measure import MeasureError, crossings, read_wrdata
from model import noise

WIDTHS_UM = [15, 30, 45, 60, 90, 120, 150]
FINGER_UM = 5
COLUMNS = ["cell", "tank", "alone", "core", "off", "start"]

# lowest band at the lowest control voltage, as the tank in cell_ac.sp
LOWEST_BAND = 15
LOWEST_VCTRL = 0.25

# the drawn cell's bank switches, their bias and the bank's mid divider
BANK_NODE = re.compile(r"^(bot_[pn]\d+|mid)$", re.IGNORECASE)


def core_netlist(run, width_um=None):
    """The cells' netlist, with the cross-coupled pair's width replaced when WIDTH_UM is given."""
    text = (run.folder / "cells.spice").read_text()
    if width_um is not None:
        pattern = re.compile(r"^(XM[12] drain_\w+ drain_\w+ tail \w+ sg13_lv_nmos) w=\S+ (l=\S+) ng=\S+",
                             re.MULTILINE | re.IGNORECASE)
        fingers = max(1, round(width_um / FINGER_UM))
        text, count = pattern.subn(rf"\1 w={width_um}u \2 ng={fingers}", text)
        if count != 2:
            raise BenchError(f"found {count} cross-coupled devices in the core netlist, expected 2")
    (run.folder / "core.spice").write_text(text)


def element_nodes(line):
    """Nodes of a subcircuit instance line: the words between its name and its subcircuit."""
    words = [word for word in line.split() if "=" not in word]
    return words[1:-1]


def core_alone(cells_text):
    """kasdeg_vco_core: the drawn cell's subcircuit without its bank, its fixed tank MIM and the bank's
    mid divider, with the same ports."""
    match = re.search(r"^\.subckt kasdeg_vco_cell\b(.*?)^\.ends\b", cells_text, re.MULTILINE | re.IGNORECASE | re.DOTALL)
    if match is None:
        raise BenchError("the cells' netlist has no kasdeg_vco_cell")
    lines = match.group(0).splitlines()
    kept, bank, fixed = [], 0, 0
    for line in lines[1:-1]:
        if line.startswith("+"):
            raise BenchError("continued lines in kasdeg_vco_cell are not read")
        if not line.strip() or line.startswith("*"):
            continue
        nodes = [node.lower() for node in element_nodes(line)]
        if any(BANK_NODE.match(node) for node in nodes):
            bank += 1
            continue
        if "cap_cmim" in line.lower() and sorted(nodes) == ["tank_n", "tank_p"]:
            fixed += 1
            continue
        kept.append(line)
    if bank == 0 or fixed != 1:
        raise BenchError(f"kasdeg_vco_cell: {bank} bank devices and {fixed} fixed tank MIMs, expected some and 1")
    header = re.sub(r"kasdeg_vco_cell", "kasdeg_vco_core", lines[0], count=1, flags=re.IGNORECASE)
    return "\n".join([header, *kept, ".ends"]) + "\n"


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


def admittance(run, name, vtrim=0.4):
    """Frequency, each admittance of the deck by name, and the deck's printed figures.

    'cell' is the drawn cell's biased copy less an unbiased one, so that its bank and its core's
    unbiased load count with the tank. 'core' is the core alone at the tail gate voltage VTRIM,
    'start' the core alone at the cell's starting tail, and 'off' the core unbiased.
    """
    log = run.simulate("cell_ac.sp", params={"vtrim": f"{vtrim:.6g}"}, name=name)
    write_nodeset(run, "operating_point.txt")
    freq, found = read_admittance(run.folder / "admittance.txt")
    return freq, found, figures(log)


def read_admittance(path):
    freq, values = read_wrdata(path, 2 * len(COLUMNS))
    found = {key: values[2 * k] + 1j * values[2 * k + 1] for k, key in enumerate(COLUMNS)}
    found["cell"] = found["cell"] - found["alone"]
    return freq, found


def pair_admittance(run, name, ix, vbase):
    """Frequency and admittance of the cross-coupled pair at tail current IX and base voltage VBASE."""
    run.simulate("cell_pair.sp", params={"ix": f"{ix:.6g}", "vbase": f"{vbase:.6g}"}, name=name)
    freq, (real, imag) = read_wrdata(run.folder / "pair.txt", 2)
    return freq, real + 1j * imag


def at(freq, values, f0):
    """Conductance and capacitance of an admittance at F0."""
    if not freq[0] <= f0 <= freq[-1]:
        raise MeasureError(f"{f0 / 1e9:.4g} GHz is outside the sweep")
    return float(np.interp(f0, freq, values.real)), float(np.interp(f0, freq, values.imag)) / (2 * math.pi * f0)


def ceq_ratio(ceq_cell, ceq_pair):
    """The cell's Ceq over the reference pair's. A cell whose Ceq is negative loads the band plan as
    much as a positive one, so its magnitude counts; the pair's must be a capacitance."""
    if not (math.isfinite(ceq_cell) and math.isfinite(ceq_pair)):
        raise MeasureError("Ceq must be finite")
    if ceq_pair <= 0:
        raise MeasureError(f"the cross-coupled pair's Ceq is {ceq_pair * 1e15:.3g} fF, not a capacitance")
    return abs(ceq_cell) / ceq_pair


def settled_tail(run):
    """Mean tail gate voltage and tail current of the oscillator settled in the lowest band."""
    settled = noise.sub_run(run, "settled")
    point = {"vc": f"{LOWEST_VCTRL:.4f}", **noise.band_bits(LOWEST_BAND), "itrim": 0,
             "tstop": f"{noise.TRIM_STOP:.4e}", "tstart": f"{noise.TRIM_STOP - noise.TRIM_WINDOW:.4e}"}
    settled.simulate("noise/vco_trim.sp", name="lowest", params=point)
    names, table = noise.read_raw(settled.folder / "settled.raw")
    found = noise.settled_point(names, table, noise.TAIL_CURRENT)
    if "xvco.trim" not in found["means"]:
        raise MeasureError("the settled run holds no tail gate voltage")
    return found["means"]["xvco.trim"], found["tail_a"]


def main(run):
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    core_netlist(run)
    (run.folder / "core_alone.spice").write_text(core_alone((run.folder / "cells.spice").read_text()))
    write_nodeset(run)
    vtrim, tail_run = settled_tail(run)
    freq, found, printed = admittance(run, "cell", vtrim=vtrim)

    # lowest band: where the tank and the cell together resonate, at the starting tail
    resonance = crossings(freq, (found["cell"] + found["tank"]).imag, 0.0, "rise")
    if resonance.size != 1:
        raise MeasureError(f"{resonance.size} resonances of the lowest band between 2.9 and 3.7 GHz")
    f0 = resonance[0]
    g_cell, ceq_cell_bias = at(freq, found["cell"], f0)
    g_tank, _ = at(freq, found["tank"], f0)
    req, rp = 1 / g_cell, 1 / g_tank
    if req >= 0:
        raise MeasureError(f"the cell shows no negative resistance at {f0 / 1e9:.3f} GHz")

    # core alone at the running tail
    g_core, ceq_core = at(freq, found["core"], f0)
    _, ceq_off = at(freq, found["off"], f0)
    _, ceq_start_core = at(freq, found["start"], f0)
    req_core = 1 / g_core
    if req_core >= 0:
        raise MeasureError(f"the core alone shows no negative resistance at {f0 / 1e9:.3f} GHz")

    # cross-coupled pair of equal |Req| at the core's base voltage: bisect its tail current on a log scale
    low, high = 0.02e-3, 5e-3
    for step in range(14):
        ix = (low * high) ** 0.5
        freq_x, pair = pair_admittance(run, f"pair{step}", ix, printed["core_base_v"])
        g, _ = at(freq_x, pair, f0)
        if g < 0 and 1 / -g < -req_core:
            high = ix
        else:
            low = ix
    g_pair, ceq_pair = at(freq_x, pair, f0)
    req_pair = 1 / g_pair
    if req_pair >= 0 or abs(req_pair / req_core - 1) > 0.05:
        raise MeasureError(f"the cross-coupled pair reached {req_pair:.0f} ohm against {req_core:.0f} ohm")

    # transconductance ratio against the pair's width
    # a width whose operating point needs gmin stepping is counted and left out of the sweep
    sweep, failed = [], []
    for width in WIDTHS_UM:
        core_netlist(run, width)
        try:
            freq_w, swept, found_w = admittance(run, f"width{width}", vtrim=vtrim)
        except BenchError:
            failed.append(width)
            continue
        g, _ = at(freq_w, swept["cell"], f0)
        sweep.append((found_w["gm_ratio"], 1 / -g if g < 0 else np.inf, width))
    if len(sweep) < 3:
        raise BenchError(f"only {len(sweep)} widths of the sweep converged")
    best = min(sweep, key=lambda item: item[1])
    core_netlist(run)

    end = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = {
        "f_lowest_band_ghz": f0 / 1e9,
        "req_ohm": req,
        "tank_rp_ohm": rp,
        "req_ratio": -req / rp,
        "tail_start_ma": printed["start_tail_ma"],
        "tail_run_ma": tail_run * 1e3,
        "tail_gate_run_v": vtrim,
        "core_base_v": printed["core_base_v"],
        "core_req_ohm": req_core,
        "ceq_ff": ceq_core * 1e15,
        "ceq_bias_ff": (ceq_core - ceq_off) * 1e15,
        "ceq_start_ff": ceq_start_core * 1e15,
        "ceq_cell_bias_start_ff": ceq_cell_bias * 1e15,
        "pair_tail_ma": ix * 1e3,
        "pair_req_ohm": req_pair,
        "pair_ceq_ff": ceq_pair * 1e15,
        "ceq_ratio": ceq_ratio(ceq_core, ceq_pair),
        "gm_ratio": printed["gm_ratio"],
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
