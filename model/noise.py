"""Phase noise and integrated jitter of the synthesiser.

ngspice has no periodic noise analysis and its devices are silent in transient, so every figure
here is an estimate from simulated sensitivities and device noise.
"""
import concurrent.futures
import math
import os
import pathlib
import re
import resource

import numpy as np
from scipy import optimize, signal

from kasdeg import mash
from kasdeg.bench import BenchError, Run, figures
from kasdeg.measure import STEP, MeasureError, crossings, read_wrdata, trap_corrected
from kasdeg.oscillator import nearest_band

BAND_HZ = (10e3, 40e6)
OFFSET_HZ = 1e6

# oscillator runs
KICKS = 24
CHECK_KICKS = 2
KICK_CHARGE = 10e-15
KICK_EDGES = (2e-12, 4e-12)
KICK_LINEARITY = 0.1
PERIODS_BETWEEN_KICKS = 10
PERIODS_AFTER_KICKS = 20
FIRST_KICK = 60e-9
CYCLE_LEAD_PERIODS = 6
FINE_LEAD = 3e-9
STEPS_PER_PERIOD = 200
HELD_INSTANTS = 16
HARMONICS = 4
SEARCH_VCTRL = 0.6
CURVE_STEP_V = 0.2
SEARCH_STOP = 60e-9
SEARCH_FINE = 25e-9

# tail gate runs
TRIM_STEP_A = 1e-6
TRIM_STOP = 100e-9
TRIM_WINDOW = 25e-9
TRIM_LEAD = 5e-9
TRIM_STEPS_PER_PERIOD = 100
TRIM_SETTLED = 0.1
TAIL_BIAS_DEVICES = ("xm3", "xm4", "xr20")
TAIL_SKIPPED_BLOCKS = ("xvco.xcell", "xvco.xvaractor", "xvco.xcoil", "xvco.xwell")
TAIL_CURRENT = "i(@n.xvco.xcell.xm4.nsg13_lv_nmos[ids])"

# modulator and DAC
DAC_STEPS = 64
DAC_GAIN_ERROR = 0.10
SEQUENCE_CYCLES = 1 << 16
SPUR_CYCLES = 1 << 17
DR5_FRACTIONS = (0.01, 0.2, 0.5, 0.99)
SPUR_CHANNELS = (27.99, 28.001, 28.01, 28.2, 28.5, 28.75)

FLICKER = re.compile(r"(flicker|1overf|1/f)", re.IGNORECASE)


# ngspice raw files

def read_raw(path):
    """Names and values of an ngspice ascii raw file: a list of names and an array (points x names)."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"missing {path}")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:")
        values_at = lines.index("Values:")
    except (StopIteration, ValueError, IndexError):
        raise MeasureError(f"{path}: not an ngspice ascii raw file") from None
    if count < 2 or points < 1 or values_at != start + count + 1:
        raise MeasureError(f"{path}: {count} variables and {points} points do not match the header")
    names = []
    for line in lines[start + 1:values_at]:
        fields = line.strip("\t ").split("\t")
        if len(fields) < 3:
            raise MeasureError(f"{path}: garbled variable line {line!r}")
        names.append(fields[1])
    tokens = " ".join(lines[values_at + 1:]).split()
    if len(tokens) != points * (count + 1):
        raise MeasureError(f"{path}: expected {points * (count + 1)} values, found {len(tokens)}")
    try:
        table = np.array(tokens, dtype=float).reshape(points, count + 1)[:, 1:]
    except ValueError:
        raise MeasureError(f"{path}: a value is not a number") from None
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: values that are not finite")
    return names, table


def noise_sources(path):
    """Each device's input-referred noise from an ngspice .noise raw file.

    Returns the frequency, the total input-referred density, and for every device its white and
    flicker densities referred to the noise input, all in unit^2/Hz. ngspice writes the densities
    as square roots, and each device's total is its sources summed in power, which is checked.
    """
    names, table = read_raw(path)
    column = {}
    for index, name in enumerate(names):
        column.setdefault(name, []).append(index)
    for needed in ("frequency", "onoise_spectrum", "inoise_spectrum"):
        if needed not in column:
            raise MeasureError(f"{path}: no {needed}")
    frequency = table[:, column["frequency"][0]]
    output = table[:, column["onoise_spectrum"][0]] ** 2
    referred = table[:, column["inoise_spectrum"][0]] ** 2
    if np.any(output <= 0) or np.any(referred <= 0):
        raise MeasureError(f"{path}: the total noise is zero somewhere")
    gain = output / referred

    contributions = [name[len("onoise_"):] for name in column if name.startswith("onoise_") and name != "onoise_spectrum"]
    devices = sorted({name for name in contributions if any(other.startswith(name + "_") for other in contributions)},
                     key=len, reverse=True)
    owner = {}
    for name in contributions:
        if name in devices:
            continue
        parent = next((device for device in devices if name.startswith(device + "_")), None)
        if parent is None:
            raise MeasureError(f"{path}: noise source {name} belongs to no device")
        owner.setdefault(parent, []).append(name)

    sources = {}
    summed = np.zeros_like(output)
    for device in devices:
        total = sum(table[:, index] ** 2 for index in column["onoise_" + device])
        parts = owner.get(device, [])
        flicker = sum((table[:, index] ** 2 for part in parts if FLICKER.search(part[len(device) + 1:])
                       for index in column["onoise_" + part]), np.zeros_like(output))
        every = sum((table[:, index] ** 2 for part in parts for index in column["onoise_" + part]), np.zeros_like(output))
        if not np.allclose(every, total, rtol=1e-3, atol=1e-30 + 1e-6 * output.max()):
            raise MeasureError(f"{path}: the sources of {device} do not add up to its total")
        sources[device] = {"white": (total - flicker) / gain, "flicker": flicker / gain}
        summed += total
    if not np.allclose(summed, output, rtol=1e-3):
        raise MeasureError(f"{path}: the devices do not add up to the total output noise")
    return {"frequency": frequency, "total": referred, "sources": sources}


def block_of(device, depth=1):
    """Instance path of a noise source's device, to DEPTH levels (xvco.xcell), or 'bench' at the top."""
    parts = device.split(".")
    if len(parts) < 3:
        return "bench"
    return ".".join(parts[1:1 + depth])


# oscillator impulse sensitivity

def kick_shifts(reference, kicked, kick_times, period, skip=2, midpoint=False):
    """Final phase shift of each kick, the phase of the cycle at which it came, and the relaxation.

    REFERENCE and KICKED are (time, wave) of two runs that differ only in the kicks. The kicked
    run's delay against the reference settles after each kick as the amplitude recovers, by a
    factor r a period, and the next kick comes before it has settled. The delay at every rising
    crossing is therefore fitted as a sum over kicks of a step and a tail b r^n, with r common to
    all kicks, leaving out the first SKIP crossings from a quarter period before each kick. Each
    shift is its step, the phase long after the kick, positive when the kick advances the
    oscillation. The kick phase counts from the kicked run's own last rising zero crossing, in
    radians, or with MIDPOINT from the crossing halfway between the two runs, for a pair kicked
    with opposite signs.
    """
    ref_edges, delay = matched_edges(reference, kicked, period)
    kick_edges = ref_edges + delay / 2 if midpoint else crossings(*kicked)

    # a crossing that the kick's own pulse overlaps belongs to neither side of it
    kick_times = np.asarray(kick_times, dtype=float)
    first = np.searchsorted(ref_edges, kick_times - period / 4)
    if first[0] < 3 or np.any(np.diff(first) < skip + 3) or ref_edges.size - first[-1] < skip + 6:
        raise MeasureError("the kicks are too close to each other or to the ends of the run")
    rows = np.arange(first[0] - 3, ref_edges.size)
    keep = np.ones(rows.size, dtype=bool)
    for start in first:
        keep &= ~((rows >= start) & (rows < start + skip))
    rows = rows[keep]

    def solve(ratio):
        columns = [np.ones(rows.size)]
        for start in first:
            after = rows >= start
            columns += [after * 1.0, np.where(after, ratio ** np.maximum(rows - start, 0), 0.0)]
        basis = np.stack(columns, axis=1)
        solution, *_ = np.linalg.lstsq(basis, delay[rows], rcond=None)
        return solution, float(np.sum((basis @ solution - delay[rows]) ** 2))

    ratios = np.linspace(0.05, 0.97, 47)
    best = ratios[int(np.argmin([solve(ratio)[1] for ratio in ratios]))]
    fine = optimize.minimize_scalar(lambda ratio: solve(ratio)[1], bounds=(max(best - 0.02, 0.01), min(best + 0.02, 0.97)),
                                    method="bounded", options={"xatol": 1e-5})
    solution, residual = solve(fine.x)
    steps = solution[1::2]

    phases = []
    for time in kick_times:
        last = kick_edges[kick_edges <= time]
        if last.size == 0:
            raise MeasureError(f"no rising crossing before the kick at {time:.4g} s")
        phases.append((2 * math.pi * (time - last[-1]) / period) % (2 * math.pi))
    fit = {"ratio": float(fine.x), "residual_s": math.sqrt(residual / rows.size)}
    return -2 * math.pi * steps / period, np.array(phases), fit


def matched_edges(reference, kicked, period):
    """Rising crossings of REFERENCE and the delay of KICKED's nearest crossing to each of them."""
    ref_edges = crossings(*reference)
    kick_edges = crossings(*kicked)
    if ref_edges.size < 3 or kick_edges.size < 3:
        raise MeasureError("too few cycles in the kick runs")
    nearest = np.clip(np.searchsorted(kick_edges, ref_edges), 1, kick_edges.size - 1)
    before_or_after = np.where(np.abs(kick_edges[nearest - 1] - ref_edges) < np.abs(kick_edges[nearest] - ref_edges),
                               nearest - 1, nearest)
    delay = kick_edges[before_or_after] - ref_edges
    if np.any(np.abs(delay) > period / 4):
        raise MeasureError("a kick moved the oscillation by more than a quarter period, so it is not small")
    return ref_edges, delay


def paired_isf(plus, minus, kick_times, charges, period):
    """Sensitivity (rad/C) at zero charge from two runs kicked with +CHARGES and -CHARGES.

    Half the difference of the two runs is odd in the charge, so the even term by which one run's
    mean sensitivity grows with its charge cancels. The first KICKS kicks give the Fourier fit, and
    every later kick, of twice the charge, checks it: its shift per coulomb must agree with the fit
    at its phase within KICK_LINEARITY of the fit's rms. Returns the coefficients, the largest
    disagreement over that rms, and the relaxation fit.
    """
    charges = np.asarray(charges, dtype=float)
    if charges.shape != np.shape(kick_times) or charges.size <= KICKS or np.any(charges <= 0):
        raise MeasureError(f"need more than {KICKS} positive kick charges, one a kick")
    shifts, phases, fit = kick_shifts(minus, plus, kick_times, period, midpoint=True)
    per_charge = shifts / (2 * charges)
    isf = fit_isf(phases[:KICKS], per_charge[:KICKS])
    linearity = float(np.max(np.abs(per_charge[KICKS:] - isf_value(isf, phases[KICKS:])))) / isf_rms(isf)
    if not linearity <= KICK_LINEARITY:
        raise MeasureError(f"kicks of {charges[KICKS:].max() * 1e15:.3g} fC miss the fit by {100 * linearity:.3g}% "
                           f"of its rms, so the kicks are not small")
    return isf, linearity, fit


def fit_isf(phases, values, harmonics=HARMONICS):
    """Fourier coefficients [a0, a1, b1, a2, b2, ...] of a sensitivity sampled at PHASES (radians)."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.shape != values.shape or phases.ndim != 1:
        raise MeasureError("phases and values must be equal 1-d arrays")
    if phases.size < 2 * harmonics + 3:
        raise MeasureError(f"{phases.size} kicks are too few for {harmonics} harmonics")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(values))):
        raise MeasureError("kick phases and shifts must be finite")
    basis = isf_basis(phases, harmonics)
    coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
    return coefficients


def isf_basis(phases, harmonics):
    columns = [np.ones_like(phases)]
    for n in range(1, harmonics + 1):
        columns += [np.cos(n * phases), np.sin(n * phases)]
    return np.stack(columns, axis=1)


def isf_value(coefficients, phases):
    harmonics = (len(coefficients) - 1) // 2
    return isf_basis(np.asarray(phases, dtype=float), harmonics) @ coefficients


def isf_rms(coefficients):
    return float(math.sqrt(coefficients[0] ** 2 + 0.5 * np.sum(np.asarray(coefficients[1:]) ** 2)))


def oscillator_density(freq, sensitivity, white, flicker_at, flicker_hz):
    """Single-sideband phase noise L(f) of an oscillator, in 1/Hz (not dB).

    SENSITIVITY holds the impulse sensitivity (rad/C) at equally spaced instants of the cycle.
    WHITE maps each source to its white current density (A^2/Hz) at those instants, and
    FLICKER_AT maps it to its flicker density measured at FLICKER_HZ, taken to fall as 1/f.
    White noise enters through the mean of the squared sensitivity, weighted by each instant's
    noise (Gamma_rms), and flicker through the mean of the sensitivity weighted by the square root
    of each instant's noise (Gamma_dc), after Hajimiri and Lee.
    """
    freq = np.asarray(freq, dtype=float)
    sensitivity = np.asarray(sensitivity, dtype=float)
    white_term = 0.0
    flicker_term = 0.0
    for name, density in white.items():
        density = np.asarray(density, dtype=float)
        if density.shape != sensitivity.shape or np.any(density < 0):
            raise MeasureError(f"{name}: white density must be one non-negative value an instant")
        white_term += float(np.mean(sensitivity ** 2 * density))
    for name, density in flicker_at.items():
        density = np.asarray(density, dtype=float)
        if density.shape != sensitivity.shape or np.any(density < 0):
            raise MeasureError(f"{name}: flicker density must be one non-negative value an instant")
        flicker_term += float(np.mean(sensitivity * np.sqrt(density * flicker_hz))) ** 2
    phase = (white_term + flicker_term / freq) / (2 * math.pi * freq) ** 2
    return phase / 2


def kick_schedule(period, kicks=KICKS, phases=KICKS):
    """Kick centres, each a whole number of periods plus 1/PHASES of a period after the last."""
    step = (PERIODS_BETWEEN_KICKS + 1.0 / phases) * period
    return FIRST_KICK + step * np.arange(kicks)


def write_kicks(folder, times, charges=()):
    """The kick source: a trapezoid holding each of CHARGES at each of TIMES."""
    if len(charges) != len(times):
        raise MeasureError(f"{len(times)} kick times and {len(charges)} charges")
    rise, flat = KICK_EDGES
    points = ["0 0"]
    for time, charge in zip(times, charges):
        start = time - flat / 2 - rise
        level = f"{kick_amplitude(charge):.6e}"
        points += [f"{start:.9e} 0", f"{start + rise:.9e} {level}", f"{start + rise + flat:.9e} {level}",
                   f"{start + 2 * rise + flat:.9e} 0"]
    text = "ikick xvco.tank_n xvco.tank_p dc 0 pwl(\n" + "".join(f"+ {point}\n" for point in points) + "+ )\n"
    (pathlib.Path(folder) / "kicks.inc").write_text(text)


def kick_amplitude(charge):
    rise, flat = KICK_EDGES
    return charge / (rise + flat)


def band_bits(code):
    return {f"b{k}": (code >> k) & 1 for k in range(4)}


def sub_run(run, name):
    """A run folder inside RUN's, so that two ngspice runs can go at once without sharing files."""
    return Run(run.folder / name, header=run.folder / "header.spice", netlist=run.folder / "cells.spice")


def free_running(run, code, vctrl):
    """Frequency of the oscillator at one band and control voltage, from a short run."""
    write_kicks(run.folder, [])
    period = 1 / 3.5e9
    run.simulate("noise/vco_kick.sp", name=f"search_{code}_{vctrl:.3f}",
                 params={"vc": f"{vctrl:.4f}", **band_bits(code), "tstep": f"{period / 50:.4e}",
                         "tstop": f"{SEARCH_STOP:.4e}", "tfine": f"{SEARCH_FINE:.4e}"})
    time, (wave, _) = read_wrdata(run.folder / "kick.txt", 2)
    edges = crossings(time, wave)
    edges = edges[edges > SEARCH_STOP / 2]
    if edges.size < 10:
        raise BenchError(f"band {code} at {vctrl} V: the oscillator did not start")
    return (edges.size - 1) / (edges[-1] - edges[0])


def oscillator_point(run, target_hz, search_v=SEARCH_VCTRL, band=None):
    """Band, control voltage and local slope near TARGET_HZ: the band whose frequency at SEARCH_V is
    nearest, as the band search keeps it, or BAND when given, and the control voltage interpolated
    on that band."""
    if band is None:
        code, found = nearest_band(lambda code: free_running(run, code, search_v), target_hz)
    else:
        code = int(band)
        found = {code: free_running(run, code, search_v)}
    volts = [max(search_v - CURVE_STEP_V, 0.25), search_v, min(search_v + CURVE_STEP_V, 0.95)]
    curve = [found[code] if vctrl == search_v else free_running(run, code, vctrl) for vctrl in volts]
    if np.any(np.diff(curve) <= 0):
        raise BenchError(f"band {code}: frequency does not rise with vctrl: {curve}")
    vctrl = float(np.clip(np.interp(target_hz, curve, volts, left=np.nan, right=np.nan), 0.25, 0.95))
    if not np.isfinite(vctrl):
        vctrl = volts[0] if target_hz < curve[0] else volts[-1]
    segment = min(max(int(np.searchsorted(volts, vctrl)), 1), len(volts) - 1)
    slope = (curve[segment] - curve[segment - 1]) / (volts[segment] - volts[segment - 1])
    return code, vctrl, slope


def held_nodes(names):
    """Cell-level nodes of the oscillator to hold: not the kit devices' inner nodes, and not the
    coil's winding nodes, which an inductor joins to the held tank."""
    keep = []
    for index, name in enumerate(names):
        match = re.fullmatch(r"v\((xvco\.[^)]+)\)", name)
        if not match:
            continue
        node = match.group(1)
        parts = node.split(".")
        if len(parts) > 3 or parts[-1].startswith("wind_"):
            continue
        keep.append((node, index))
    if not any(node == "xvco.tank_p" for node, _ in keep) or not any(node == "xvco.tank_n" for node, _ in keep):
        raise MeasureError("the cycle run holds no tank nodes")
    return keep


def cycle_instants(names, table, period, instants=HELD_INSTANTS):
    """Node voltages at INSTANTS equally spaced instants of one cycle, from its rising zero crossing."""
    if names[0] != "time":
        raise MeasureError("the cycle run's first vector is not time")
    time = table[:, 0]
    position = {name: index for index, name in enumerate(names)}
    try:
        wave = table[:, position["v(xvco.tank_p)"]] - table[:, position["v(xvco.tank_n)"]]
    except KeyError:
        raise MeasureError("the cycle run has no tank voltages") from None
    edges = crossings(time, wave)
    edges = edges[edges + period <= time[-1]]
    if edges.size == 0:
        raise MeasureError("the cycle run holds no whole cycle")
    moments = edges[0] + period * np.arange(instants) / instants
    nodes = held_nodes(names)
    return [{node: float(np.interp(moment, time, table[:, index])) for node, index in nodes} for moment in moments]


def write_held(folder, voltages, henry=1.0):
    lines = []
    for number, (node, volts) in enumerate(sorted(voltages.items())):
        lines.append(f"vhold{number} hold{number} 0 {volts:.9g}")
        lines.append(f"lhold{number} hold{number} {node} {henry:.6g}")
    (pathlib.Path(folder) / "held.inc").write_text("\n".join(lines) + "\n")


def run_pair(jobs):
    """Run at most two simulations at once, or KASDEG_NGSPICE_JOBS; each job is a callable."""
    workers = int(os.environ.get("KASDEG_NGSPICE_JOBS", "2"))
    if workers not in (1, 2):
        raise BenchError(f"KASDEG_NGSPICE_JOBS must be 1 or 2, not {workers}")
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        return [future.result() for future in [pool.submit(job) for job in jobs]]


def oscillator_noise(run, code, vctrl, estimate=None):
    """Impulse sensitivity, device noise and phase noise of the transistor oscillator at one point;
    ESTIMATE, the frequency there if known, sets the kicks and the step."""
    point = {"vc": f"{vctrl:.4f}", **band_bits(code)}
    if estimate is None:
        estimate = free_running(run, code, vctrl)
    period = 1 / estimate
    times = kick_schedule(period, KICKS + CHECK_KICKS)
    charges = np.concatenate([np.full(KICKS, KICK_CHARGE), np.full(CHECK_KICKS, 2 * KICK_CHARGE)])
    stop = times[-1] + PERIODS_AFTER_KICKS * period
    saved = FIRST_KICK - CYCLE_LEAD_PERIODS * period
    timing = {"tstep": f"{period / STEPS_PER_PERIOD:.6e}", "tstop": f"{stop:.6e}", "tstart": f"{saved:.6e}",
              "tfine": f"{saved - FINE_LEAD:.6e}", "tcycle": f"{saved + 2.5 * period:.6e}"}

    # both runs write the cycle, so that they pause alike
    signs = {"kick_plus": 1.0, "kick_minus": -1.0}
    runs = {name: sub_run(run, name) for name in signs}
    for name, sign in signs.items():
        write_kicks(runs[name].folder, times, sign * charges)

    def kick(name):
        log = runs[name].simulate("noise/vco_kick.sp", name="kick", params={**point, **timing})
        return log, read_wrdata(runs[name].folder / "kick.txt", 2)

    (log, plus), (_, minus) = run_pair([lambda name=name: kick(name) for name in signs])
    varactor = figures(log).get("vctrl_load_ff")
    if varactor is None or not varactor > 0:
        raise BenchError("the kick run printed no varactor load on vctrl")

    # frequency and power of the unkicked oscillator, as the mean of the pair
    ref_edges, delay = matched_edges((minus[0], minus[1][0]), (plus[0], plus[1][0]), period)
    edges = ref_edges + delay / 2
    edges = edges[(edges > times[0] - 2 * period) & (edges < stop)]
    frequency = (edges.size - 1) / (edges[-1] - edges[0])
    period = 1 / frequency
    power = 0.0
    for time, (_, supply) in (plus, minus):
        window = time > times[0] - period
        power -= 0.5 * float(np.trapezoid(supply[window], time[window]) / np.ptp(time[window])) * run.vddh
    isf, linearity, fit = paired_isf((plus[0], plus[1][0]), (minus[0], minus[1][0]), times, charges, period)

    # device noise at held instants
    names, table = read_raw(runs["kick_plus"].folder / "cycle.raw")
    instants = cycle_instants(names, table, period)
    held = sub_run(run, "held")
    sources = []
    for number, voltages in enumerate(instants):
        write_held(held.folder, voltages)
        held.simulate("noise/vco_held.sp", name=f"held{number}", params={**point, "fosc": f"{frequency:.6e}"})
        sources.append(noise_sources(held.folder / "held.raw"))
    phases = 2 * math.pi * np.arange(len(instants)) / len(instants)
    sensitivity = isf_value(isf, phases)
    devices = sorted(sources[0]["sources"])
    white = {device: np.array([item["sources"][device]["white"][0] for item in sources]) for device in devices}
    flicker = {device: np.array([item["sources"][device]["flicker"][0] for item in sources]) for device in devices}
    return {
        "frequency_hz": frequency,
        "power_w": power,
        "isf": isf,
        "kick_linearity": linearity,
        "relaxation": fit["ratio"],
        "delay_residual_s": fit["residual_s"],
        "sensitivity": sensitivity,
        "white": white,
        "flicker": flicker,
        "flicker_hz": frequency,
        "band": code,
        "vctrl_v": vctrl,
        "varactor_f": varactor * 1e-15,
    }


# tail gate

def settled_point(names, table, tail_current=None):
    """Frequency of each half of a settled run, and every held node's mean over its whole cycles.

    TAIL_CURRENT names a saved device current, whose mean is returned as well.
    """
    if names[0] != "time":
        raise MeasureError("the settled run's first vector is not time")
    position = {name: index for index, name in enumerate(names)}
    try:
        wave = table[:, position["v(xvco.tank_p)"]] - table[:, position["v(xvco.tank_n)"]]
    except KeyError:
        raise MeasureError("the settled run has no tank voltages") from None
    time = table[:, 0]
    edges = crossings(time, wave)
    if edges.size < 21:
        raise MeasureError(f"the settled run holds {max(edges.size - 1, 0)} cycles, too few to read")
    middle = edges.size // 2
    halves = [edges[:middle + 1], edges[middle:]]
    early, late = [(part.size - 1) / (part[-1] - part[0]) for part in halves]

    grid = np.linspace(edges[0], edges[-1], 200 * (edges.size - 1) + 1)
    means = {node: float(np.mean(np.interp(grid, time, table[:, index])[:-1])) for node, index in held_nodes(names)}
    result = {"early_hz": early, "late_hz": late, "means": means}
    if tail_current is not None:
        if tail_current not in position:
            raise MeasureError(f"the settled run has no {tail_current}")
        result["tail_a"] = float(np.mean(np.interp(grid, time, table[:, position[tail_current]])[:-1]))
    return result


def tail_sensitivity(plus, minus, step_a=TRIM_STEP_A, step_s=STEP):
    """The oscillator frequency's slope against a current into the tail's gate, in Hz/A, from two settled runs
    with +STEP_A and -STEP_A. Both frequencies are corrected for trap's step error first.

    Each run must have settled: its two halves must agree within TRIM_SETTLED of the runs' difference.
    """
    if not step_a > 0:
        raise MeasureError("the gate current step must be positive")
    high, low = trap_corrected(plus["late_hz"], step_s), trap_corrected(minus["late_hz"], step_s)
    difference = high - low
    for name, item in (("plus", plus), ("minus", minus)):
        drift = abs(trap_corrected(item["late_hz"], step_s) - trap_corrected(item["early_hz"], step_s))
        if not drift < TRIM_SETTLED * abs(difference):
            raise MeasureError(f"the {name} run moved {drift:.4g} Hz between its halves against "
                               f"{difference:.4g} Hz between the runs, so it has not settled")
    return difference / (2 * step_a)


def tail_share(device):
    """Share of a tail gate noise source: 'cell' for the drawn cell's bias devices on the gate, 'bias'
    for the bias cell, 'hold' for the amplitude hold, or None for the core, the tank and the bench."""
    parts = device.split(".")
    if len(parts) < 3:
        return None
    if parts[1] == "xbias":
        return "bias"
    if parts[1] != "xvco" or len(parts) < 4:
        return None
    block = ".".join(parts[1:3])
    if block == "xvco.xcell":
        return "cell" if parts[3] in TAIL_BIAS_DEVICES else None
    if block in TAIL_SKIPPED_BLOCKS:
        return None
    return "hold"


def tail_gate_density(found):
    """Current density into the tail's gate (A^2/Hz) by share, from the gate noise run's sources."""
    shares = {}
    for device, density in found["sources"].items():
        share = tail_share(device)
        if share is not None:
            shares[share] = shares.get(share, 0) + density["white"] + density["flicker"]
    missing = {"cell", "bias", "hold"} - set(shares)
    if missing:
        raise MeasureError(f"no tail gate noise from {', '.join(sorted(missing))}")
    return shares


def gate_current(tail, density, freq):
    """A gate current density of the tail run interpolated on FREQ, log against log."""
    freq = np.asarray(freq, dtype=float)
    values = np.log(np.maximum(np.asarray(density, dtype=float), 1e-300))
    return np.exp(np.interp(np.log(freq), np.log(tail["frequency"]), values))


def tail_phase_density(freq, hz_per_a, current_density):
    """Free-running phase density (rad^2/Hz, one-sided) of the frequency noise that a current density
    into the tail's gate makes through a slope of HZ_PER_A."""
    freq = np.asarray(freq, dtype=float)
    current_density = np.asarray(current_density, dtype=float)
    if freq.shape != current_density.shape or np.any(freq <= 0) or np.any(current_density < 0):
        raise MeasureError("the gate noise must be one non-negative density a positive frequency")
    return hz_per_a ** 2 * current_density / freq ** 2


def tail_noise(run, code, vctrl, frequency):
    """Frequency slope against the tail's gate current at the lock point, and the gate's noise current.
    FREQUENCY, the oscillator's there, sets the step."""
    point = {"vc": f"{vctrl:.4f}", **band_bits(code)}
    step = 1 / (TRIM_STEPS_PER_PERIOD * frequency)
    timing = {"tstep": f"{step:.6e}", "tstop": f"{TRIM_STOP:.4e}", "tstart": f"{TRIM_STOP - TRIM_WINDOW:.4e}",
              "tfine": f"{TRIM_STOP - TRIM_WINDOW - TRIM_LEAD:.4e}"}
    tail = sub_run(run, "tail")
    settled = {}
    for name, current in (("plus", TRIM_STEP_A), ("minus", -TRIM_STEP_A)):
        tail.simulate("noise/vco_trim.sp", name=f"trim_{name}", params={**point, **timing, "itrim": f"{current:.4e}"})
        names, table = read_raw(tail.folder / "settled.raw")
        settled[name] = settled_point(names, table, TAIL_CURRENT)
    hz_per_a = tail_sensitivity(settled["plus"], settled["minus"], step_s=float(timing["tstep"]))

    # the gate's noise at the mean of both runs, with the hold open from 10 kHz
    means = {node: 0.5 * (settled["plus"]["means"][node] + settled["minus"]["means"][node])
             for node in settled["plus"]["means"]}
    write_held(tail.folder, means, henry=1e6)
    tail.simulate("noise/vco_trim_noise.sp", name="trim_noise", params=point)
    found = noise_sources(tail.folder / "trim_noise.raw")
    return {
        "hz_per_a": hz_per_a,
        "frequency": found["frequency"],
        "current": tail_gate_density(found),
        "gate_v": means["xvco.trim"],
        "tail_a": 0.5 * (settled["plus"]["tail_a"] + settled["minus"]["tail_a"]),
        "tail_step_a": settled["plus"]["tail_a"] - settled["minus"]["tail_a"],
    }


# pump, filter and bias

def pump_noise(run, vlock, varactor_f):
    """Input-referred current noise at the pump output with both sides on, one side on and both off,
    and the pump's static up and down currents, at the lock point."""
    point = {"vlock": f"{vlock:.4f}", "cvaractor": f"{varactor_f:.4e}"}
    (run.folder / "nodeset.inc").write_text("")
    run.simulate("noise/pump.sp", name="pump_warm", params={**point, "mode": 0})
    names, table = read_raw(run.folder / "warm.raw")
    settled = [f".nodeset {name}={value:.9g}" for name, value in zip(names, table[-1]) if name.startswith("v(")]
    (run.folder / "nodeset.inc").write_text("\n".join(settled) + "\n")
    log = run.simulate("noise/pump.sp", name="pump", params={**point, "mode": 1})
    found = figures(log)
    for name in ("icp_up", "icp_dn"):
        if name not in found:
            raise BenchError(f"the pump noise run printed no {name}")
    states = {state: noise_sources(run.folder / f"pump_{state}.raw") for state in ("on", "up", "off")}
    frequency = states["on"]["frequency"]
    for state in states.values():
        if state["frequency"].shape != frequency.shape or not np.allclose(state["frequency"], frequency):
            raise MeasureError("the pump noise runs differ in frequency")
    return {"frequency": frequency, "states": states, "icp_up_a": found["icp_up"], "icp_dn_a": found["icp_dn"]}


def grouped(sources, groups):
    """Sum white plus flicker density of every device by block; GROUPS maps a block to a share name."""
    shares = {}
    for device, density in sources.items():
        share = groups.get(block_of(device))
        if share is None:
            continue
        shares[share] = shares.get(share, 0) + density["white"] + density["flicker"]
    return shares


def pump_lock_density(pump, reset_s, residue_s, ref_hz, icp, net_charge_rms):
    """Pump, filter and bias current densities at the pump output averaged over a locked reference cycle.

    Both sides conduct for the reset pulse, one side for the residue pulse and the DAC for a pulse
    of the same charge, and neither for the rest. The pump's own devices are taken as uncorrelated
    between the residue and the DAC pulse, which overstates them. The bias reference feeds the pump
    and the DAC alike, so outside the reset pulse its noise only scales the net charge of each cycle,
    whose mean the loop holds at zero. That part is its relative current noise, integrated, times
    the spread of the net charge (NET_CHARGE_RMS, in coulombs) at the reference rate.
    """
    both = reset_s * ref_hz
    single = 2 * residue_s * ref_hz
    if not 0 <= both + single < 1:
        raise MeasureError(f"pump on-time fraction {both + single:.3g} is outside 0 to 1")
    groups = {"xcp": "pump", "xlpf": "filter", "xbias": "bias"}
    states = {state: grouped(pump["states"][state]["sources"], groups) for state in ("on", "up", "off")}
    for state, shares in states.items():
        missing = {"pump", "filter", "bias"} - set(shares)
        if missing:
            raise MeasureError(f"no noise from {', '.join(sorted(missing))} with the pump {state}")

    freq = pump["frequency"]
    relative = np.trapezoid(states["up"]["bias"], freq) / icp ** 2
    spread = 2 * ref_hz * net_charge_rms ** 2 * relative
    return {
        "pump": both * states["on"]["pump"] + single * states["up"]["pump"] + (1 - both - single) * states["off"]["pump"],
        "filter": states["off"]["filter"],
        "bias": both * states["on"]["bias"] + spread,
    }


# modulator and DAC

def modulator_error(word, cycles, discard=64):
    """Divider edge error of each reference cycle in oscillator periods, and the RTL's DAC words.

    The error is the running sum of the modulus less N, less its mean. The DAC word is aligned to
    it at the lag and sign that fit best, because that is the cycle whose error it must cancel.
    """
    steps = mash.sequence(word, cycles + discard)[discard:]
    moduli = np.array([16 + bits for bits, _ in steps], dtype=float)
    codes = np.array([code for _, code in steps], dtype=float)
    n = word / (1 << mash.FRACTION_BITS)
    error = np.cumsum(moduli - n)
    error -= error.mean()
    best = None
    for lag in range(-3, 4):
        shifted = np.roll(codes, -lag)[4:-4] / DAC_STEPS
        target = error[4:-4]
        if np.std(shifted) == 0:
            continue
        slope = float(np.dot(shifted - shifted.mean(), target - target.mean()) / np.dot(shifted - shifted.mean(), shifted - shifted.mean()))
        residual = np.std(target - slope * shifted)
        if best is None or residual < best[0]:
            best = (residual, lag, slope)
    if best is not None and abs(abs(best[2]) - 1) > 0.05:
        raise MeasureError(f"the DAC word tracks the modulator's error with a gain of {best[2]:.3f}, not 1")
    if best is None:
        return error, np.zeros_like(error)
    _, lag, slope = best
    dac = math.copysign(1.0, slope) * np.roll(codes, -lag) / DAC_STEPS
    return error[4:-4], dac[4:-4]


def dac_figures(word, cycles=SEQUENCE_CYCLES):
    """Peak DAC code and the count of cycles whose code leaves the DAC's range, for DR-5."""
    codes = np.array([code for _, code in mash.sequence(word, cycles)])
    error, _ = modulator_error(word, cycles)
    return {"peak_code": int(np.max(np.abs(codes))), "clips": int(np.count_nonzero(np.abs(codes) > DAC_STEPS)),
            "error_span": (float(error.min()), float(error.max()))}


def residual_error(word, cycles, gain_error):
    """Edge error left after the DAC, in oscillator periods, with the DAC's gain 1 + GAIN_ERROR."""
    error, dac = modulator_error(word, cycles)
    return error - (1 + gain_error) * dac


def sequence_density(values, rate_hz, segment=1 << 15):
    """One-sided density of a sampled sequence (unit^2/Hz) and its frequencies, Welch with Hann windows."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2 * segment:
        raise MeasureError(f"need at least {2 * segment} samples")
    frequency, density = signal.welch(values, fs=rate_hz, window="hann", nperseg=segment, detrend=False)
    return frequency, density


def largest_tone(values, rate_hz, transfer, low_hz):
    """Amplitude and frequency of the largest tone of VALUES after TRANSFER(f), above LOW_HZ."""
    values = np.asarray(values, dtype=float) - np.mean(values)
    window = np.hanning(values.size)
    spectrum = np.fft.rfft(values * window)
    frequency = np.fft.rfftfreq(values.size, 1 / rate_hz)
    amplitude = 2 * np.abs(spectrum) / window.sum()
    keep = (frequency >= low_hz) & (frequency < rate_hz / 2)
    if not np.any(keep):
        raise MeasureError("no frequency above the lower edge")
    shaped = amplitude[keep] * np.abs(transfer(frequency[keep]))
    index = int(np.argmax(shaped))
    return float(shaped[index]), float(frequency[keep][index])


# loop

def integrate_jitter(freq, phase_density, carrier_hz, band=BAND_HZ):
    """RMS jitter (s) of a one-sided phase density (rad^2/Hz) integrated over BAND."""
    freq = np.asarray(freq, dtype=float)
    phase_density = np.asarray(phase_density, dtype=float)
    if freq.ndim != 1 or freq.shape != phase_density.shape or freq.size < 2:
        raise MeasureError("frequency and density must be equal 1-d arrays")
    if np.any(np.diff(freq) <= 0) or freq[0] > band[0] * (1 + 1e-9) or freq[-1] < band[1] * (1 - 1e-9):
        raise MeasureError("the frequency grid must rise and cover the band")
    if not np.all(np.isfinite(phase_density)) or np.any(phase_density < 0):
        raise MeasureError("the phase density must be finite and non-negative")
    grid = np.geomspace(band[0], band[1], 4001)
    values = np.exp(np.interp(np.log(grid), np.log(freq), np.log(np.maximum(phase_density, 1e-300))))
    variance = np.trapezoid(values, grid)
    return math.sqrt(variance) / (2 * math.pi * carrier_hz)


def frequency_grid(points=241):
    return np.geomspace(BAND_HZ[0], BAND_HZ[1], points)


def reset_pulse(params):
    for name in ("reset_pulse_s", "pfd_reset_s", "reset_s"):
        value = getattr(params, name, None)
        if value is not None:
            return float(value)
    raise BenchError("the model's parameters give no PFD reset pulse")


def measure_sources(run, params, chan_word, band=None, lock=None):
    """The simulated part of the estimate at CHAN_WORD: oscillator and pump runs at the lock point.

    The band is searched at the model's search point, or taken as BAND when the caller has one.
    LOCK, when given with BAND, is the lock point's control voltage, frequency and slope from the
    fitted curve, and the search runs are then left out.
    """
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    ref_hz = float(params.ref_hz)
    carrier = chan_word / (1 << mash.FRACTION_BITS) * ref_hz
    search_v = float(getattr(params, "search_point_v", SEARCH_VCTRL))
    if lock is None:
        code, vctrl, slope = oscillator_point(run, carrier, search_v, band)
        oscillator = oscillator_noise(run, code, vctrl)
    else:
        if band is None:
            raise BenchError("a lock point needs its band")
        code = int(band)
        vctrl, estimate, slope = (float(value) for value in lock)
        if not (0 < vctrl < run.vdd and estimate > 0 and slope > 0):
            raise BenchError(f"band {code}: lock point {lock} is not a control voltage, frequency and slope")
        oscillator = oscillator_noise(run, code, vctrl, estimate)
    oscillator["kvco_hz_per_v"] = slope
    tail = tail_noise(run, code, vctrl, oscillator["frequency_hz"])
    pump = pump_noise(run, vctrl, oscillator["varactor_f"])
    return {"oscillator": oscillator, "tail": tail, "pump": pump, "reset_s": reset_pulse(params), "ref_hz": ref_hz,
            "chan_word": chan_word, "cpu_s": cpu_since(start)}


def oscillator_figures(oscillator, tail):
    """L(1 MHz) in dBc/Hz and the figure of merit at 1 MHz, both counting the tank's own sources and
    the tail's gate, and the free-running L(f) functions of the two."""
    white = {device: value for device, value in oscillator["white"].items() if block_of(device) != "bench"}
    flicker = {device: value for device, value in oscillator["flicker"].items() if block_of(device) != "bench"}

    def density(freq):
        return oscillator_density(freq, oscillator["sensitivity"], white, flicker, oscillator["flicker_hz"])

    def gate(freq):
        current = gate_current(tail, sum(tail["current"].values()), freq)
        return tail_phase_density(freq, tail["hz_per_a"], current) / 2

    at_offset = np.array([OFFSET_HZ])
    l_offset = 10 * math.log10(float(density(at_offset)[0]) + float(gate(at_offset)[0]))
    fom = (l_offset - 20 * math.log10(oscillator["frequency_hz"] / OFFSET_HZ)
           + 10 * math.log10(oscillator["power_w"] / 1e-3))
    return l_offset, fom, density, gate


def jitter_estimate(run, params, open_loop_fn, chan_word, gain_error=DAC_GAIN_ERROR, band=None, lock=None):
    """Integrated jitter from 10 kHz to 40 MHz at CHAN_WORD and its shares, each source through its own
    transfer to the output with the loop gain OPEN_LOOP_FN(f). Every figure is an estimate."""
    return combine(measure_sources(run, params, chan_word, band, lock), open_loop_fn, gain_error)


def combine(measured, open_loop_fn, gain_error=DAC_GAIN_ERROR):
    """Phase noise at the output by source, the jitter shares, DR-5 and the fractional spur."""
    ref_hz = measured["ref_hz"]
    chan_word = measured["chan_word"]
    oscillator, pump = measured["oscillator"], measured["pump"]
    n = chan_word / (1 << mash.FRACTION_BITS)
    carrier = n * ref_hz
    period = 1 / carrier
    freq = frequency_grid()
    loop = np.asarray(open_loop_fn(freq), dtype=complex)
    if loop.shape != freq.shape or not np.all(np.isfinite(loop)):
        raise MeasureError("the open-loop gain is not finite on the frequency grid")
    tracking = loop / (1 + loop)
    rejection = 1 / (1 + loop)

    # oscillator, the tank's own sources and the tail's gate
    l_offset, fom, free, gate = oscillator_figures(oscillator, measured["tail"])
    density = {"oscillator": 2 * free(freq) * np.abs(rejection) ** 2,
               "tail": 2 * gate(freq) * np.abs(rejection) ** 2}

    # pump, filter and bias
    raw_error, _ = modulator_error(chan_word, SEQUENCE_CYCLES)
    residue_s = float(np.mean(np.abs(raw_error))) * period
    icp = 0.5 * (pump["icp_up_a"] + pump["icp_dn_a"])
    net_charge = icp * period * np.std(residual_error(chan_word, SEQUENCE_CYCLES, gain_error))
    currents = pump_lock_density(pump, measured["reset_s"], residue_s, ref_hz, icp, net_charge)
    current_gain = np.abs(2 * math.pi * n / icp * tracking) ** 2
    for share, values in currents.items():
        values = np.exp(np.interp(np.log(freq), np.log(pump["frequency"]), np.log(values)))
        density[share] = values * current_gain

    # modulator with the DAC
    residual = residual_error(chan_word, 1 << 18, gain_error) * period
    seq_freq, seq_density = sequence_density(residual, ref_hz)
    density["modulator"] = (2 * math.pi * carrier) ** 2 * np.interp(freq, seq_freq, seq_density) * np.abs(tracking) ** 2

    total = sum(density.values())
    result = {f"jitter_{key}_ps": 1e12 * integrate_jitter(freq, density[share], carrier)
              for key, share in (("osc", "oscillator"), ("tail", "tail"), ("pump", "pump"), ("filter", "filter"),
                                 ("bias", "bias"), ("mod", "modulator"))}
    result["jitter_ps"] = 1e12 * integrate_jitter(freq, total, carrier)

    # DR-5 and fractional spurs
    for fraction in DR5_FRACTIONS:
        found = dac_figures(mash.channel_word(28 + fraction if fraction < 0.8 else 27 + fraction))
        label = f"{round(fraction * 100):02d}"
        result[f"dac_peak_code_{label}"] = found["peak_code"]
        result[f"dac_clips_{label}"] = found["clips"]
    spur = fractional_spur(open_loop_fn, ref_hz, gain_error)
    result.update({
        "frac_spur_dbc": spur["dbc"],
        "frac_spur_channel": spur["channel"],
        "frac_spur_offset_mhz": spur["offset_hz"] / 1e6,
        "dac_gain_error_pct": 100 * gain_error,
        "vco_fom_db": fom,
        "vco_l1mhz_dbc": l_offset,
        "vco_tank_l1mhz_dbc": 10 * math.log10(float(free(np.array([OFFSET_HZ]))[0])),
        "vco_tail_l1mhz_dbc": 10 * math.log10(float(gate(np.array([OFFSET_HZ]))[0])),
        "tail_mhz_per_ua": measured["tail"]["hz_per_a"] / 1e12,
        "tail_ma": 1e3 * measured["tail"]["tail_a"],
        "tail_gate_v": measured["tail"]["gate_v"],
        "tail_step_ua": 1e6 * measured["tail"]["tail_step_a"],
        **{f"tail_gate_{share}_pa": 1e12 * math.sqrt(float(gate_current(measured["tail"], values, [OFFSET_HZ])[0]))
           for share, values in sorted(measured["tail"]["current"].items())},
        "vco_freq_ghz": oscillator["frequency_hz"] / 1e9,
        "vco_power_mw": 1e3 * oscillator["power_w"],
        "vco_band": oscillator["band"],
        "vco_vctrl_v": oscillator["vctrl_v"],
        "isf_rms": isf_rms(oscillator["isf"]),
        "isf_dc": float(oscillator["isf"][0]),
        "kick_linearity_pct": 100 * oscillator["kick_linearity"],
        "kick_relaxation": oscillator["relaxation"],
        "kick_delay_residual_fs": 1e15 * oscillator["delay_residual_s"],
        "pump_icp_ua": 1e6 * icp,
        "pump_on_fraction": measured["reset_s"] * ref_hz + 2 * residue_s * ref_hz,
        "noise_cpu_s": measured["cpu_s"],
        "plot": {"frequency_hz": freq, "density": density, "total": total, "carrier_hz": carrier},
    })
    return result


def cpu_since(start):
    end = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (end.ru_utime + end.ru_stime) - (start.ru_utime + start.ru_stime)


def fractional_spur(open_loop_fn, ref_hz, gain_error, channels=SPUR_CHANNELS, cycles=SPUR_CYCLES):
    """Largest sideband over CHANNELS from the modulator's residual after a DAC with GAIN_ERROR."""
    worst = None
    for channel in channels:
        word = mash.channel_word(channel)
        carrier = channel * ref_hz
        residual = residual_error(word, cycles, gain_error) / carrier

        def transfer(freq):
            loop = np.asarray(open_loop_fn(freq), dtype=complex)
            return 2 * math.pi * carrier * loop / (1 + loop)

        amplitude, offset = largest_tone(residual, ref_hz, transfer, BAND_HZ[0])
        dbc = 20 * math.log10(max(amplitude, 1e-30) / 2)
        if worst is None or dbc > worst["dbc"]:
            worst = {"dbc": dbc, "channel": channel, "offset_hz": offset}
    return worst
