import numpy as np

from kasdeg import measure
from kasdeg.bench import BenchError

CHANNEL = 28.2
REFERENCE_HZ = 125e6
TARGET_HZ = CHANNEL * REFERENCE_HZ
PHASE_ERROR = 400e-12
RELEASE = 5e-9
SETTLE = 1.5e-6
WINDOW = 1.5e-6


def first_divider_edge(run, deck, params):
    """Time of the first fdiv edge after the divider leaves reset, from a short run."""
    run.simulate(deck, params={**params, "tstop": "40n", "tref": "30n"}, name="loop_start")
    time, (vctrl, fdiv, ref, ivddh, ivdd) = measure.read_wrdata(run.folder / "loop_slow.txt", 5)
    edges = measure.crossings(time, fdiv, run.vdd / 2)
    edges = edges[edges > RELEASE]
    if edges.size == 0:
        raise BenchError("the divider gave no edge within 35 ns of leaving reset")
    return edges[0]


def lock_figures(run):
    """Frequency error, power and control voltage of the run that just finished."""
    time, (diff,) = measure.read_wrdata(run.folder / "loop_out.txt", 1)
    stop = SETTLE + WINDOW
    if time[-1] < stop * 0.999:
        raise BenchError(f"the run ended at {time[-1]:.3g} s, before {stop:.3g} s")
    edges = measure.crossings(time, diff, 0.0)
    edges = edges[(edges >= SETTLE) & (edges <= stop)]
    expected = WINDOW * TARGET_HZ
    if edges.size < 0.9 * expected:
        raise BenchError(f"{edges.size} output edges in the window, {expected:.0f} expected")
    slow_time, (vctrl, fdiv, ref, ivddh, ivdd) = measure.read_wrdata(run.folder / "loop_slow.txt", 5)
    power = (measure.average_power(slow_time, ivddh, run.vddh, SETTLE, slow_time[-1])
             + measure.average_power(slow_time, ivdd, run.vdd, SETTLE, slow_time[-1]))
    inside = slow_time >= SETTLE
    return {
        "freq_err_ppm": measure.phase_fit(edges, TARGET_HZ),
        "power_mw": power * 1e3,
        "vctrl_mean_v": float(np.mean(vctrl[inside])),
        "vctrl_pp_mv": float(np.ptp(vctrl[inside]) * 1e3),
    }


def close_loop(run, deck, params):
    """Start with the given preset codes and control voltage, 400 ps from the first divider edge."""
    params = {**params, "trel": f"{RELEASE * 1e9:g}n"}
    edge = first_divider_edge(run, deck, params)
    tref = edge - PHASE_ERROR
    run.simulate(deck, params={**params, "tref": f"{tref * 1e9:.4f}n", "tstop": f"{(SETTLE + WINDOW) * 1e6:g}u"},
                 name="loop")
    figures = lock_figures(run)
    figures["start_phase_ps"] = (edge - tref) * 1e12
    figures["cpu_s"] = sum(run.cpu_seconds.values())
    return figures


def main(run):
    raise BenchError("the transistor loop deck is not assembled yet")
