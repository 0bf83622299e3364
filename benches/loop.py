import math
import re
import resource

import numpy as np

from kasdeg import mash, measure, step
from kasdeg.bench import ROOT, BenchError, figures
from kasdeg.cycles import check_start, sign_errors, swing_settled
from kasdeg.divider import period_counts
from kasdeg.oscillator import nearest_band

CHANNEL = 28.2
REFERENCE_HZ = 125e6
TARGET_HZ = CHANNEL * REFERENCE_HZ
PHASE_ERROR = 400e-12
RELEASE = 5e-9
LEAST_POINTS = 50
SETTLE = 1.5e-6
WINDOW = 1.5e-6
CYCLES = 10
FIT_VOLTS = (0.25, 0.45, 0.6, 0.75, 0.95)
# the settling run's vctrl spans its start less 20 mV to plus 100 mV (pump pulses on R1)
OUTER_MARGIN = 0.15
PRESET_STOP = 70e-9
STEP_HALVED = 2.8e-12
START_TOLERANCE_PPM = 200

# Whole deck: its own power-up run brings the bias and the level loop up with the tank held still,
# and the main run starts from the node voltages at its end, kicked at once. The swing then settles
# to 1% 31 to 45 ns after the kick (fast and slow), so the held preset is corrected from a reading
# that starts 54.5 ns after it. The divider is released 15 ns after the correction, about four time
# constants of the varactors' bias.
POWER_UP_RUN = 150e-9
POWER_UP = 1e-9
WHOLE_RELEASE = 85e-9
CORRECTION = WHOLE_RELEASE - 15e-9
CORRECTION_READ = 15.5e-9
CORRECTION_SETTLED = 8e-9
PROBE = 4.5e-9


# ngspice's time step can collapse in the whole deck's power-up (Design failures, Loop bring-up), so
# a power-up run stopped that way is repeated with its supplies ramped more slowly
RAMPS = (10e-9, 11e-9, 12e-9, 13e-9, 14e-9, 15e-9, 16e-9)
STOP = re.compile(r"Timestep too small; time = ([-+0-9.eE]+)")
INITIAL_STOP = re.compile(r"Timestep too small; initial timepoint")
START_NODE = re.compile(r"^\.ic v\(([^)\s]+)\) = (\S+)\s*$")
SOURCE_NODES = {"vddh", "vdd", "vddb", "still", "hold", "hold_ctl", "ref_src", "rst_src", "pfd_en_src",
                "mash_rst_src", "p0_d", "p1_d", "p2_d", "p3_d"}
FILTER_NODES = {"vctrl", "xpll.cp_out", "xpll.xlpf.zero", "xpll.xlpf.xc1.1", "xpll.xlpf.xc2.1", "xpll.xlpf.xc3.1"}
RESISTOR_ONLY = re.compile(r"\.(dt|ref_tap|tap\d+)$")
NO_ELEMENT = "KLU mode cannot create a new element"
ANALYSIS_TIME = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", re.MULTILINE)
power_up_stops = []
oscillator_points = {}


def power_up_stop(message):
    """The time at which a failed run's time step collapsed, from its error message, or None."""
    found = STOP.findall(message)
    if len(found) > 1:
        raise BenchError(f"more than one time-step collapse in: {message[:200]}")
    if not found:
        return None
    try:
        return float(found[0])
    except ValueError:
        raise BenchError(f"garbled collapse time {found[0]!r}") from None


def simulate(run, deck, params, name):
    """Run DECK; the whole deck first runs its own power-up and starts from its end.

    A deck with a supply ramp is repeated with the next ramp if its power-up stopped. Later runs
    keep the ramp that last served. A stop in the last ramp fails the bench. Each stop is kept in
    power_up_stops and its log beside the run's.

    The whole deck's main run can also stop at its first time point from a start that the power-up
    wrote (the bias cell's HBT at fast in the run of 3afceb7), so it is then repeated from a power-up
    with the next ramp, whose end voltages differ by a few microvolts.
    """
    if deck == "loop.sp":
        while True:
            power_up(run, params, name)
            ramp = RAMPS[next_ramp()]
            try:
                log = run.simulate(deck, params=params, name=name)
            except BenchError as error:
                if not INITIAL_STOP.search(str(error)) or ramp == RAMPS[-1]:
                    raise
                keep_stop(run, name, ramp, 0.0)
                continue
            if NO_ELEMENT in log:
                raise BenchError(f"{name}: a start voltage fell on a node without a matrix element")
            return log
    if not re.search(r"^\.param\b.*\stramp\s*=", (ROOT / "benches" / deck).read_text(), re.MULTILINE):
        return run.simulate(deck, params=params, name=name)
    for ramp in RAMPS[next_ramp():]:
        try:
            return run.simulate(deck, params={**params, "tramp": f"{ramp * 1e9:g}n"}, name=name)
        except BenchError as error:
            stop = power_up_stop(str(error))
            if stop is None or stop >= POWER_UP_RUN or ramp == RAMPS[-1]:
                raise
            keep_stop(run, name, ramp, stop)


def next_ramp():
    """Index in RAMPS of the ramp after the last stop, the one that the last power-up served on."""
    return RAMPS.index(power_up_stops[-1][1]) + 1 if power_up_stops else 0


def keep_stop(run, name, ramp, stop):
    """Record a stopped run and keep its log and CPU under their own name."""
    power_up_stops.append((name, ramp, stop))
    stopped = f"{name}_ramp{ramp * 1e9:g}n_stopped"
    (run.folder / f"{name}.log").rename(run.folder / f"{stopped}.log")
    run.cpu_seconds[stopped] = run.cpu_seconds.pop(name)


def start_lines(written):
    """The .ic lines of the whole deck's start from the node voltages that its power-up wrote.

    Nodes that a source sets, the still switch's control, the filter's nodes (the deck sets them
    at the preset) and nodes that only resistors meet (KLU gives them no matrix element to hold) are
    left out.
    """
    lines = []
    for line in written.splitlines():
        found = START_NODE.match(line)
        if not found:
            continue
        node, volts = found.groups()
        if node in SOURCE_NODES or node in FILTER_NODES or RESISTOR_ONLY.search(node):
            continue
        try:
            value = float(volts)
        except ValueError:
            raise BenchError(f"garbled start voltage: {line.strip()}") from None
        if not math.isfinite(value):
            raise BenchError(f"start voltage of {node} is not finite")
        lines.append(f".ic v({node})={value:.9g}")
    if len(lines) < 100:
        raise BenchError(f"the power-up gave only {len(lines)} start voltages")
    return "\n".join(lines) + "\n"


def power_up(run, params, name):
    """The whole deck's power-up from zero supplies with the tank held still, written as its start."""
    written = run.folder / "whole_start.ic"
    written.unlink(missing_ok=True)
    (run.folder / "whole_start.spice").unlink(missing_ok=True)
    keys = [key for key in ("b0", "b1", "b2", "b3", "vstart", "vinit") if key in params]
    simulate(run, "loop/power_up.sp", {**{key: params[key] for key in keys},
                                       "tstop": f"{POWER_UP_RUN * 1e9:g}n"}, f"{name}_power_up")
    if not written.is_file():
        raise BenchError("the power-up run wrote no node voltages")
    (run.folder / "whole_start.spice").write_text(start_lines(written.read_text()))


def held_modulus():
    """The divider's modulus during reset, the integer part that the modulator loads for CHANNEL."""
    return 16 + mash.reset_state(mash.channel_word(CHANNEL))[0]


def band_bits(code):
    """The deck parameters b0 to b3 of a band code."""
    return {f"b{k}": (code >> k) & 1 for k in range(4)}


def oscillator_point(run, code, vctrl, time_step=None):
    """Frequency as read once the swing has settled, and the varactor load on vctrl, in F.

    A point already run in this bench is not run again.
    """
    key = (code, round(vctrl, 4), time_step)
    if key not in oscillator_points:
        oscillator_points[key] = oscillator_run(run, code, vctrl, time_step)
    return oscillator_points[key]


def oscillator_run(run, code, vctrl, time_step):
    params = {"vc": f"{vctrl:.4f}", "tstop": f"{PRESET_STOP * 1e9:g}n", **band_bits(code)}
    name = f"preset_{code}_{vctrl:.2f}"
    if time_step is not None:
        params["tstep"] = f"{time_step * 1e12:g}p"
        name += f"_{time_step * 1e12:g}p"
    log = run.simulate("loop/vco_preset.sp", params=params, name=name)
    time, (diff,) = measure.read_wrdata(run.folder / "vco_preset.txt", 1)
    load = figures(log).get("vctrl_load_ff")
    if load is None:
        raise BenchError("the oscillator deck printed no varactor load")
    settled, _ = swing_settled(time, diff, 0.0)
    return measure.frequency(time, diff, 0.0, start=settled), load * 1e-15


def oscillator_frequency(run, code, vctrl):
    return oscillator_point(run, code, vctrl)[0]


def presets(run):
    """Band code, start voltage and the band's frequency against vctrl, from the oscillator alone.

    The search keeps the band whose mid-rail frequency is nearest the target, as the logic's
    band search does.
    """
    middle = 0.6
    code, _ = nearest_band(lambda code: oscillator_frequency(run, code, middle), TARGET_HZ)
    inner = [oscillator_frequency(run, code, volts) for volts in FIT_VOLTS[1:-1]]
    if np.any(np.diff(inner) <= 0):
        raise BenchError(f"band {code}: frequency does not rise with vctrl: {inner}")
    vstart = float(np.interp(TARGET_HZ, inner, FIT_VOLTS[1:-1]))
    curve = outer_points(run, code, vstart, inner)
    if np.any(np.diff(curve) <= 0):
        raise BenchError(f"band {code}: frequency does not rise with vctrl: {curve}")
    return code, float(np.interp(TARGET_HZ, curve, FIT_VOLTS)), curve


def outer_points(run, code, vstart, inner):
    """The band's curve at every FIT_VOLTS point, given the three inner ones.

    An outer point is run only where the start voltage lies within OUTER_MARGIN of the inner span's
    end on its side. Otherwise it continues the slope of the inner segment beside it, as a table end
    for the settling run's oscillator that its vctrl does not reach.
    """
    low, high = FIT_VOLTS[1], FIT_VOLTS[-2]
    if vstart < low + OUTER_MARGIN:
        first = oscillator_frequency(run, code, FIT_VOLTS[0])
    else:
        first = inner[0] - (inner[1] - inner[0]) * (FIT_VOLTS[1] - FIT_VOLTS[0]) / (FIT_VOLTS[2] - FIT_VOLTS[1])
    if vstart > high - OUTER_MARGIN:
        last = oscillator_frequency(run, code, FIT_VOLTS[-1])
    else:
        last = inner[-1] + (inner[-1] - inner[-2]) * (FIT_VOLTS[-1] - FIT_VOLTS[-2]) / (FIT_VOLTS[-2] - FIT_VOLTS[-3])
    return [first, *inner, last]


def first_divider_edge(run, deck, params, waves, column, release=RELEASE, stop=35e-9, probe=25e-9):
    """First fdiv edge after the divider leaves reset, and the reference's delay from its source to the detector.

    A short run places one reference edge PROBE after the release, so the bench can put the
    reference's edge at the detector, not at its source, a set time from the divider's edge.
    """
    source = release + probe
    simulate(run, deck, {**params, "tstop": f"{(release + stop) * 1e9:g}n", "tref": f"{source * 1e9:g}n"},
             "start_" + deck.split("/")[-1][:-3])
    time, signals = measure.read_wrdata(run.folder / waves[0], waves[1])
    edges = measure.crossings(time, signals[column], run.vdd / 2)
    edges = edges[edges > release]
    if edges.size == 0:
        raise BenchError(f"{deck}: the divider gave no edge within {stop * 1e9:g} ns of leaving reset")
    references = measure.crossings(time, signals[2], run.vdd / 2)
    references = references[references > source]
    if references.size == 0:
        raise BenchError(f"{deck}: the reference edge at {source * 1e9:g} ns did not reach the detector")
    return edges[0], references[0] - source


def settling_run(run, code, vstart, curve, deck="loop/settle.sp", load_f=None, release_edge=None):
    """Settling with the oscillator and divider behavioural, fitted to the transistor oscillator.

    RELEASE_EDGE, the transistor divider's first edge after the same release, sets the
    behavioural divider's first division cycle, so that both start the loop at the same time.
    """
    params = band_bits(code)
    params.update({f"f{k}": f"{freq:.9g}" for k, freq in enumerate(curve)})
    params.update({"vstart": f"{vstart:.4f}", "trel": f"{RELEASE * 1e9:g}n"})
    if load_f is not None:
        params["cvar"] = f"{load_f * 1e15:.1f}f"
    release_file = run.folder / "release_edges.txt"
    release_file.unlink(missing_ok=True)
    edge, delay = first_divider_edge(run, deck, params, ("loop_settle.txt", 3), 1)
    found = {}
    if release_edge is not None:
        frequency = np.interp(vstart, FIT_VOLTS, curve)
        natural = held_modulus()
        edges = natural + int(round((release_edge - edge) * frequency))
        release_file.write_text(f"{edges}\n")
        log = run.simulate(deck, params={**params, "tstop": f"{(RELEASE + 35e-9) * 1e9:g}n",
                                         "tref": f"{(RELEASE + 25e-9) * 1e9:g}n"}, name="start_fitted")
        if f"first edge {edges} oscillator edges after release" not in log:
            raise BenchError("the behavioural divider did not take its first division cycle from release_edges.txt")
        time, (_, fdiv, _) = measure.read_wrdata(run.folder / "loop_settle.txt", 3)
        rises = measure.crossings(time, fdiv, run.vdd / 2)
        rises = rises[rises > RELEASE]
        if rises.size == 0:
            raise BenchError("the fitted behavioural divider gave no edge")
        edge = rises[0]
        found = {"release_edges": edges, "release_fit_ps": (edge - release_edge) * 1e12}
    tref = edge - PHASE_ERROR - delay
    run.simulate(deck, name="settle_" + deck.split("/")[-1][:-3],
                 params={**params, "tref": f"{tref * 1e9:.4f}n", "tstop": f"{(RELEASE + SETTLE + WINDOW) * 1e9:g}n"})
    edges_file = run.folder / "vco_edges.txt"
    if not edges_file.is_file():
        raise BenchError("the settling run wrote no oscillator edges")
    try:
        all_edges = np.loadtxt(edges_file, ndmin=1) * 1e-9
    except ValueError as error:
        raise BenchError(f"garbled oscillator edges: {error}") from None

    # d_osc predicts only its next edge from the last time point, so a step longer than the
    # spacing of its edges loses one
    periods = np.diff(all_edges)
    if periods.size < 2 or np.any(periods <= 0) or periods.max() > 1.5 * np.median(periods):
        raise BenchError("the behavioural oscillator's edges are out of order or skip a period")
    start = RELEASE + SETTLE
    edges = all_edges[(all_edges >= start) & (all_edges <= start + WINDOW)]
    if edges.size < 0.9 * WINDOW * TARGET_HZ:
        raise BenchError(f"{edges.size} oscillator edges in the window")
    time, (vctrl, fdiv, ref) = measure.read_wrdata(run.folder / "loop_settle.txt", 3)
    inside = time >= start
    if np.count_nonzero(inside) < 2:
        raise BenchError("the settling run kept no control voltage in the window")
    # weighted by time, because the steps crowd round the detector's edges
    span = time[inside][-1] - time[inside][0]
    found.update({
        "freq_err_ppm": measure.phase_fit(edges, TARGET_HZ),
        "vctrl_mean_v": float(np.trapezoid(vctrl[inside], time[inside]) / span),
        "ref_delay_ps": delay * 1e12,
        "record": settling_record(run, all_edges, time, fdiv, ref),
    })
    return found


def settling_record(run, oscillator, time, fdiv, ref):
    """Phase and residue at each reference edge of the settling run, from its logged oscillator edges."""
    divided = measure.crossings(time, fdiv, run.vdd / 2)
    divided = divided[divided > RELEASE]
    references = measure.crossings(time, ref, run.vdd / 2)
    references = references[references > RELEASE]
    references = references[references < oscillator[-1]]
    moduli = period_counts(oscillator, divided)
    wrong = count_errors(list(moduli))
    if wrong:
        raise BenchError(f"{wrong} division periods of the settling run differ from the modulator's")
    return step.phase_record(oscillator, references, divided, moduli, CHANNEL, REFERENCE_HZ)


def count_errors(periods):
    """Division periods, in oscillator edges, that differ from the modulator's sequence.

    The divider takes a new modulus a fixed number of periods after the modulator gives it, so
    the sequence is aligned at the latency that fits best; the first period runs on the integer
    part that was loaded during reset.
    """
    word = mash.channel_word(CHANNEL)
    held = held_modulus()
    sequence = [held] * 4 + [16 + bits for bits, _ in mash.sequence(word, len(periods) + 4)]
    best = len(periods)
    for latency in range(4):
        expected = sequence[4 - latency:4 - latency + len(periods)]
        best = min(best, sum(int(got != want) for got, want in zip(periods, expected)))
    return best


def ten_cycles(run, code, vstart, edge, lead, deck, name, release=RELEASE, delay=0.0):
    """Ten reference cycles of a deck with fixed supplies started in lock, the reference LEAD ahead.

    The detector is held in reset until 1 ns before the first reference edge, so vctrl must still
    be at its preset there. The correction is read on C1, before the first edge and half a
    cycle before the last.
    """
    params = band_bits(code)
    tref = edge - lead - delay
    stop = tref + (CYCLES + 0.5) / REFERENCE_HZ
    params.update({"vstart": f"{vstart:.4f}", "trel": f"{release * 1e9:g}n",
                   "tref": f"{tref * 1e9:.4f}n", "tstop": f"{stop * 1e9:.3f}n"})
    run.simulate(deck, params=params, name=name)
    time, (diff,) = measure.read_wrdata(run.folder / "loop_out.txt", 1)
    slow_time, (vctrl, fdiv, _, _, _, c1) = measure.read_wrdata(run.folder / "loop_slow.txt", 6)
    check_start(float(np.interp(tref, slow_time, vctrl)), vstart)
    output = measure.crossings(time, diff, 0.0)
    divided = measure.crossings(slow_time, fdiv, run.vdd / 2)
    divided = divided[divided > release]
    if divided.size < CYCLES:
        raise BenchError(f"{divided.size} divider edges in {CYCLES} reference cycles")
    periods = [int(count) for count in period_counts(output, divided)]
    before = float(np.interp(tref - 0.5e-9, slow_time, c1))
    after = float(np.interp(tref + (CYCLES - 0.5) / REFERENCE_HZ, slow_time, c1))
    return {"count_errors": count_errors(periods), "periods": len(periods), "correction_v": after - before}


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def whole_params(code, vstart, curve, stop=None, swap=True):
    """Parameters of the whole deck's single run, from its power-up to the last phase step."""
    params = band_bits(code)
    slope = float(np.interp(vstart, FIT_VOLTS[1:], np.diff(curve) / np.diff(FIT_VOLTS)))
    if not slope > 0:
        raise BenchError(f"band {code}: no positive slope at {vstart:.3f} V")
    held = held_modulus()
    if stop is None:
        stop = WHOLE_RELEASE + 40e-9 + 2 * (CYCLES + 1) / REFERENCE_HZ
    params.update({"vstart": f"{vstart:.4f}", "vinit": f"{vstart:.4f}", "tkick": f"{POWER_UP * 1e9:g}n",
                   "ftarget": f"{TARGET_HZ:.6g}", "kvco": f"{slope:.6g}",
                   "tcorrect": f"{CORRECTION * 1e9:g}n", "trel": f"{WHOLE_RELEASE * 1e9:g}n",
                   "tref": f"{(WHOLE_RELEASE - PROBE) * 1e9:g}n",
                   "tdiv": f"{held / TARGET_HZ * 1e12:.3f}p", "lead": f"{PHASE_ERROR * 1e12:g}p",
                   "cycles": CYCLES, "swap": int(swap), "tstop": f"{stop * 1e9:g}n"})
    return params


def whole_start(run, log, vstart):
    """Swing and frequency of the whole deck's oscillator before the loop closes, and the placement."""
    placed = figures(log)
    for key in ("offset", "vlock", "edge", "delay", "start"):
        if key not in placed:
            raise BenchError(f"the whole deck printed no {key}")
    time, (diff, tank) = measure.read_wrdata(run.folder / "loop_out.txt", 2)
    slow_time, (vctrl, *_) = measure.read_wrdata(run.folder / "loop_slow.txt", 6)
    start = placed["start"]
    before = time < POWER_UP
    if np.count_nonzero(before) < 10:
        raise BenchError("the whole deck kept too few points before the kick")
    analysis = ANALYSIS_TIME.findall(log)
    if not analysis:
        raise BenchError("the whole deck gave no analysis time at the loop's start")
    inside = time < start
    settled, swing = swing_settled(time[inside], tank[inside], POWER_UP)
    if settled > CORRECTION - CORRECTION_READ:
        raise BenchError(f"the swing settled at {settled * 1e9:.1f} ns, after the preset was corrected "
                         f"from {(CORRECTION - CORRECTION_READ) * 1e9:g} ns on")
    start_hz = measure.frequency(time, diff, 0.0, start=CORRECTION + CORRECTION_SETTLED, stop=start)
    vctrl_start = float(np.interp(start, slow_time, vctrl))
    check_start(vctrl_start, placed["vlock"])
    return {
        "edge_s": placed["edge"], "delay_s": placed["delay"], "start_s": start, "late_s": placed.get("late"),
        "kick_swing_mv": float(np.ptp(tank[before])) * 1e3,
        "swing_settled_ns": (settled - POWER_UP) * 1e9,
        "swing_v": swing,
        "preset_offset_ppm": placed["offset"],
        "vlock_v": placed["vlock"],
        "vctrl_correction_mv": (placed["vlock"] - vstart) * 1e3,
        "vctrl_start_offset_mv": (vctrl_start - placed["vlock"]) * 1e3,
        "start_ppm": (start_hz / TARGET_HZ - 1) * 1e6,
        "release_delay_ns": (placed["edge"] - WHOLE_RELEASE) * 1e9,
        "start_cpu_min": float(analysis[0]) / 60,
    }


def whole_cycles(run, start, late):
    """Counts, corrections and power of the two phase steps of the whole deck's run."""
    time, (diff, _) = measure.read_wrdata(run.folder / "loop_out.txt", 2)
    slow_time, (vctrl, fdiv, ref, ivddh, ivdd, c1) = measure.read_wrdata(run.folder / "loop_slow.txt", 6)
    period = 1 / REFERENCE_HZ
    end = late + (2 * CYCLES - 0.5) * period
    if slow_time[-1] < end:
        raise BenchError(f"the whole deck stopped at {slow_time[-1] * 1e9:.1f} ns, before {end * 1e9:.1f} ns")
    references = measure.crossings(slow_time, ref, run.vdd / 2)
    references = references[references > start]
    if references.size < 2 * CYCLES:
        raise BenchError(f"{references.size} reference edges in the two phase steps")

    output = measure.crossings(time, diff, 0.0)
    cycles = output[output >= start]
    points = np.count_nonzero((time >= cycles[0]) & (time <= cycles[-1])) / (cycles.size - 1)
    if points < LEAST_POINTS:
        raise BenchError(f"{points:.1f} time points an oscillator cycle, fewer than {LEAST_POINTS}")
    divided = measure.crossings(slow_time, fdiv, run.vdd / 2)
    divided = divided[divided > WHOLE_RELEASE]
    if divided.size < 2 * CYCLES:
        raise BenchError(f"{divided.size} divider edges in {2 * CYCLES} reference cycles")
    periods = [int(count) for count in period_counts(output, divided)]

    before = float(np.interp(start - 0.5e-9, slow_time, c1))
    middle = float(np.interp(start + (CYCLES - 0.5) * period, slow_time, c1))
    after = float(np.interp(end, slow_time, c1))
    power = (measure.average_power(slow_time, ivddh, run.vddh, start, end)
             + measure.average_power(slow_time, ivdd, run.vdd, start, end))
    return {"count_errors": count_errors(periods), "periods": len(periods),
            "correction_early_v": middle - before, "correction_late_v": after - middle,
            "power_w": power, "points_per_cycle": points}


def lock_figures(run, release=WHOLE_RELEASE):
    """Frequency error, power and control voltage of a whole-deck run that just finished."""
    time, (diff, _) = measure.read_wrdata(run.folder / "loop_out.txt", 2)
    start = release + SETTLE
    stop = start + WINDOW
    if time[-1] < stop * 0.999:
        raise BenchError(f"the run ended at {time[-1]:.3g} s, before {stop:.3g} s")
    edges = measure.crossings(time, diff, 0.0)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 0.9 * WINDOW * TARGET_HZ:
        raise BenchError(f"{edges.size} output edges in the window")
    slow_time, (vctrl, fdiv, ref, ivddh, ivdd, _) = measure.read_wrdata(run.folder / "loop_slow.txt", 6)
    power = (measure.average_power(slow_time, ivddh, run.vddh, start, slow_time[-1])
             + measure.average_power(slow_time, ivdd, run.vdd, start, slow_time[-1]))
    inside = slow_time >= start
    return {
        "freq_err_ppm": measure.phase_fit(edges, TARGET_HZ),
        "power_mw": power * 1e3,
        "vctrl_mean_v": float(np.mean(vctrl[inside])),
    }


def close_loop(run, code, vstart, curve):
    """A whole 3 us run of the whole deck from the given presets, LEAD ahead of the divider's second edge."""
    params = whole_params(code, vstart, curve, stop=WHOLE_RELEASE + SETTLE + WINDOW, swap=False)
    log = simulate(run, "loop.sp", params, "loop")
    figures_out = {key: value for key, value in whole_start(run, log, vstart).items() if not key.endswith("_s")}
    figures_out.update(lock_figures(run))
    figures_out["cpu_s"] = sum(run.cpu_seconds.values())
    figures_out["power_up_stops"] = len(power_up_stops)
    return figures_out


def main(run):
    clock = cpu_seconds()
    code, vstart, curve = presets(run)
    load = oscillator_point(run, code, 0.6)[1]
    corrected = measure.trap_corrected(np.array(curve))
    figures_out = {"band": code, "vstart_v": vstart, "kvco_mhz_per_v": (corrected[3] - corrected[1]) / 0.3e6,
                   "varactor_load_ff": load * 1e15}
    if run.corner == "typ":
        halved = oscillator_point(run, code, FIT_VOLTS[2], time_step=STEP_HALVED)[0]
        figures_out["step_error_ppm"] = measure.halved_step_error_ppm(curve[2], halved)
    figures_out["presets_cpu_min"] = (cpu_seconds() - clock) / 60

    # whole transistor deck: one power-up, the start, then ten cycles early and ten late
    clock = cpu_seconds()
    log = simulate(run, "loop.sp", whole_params(code, vstart, curve), "whole")
    start = whole_start(run, log, vstart)
    cycles = whole_cycles(run, start["start_s"], start["late_s"])
    figures_out.update({key: value for key, value in start.items() if not key.endswith("_s")})
    figures_out.update({
        "count_errors": cycles["count_errors"],
        "periods_counted": cycles["periods"],
        "sign_errors": sign_errors(cycles["correction_early_v"], cycles["correction_late_v"]),
        "correction_early_mv": cycles["correction_early_v"] * 1e3,
        "correction_late_mv": cycles["correction_late_v"] * 1e3,
        "power_mw": cycles["power_w"] * 1e3,
        "points_per_cycle_min": cycles["points_per_cycle"],
        "power_up_cpu_min": run.cpu_seconds["whole_power_up"] / 60,
    })
    figures_out["cycles_cpu_min"] = ((cpu_seconds() - clock) / 60 - start["start_cpu_min"]
                                     - figures_out["power_up_cpu_min"])

    # settling run, its divider started as the transistor divider starts
    clock = cpu_seconds()
    settled = settling_run(run, code, vstart, curve, load_f=load,
                           release_edge=start["edge_s"] - WHOLE_RELEASE + RELEASE)
    record = settled.pop("record")
    figures_out.update(settled)
    figures_out["settle_cpu_min"] = (cpu_seconds() - clock) / 60

    # the same phase step in the model
    clock = cpu_seconds()
    figures_out.update(agreement(run, code, vstart, record, settled["release_edges"]))
    figures_out["model_cpu_min"] = (cpu_seconds() - clock) / 60
    figures_out["cpu_min"] = sum(run.cpu_seconds.values()) / 60
    figures_out["power_up_stops"] = len(power_up_stops)
    if abs(figures_out["start_ppm"]) > START_TOLERANCE_PPM:
        raise BenchError(f"the whole deck's oscillator starts {figures_out['start_ppm']:+.0f} ppm from the channel, "
                         f"more than {START_TOLERANCE_PPM}")
    return figures_out


def agreement(run, code, vstart, record, release_edges):
    """Settling and overshoot of the settling run against the model's, fitted at the corner in its band.

    The model's divider leaves reset as the settling run's did, RELEASE_EDGES oscillator periods before
    its first edge, so the divider deck of the model's fit is not run again here.
    """
    from model.fit import measure_corner
    from model.simulate import phase_step

    held = held_modulus()
    params = measure_corner(run, bands=[code], release=(held, release_edges))
    modelled = phase_step(params, mash.channel_word(CHANNEL), code, vstart, PHASE_ERROR,
                          SETTLE + WINDOW, RELEASE)
    model = step.step_figures(modelled["t_s"], modelled["phase_s"], modelled["residue_s"], PHASE_ERROR)
    transistors = step.step_figures(record["t_s"], record["phase_s"], record["residue_s"], PHASE_ERROR)
    return {
        "settle_err_pct": step.agreement_pct(model["settle_s"], transistors["settle_s"]),
        "peak_err_pct": step.agreement_pct(model["peak_s"], transistors["peak_s"]),
        "settle_ns": transistors["settle_s"] * 1e9,
        "peak_ps": transistors["peak_s"] * 1e12,
        "zero_ns": transistors["zero_s"] * 1e9,
        "model_settle_ns": model["settle_s"] * 1e9,
        "model_peak_ps": model["peak_s"] * 1e12,
        "model_zero_ns": model["zero_s"] * 1e9,
    }
