"""Fit the loop model to block benches at one corner."""

import argparse
import os
import pathlib
import re
import sys

import numpy as np

from kasdeg.bench import BenchError, Run, figures
from kasdeg.measure import MeasureError, crossings, read_wrdata
from kasdeg.pump import overlap_width
from model.params import BANDS, Params

ROOT = pathlib.Path(__file__).resolve().parent.parent
OSC_POINTS = [0.1, 0.25, 0.4, 0.52, 0.65, 0.8, 0.95, 1.1]
OSC_STOP_S = (60e-9, 100e-9)
SETTLED_GROWTH = 0.02
DIV_BAND, DIV_VCTRL = 8, 0.6
DIV_RELEASES = ((18e-9, 28), (30e-9, 16))
DIV_WINDOW_S = (3e-9, 37e-9)
DIV_LATE_S = (60e-9, 100e-9)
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

def oscillator_point(run, band, vctrl):
    """Frequency after the amplitude settles, and the varactor load on vctrl, at one point."""
    for stop in OSC_STOP_S:
        log = run.simulate("model/vco_point.sp", name=f"osc_{band}_{vctrl:g}",
                           params={"vc": vctrl, "tstop": f"{stop * 1e9:g}n", **band_bits(band)})
        time, (out_p, out_n) = read_wrdata(run.folder / "waves.txt", 2)
        differential = out_p - out_n
        start, middle = 0.5 * stop, 0.75 * stop
        edges = crossings(time, differential)
        edges = edges[edges >= start]
        if edges.size < 10:
            raise FitError(f"band {band} at {vctrl} V: the oscillator did not start within {stop * 1e9:g} ns")
        early = np.ptp(differential[(time >= start) & (time < middle)])
        late = np.ptp(differential[time >= middle])
        if abs(late / early - 1) <= SETTLED_GROWTH:
            load = figures(log).get("vctrl_load_ff")
            if load is None:
                raise FitError("the oscillator deck printed no varactor load")
            return (edges.size - 1) / (edges[-1] - edges[0]), load * 1e-15
    raise FitError(f"band {band} at {vctrl} V: the amplitude still moves {100 * (late / early - 1):.1f}% "
                   f"at {OSC_STOP_S[-1] * 1e9:g} ns")


def oscillator(run, bands):
    curves = [None] * BANDS
    loads = []
    for band in bands:
        curve = []
        for vctrl in OSC_POINTS:
            freq, load = oscillator_point(run, band, vctrl)
            curve.append(float(freq))
            loads.append(load)
        if np.any(np.diff(curve) <= 0):
            raise FitError(f"band {band}: frequency does not rise with vctrl: {curve}")
        curves[band] = curve
    return curves, max(loads)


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

    After the pseudo-transient operating point the level loop's detector holds the ramp's peak and
    keeps the tail low for tens of ns, and the slow corner's bias can hold the oscillator off for
    about 40 ns, so the releases come 60 ns late, and a run whose oscillator is not running from
    before the first release is repeated with every release moved later still.
    """
    for late in DIV_LATE_S:
        run.simulate("model/div_release.sp", name="div_release",
                     params={"vc": DIV_VCTRL, "late": f"{late * 1e9:g}n", **band_bits(DIV_BAND)})
        time, (osc, fdiv, reset) = read_wrdata(run.folder / "div_release.dat", 3)
        edges = crossings(time, osc, 0.0)
        window = (DIV_WINDOW_S[0] + late, DIV_WINDOW_S[1] + late)
        edges = edges[(edges >= window[0]) & (edges <= window[1])]
        swing = np.ptp(osc[(time >= window[0]) & (time <= window[1])])
        if edges.size >= 20 and swing > 0.2 and edges[0] <= window[0] + 1e-9:
            break
    else:
        raise FitError("the oscillator behind the divider did not run")
    periods = release_periods(time, osc, fdiv, reset, run.vdd / 2, [(nominal + late, modulus)
                                                                    for nominal, modulus in DIV_RELEASES])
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

def measure_corner(run, bands=None):
    bands = list(range(BANDS)) if bands is None else sorted(set(bands))
    netlist_text = pathlib.Path(os.environ.get("SIGNOFF_NETLIST", run.folder / "cells.spice")).read_text()
    try:
        filter_part = filter_values(run, netlist_text)
        wires = wire_loads()
        pump_part = pump(run)
        pulse = reset_pulse(run)
        divider_part = divider(run)
        curves, varactor = oscillator(run, bands)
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
