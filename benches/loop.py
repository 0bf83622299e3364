import numpy as np

from kasdeg import mash, measure
from kasdeg.divider import period_counts
from kasdeg.bench import BenchError

CHANNEL = 28.2
REFERENCE_HZ = 125e6
TARGET_HZ = CHANNEL * REFERENCE_HZ
PHASE_ERROR = 400e-12
RELEASE = 5e-9
SETTLE = 1.5e-6
WINDOW = 1.5e-6
CYCLES = 10
FIT_VOLTS = (0.25, 0.45, 0.6, 0.75, 0.95)


def band_bits(code):
    """The deck parameters b0 to b3 of a band code."""
    return {f"b{k}": (code >> k) & 1 for k in range(4)}


def oscillator_frequency(run, code, vctrl):
    bits = band_bits(code)
    run.simulate("loop/vco_preset.sp", params={"vc": f"{vctrl:.4f}", **bits}, name=f"preset_{code}_{vctrl:.2f}")
    time, (diff,) = measure.read_wrdata(run.folder / "vco_preset.txt", 1)
    return measure.frequency(time, diff, 0.0, start=6e-9)


def presets(run):
    """Band code, start voltage and the band's frequency against vctrl, from the oscillator alone.

    The search keeps the band whose mid-rail frequency is nearest the target, as the logic's
    band search does.
    """
    middle = 0.6
    low, high = 0, 15
    found = {}
    while low < high:
        code = (low + high + 1) // 2
        found[code] = oscillator_frequency(run, code, middle)
        if found[code] >= TARGET_HZ:
            low = code
        else:
            high = code - 1
    for code in (low, low + 1):
        if code <= 15 and code not in found:
            found[code] = oscillator_frequency(run, code, middle)
    code = min((key for key in (low, low + 1) if key in found), key=lambda key: abs(found[key] - TARGET_HZ))
    curve = [found[code] if volts == middle else oscillator_frequency(run, code, volts) for volts in FIT_VOLTS]
    if np.any(np.diff(curve) <= 0):
        raise BenchError(f"band {code}: frequency does not rise with vctrl: {curve}")
    vstart = float(np.interp(TARGET_HZ, curve, FIT_VOLTS))
    return code, vstart, curve


def first_divider_edge(run, deck, params, waves, column):
    """Time of the first fdiv edge after the divider leaves reset, from a short run."""
    run.simulate(deck, params={**params, "tstop": f"{(RELEASE + 35e-9) * 1e9:g}n", "tref": f"{(RELEASE + 25e-9) * 1e9:g}n"},
                 name="start_" + deck.split("/")[-1][:-3])
    time, signals = measure.read_wrdata(run.folder / waves[0], waves[1])
    edges = measure.crossings(time, signals[column], run.vdd / 2)
    edges = edges[edges > RELEASE]
    if edges.size == 0:
        raise BenchError(f"{deck}: the divider gave no edge within 35 ns of leaving reset")
    return edges[0]


def settling_run(run, code, vstart, curve, deck="loop/settle.sp"):
    """Settling with the oscillator and divider behavioural, fitted to the transistor oscillator."""
    params = band_bits(code)
    params.update({f"f{k}": f"{freq:.9g}" for k, freq in enumerate(curve)})
    params.update({"vstart": f"{vstart:.4f}", "trel": f"{RELEASE * 1e9:g}n"})
    edge = first_divider_edge(run, deck, params, ("loop_settle.txt", 3), 1)
    tref = edge - PHASE_ERROR
    run.simulate(deck, name="settle_" + deck.split("/")[-1][:-3],
                 params={**params, "tref": f"{tref * 1e9:.4f}n", "tstop": f"{(RELEASE + SETTLE + WINDOW) * 1e9:g}n"})
    edges_file = run.folder / "vco_edges.txt"
    if not edges_file.is_file():
        raise BenchError("the settling run wrote no oscillator edges")
    edges = np.loadtxt(edges_file, ndmin=1) * 1e-9
    start = RELEASE + SETTLE
    edges = edges[(edges >= start) & (edges <= start + WINDOW)]
    if edges.size < 0.9 * WINDOW * TARGET_HZ:
        raise BenchError(f"{edges.size} oscillator edges in the window")
    time, (vctrl, fdiv, ref) = measure.read_wrdata(run.folder / "loop_settle.txt", 3)
    inside = time >= start
    return {
        "freq_err_ppm": measure.phase_fit(edges, TARGET_HZ),
        "vctrl_mean_v": float(np.mean(vctrl[inside])),
        "settle_start_phase_ps": (edge - tref) * 1e12,
    }


def count_errors(periods):
    """Division periods, in oscillator edges, that differ from the modulator's sequence.

    The divider takes a new modulus a fixed number of periods after the modulator gives it, so
    the sequence is aligned at the latency that fits best; the first period runs on the integer
    part that was loaded during reset.
    """
    word = mash.channel_word(CHANNEL)
    held = 16 + mash.reset_state(word)[0]
    sequence = [held] * 4 + [16 + bits for bits, _ in mash.sequence(word, len(periods) + 4)]
    best = len(periods)
    for latency in range(4):
        expected = sequence[4 - latency:4 - latency + len(periods)]
        best = min(best, sum(int(got != want) for got, want in zip(periods, expected)))
    return best


def transistor_cycles(run, code, vstart, deck="loop.sp"):
    """Ten reference cycles of the whole transistor deck, started in lock with the reference early."""
    params = band_bits(code)
    params.update({"vstart": f"{vstart:.4f}", "trel": f"{RELEASE * 1e9:g}n"})
    edge = first_divider_edge(run, deck, params, ("loop_slow.txt", 5), 1)
    tref = edge - PHASE_ERROR
    stop = tref + (CYCLES + 1) * 8e-9
    run.simulate(deck, name="cycles",
                 params={**params, "tref": f"{tref * 1e9:.4f}n", "tstop": f"{stop * 1e9:.3f}n"})
    time, (diff,) = measure.read_wrdata(run.folder / "loop_out.txt", 1)
    slow_time, (vctrl, fdiv, ref, ivddh, ivdd) = measure.read_wrdata(run.folder / "loop_slow.txt", 5)
    output = measure.crossings(time, diff, 0.0)
    divided = measure.crossings(slow_time, fdiv, run.vdd / 2)
    divided = divided[divided > RELEASE]
    if divided.size < CYCLES:
        raise BenchError(f"{divided.size} divider edges in {CYCLES} reference cycles")
    periods = [int(count) for count in period_counts(output, divided)]
    start = np.interp(tref, slow_time, vctrl)
    end = np.interp(divided[-1], slow_time, vctrl)
    power = (measure.average_power(slow_time, ivddh, run.vddh, tref, slow_time[-1])
             + measure.average_power(slow_time, ivdd, run.vdd, tref, slow_time[-1]))
    return {
        "count_errors": count_errors(periods),
        "periods_counted": len(periods),
        # the reference leads, so the pump must raise vctrl
        "correction_right": int(end > start),
        "correction_mv": (end - start) * 1e3,
        "power_mw": power * 1e3,
        # CPU of the whole transistor deck scaled to the 3 us of a single settling run
        "whole_deck_cpu_min": run.cpu_seconds["cycles"] / stop * (RELEASE + SETTLE + WINDOW) / 60,
    }


def lock_figures(run):
    """Frequency error, power and control voltage of a whole-deck run that just finished."""
    time, (diff,) = measure.read_wrdata(run.folder / "loop_out.txt", 1)
    start = RELEASE + SETTLE
    stop = start + WINDOW
    if time[-1] < stop * 0.999:
        raise BenchError(f"the run ended at {time[-1]:.3g} s, before {stop:.3g} s")
    edges = measure.crossings(time, diff, 0.0)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 0.9 * WINDOW * TARGET_HZ:
        raise BenchError(f"{edges.size} output edges in the window")
    slow_time, (vctrl, fdiv, ref, ivddh, ivdd) = measure.read_wrdata(run.folder / "loop_slow.txt", 5)
    power = (measure.average_power(slow_time, ivddh, run.vddh, start, slow_time[-1])
             + measure.average_power(slow_time, ivdd, run.vdd, start, slow_time[-1]))
    inside = slow_time >= start
    return {
        "freq_err_ppm": measure.phase_fit(edges, TARGET_HZ),
        "power_mw": power * 1e3,
        "vctrl_mean_v": float(np.mean(vctrl[inside])),
    }


def close_loop(run, deck, params):
    """A whole 3 us run of DECK from the given presets, 400 ps from the first divider edge."""
    params = {**params, "trel": f"{RELEASE * 1e9:g}n"}
    edge = first_divider_edge(run, deck, params, ("loop_slow.txt", 5), 1)
    tref = edge - PHASE_ERROR
    run.simulate(deck, name="loop",
                 params={**params, "tref": f"{tref * 1e9:.4f}n", "tstop": f"{(RELEASE + SETTLE + WINDOW) * 1e9:g}n"})
    figures = lock_figures(run)
    figures["cpu_s"] = sum(run.cpu_seconds.values())
    return figures


def main(run):
    code, vstart, curve = presets(run)
    figures = {"band": code, "vstart_v": vstart, "kvco_mhz_per_v": (curve[3] - curve[1]) / 0.3e6}
    figures.update(settling_run(run, code, vstart, curve))
    figures.update(transistor_cycles(run, code, vstart))
    figures["cpu_s"] = sum(run.cpu_seconds.values())
    return figures
