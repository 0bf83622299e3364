import numpy as np

from kasdeg.bench import BenchError
from kasdeg.lockwin import flags_at, misjudged, window_edges
from kasdeg.measure import MeasureError, crossings, read_wrdata

PERIOD = 8e-9
FIRST_EDGE = 1e-9
SETTLE_CYCLES = 3
OFFSETS = np.round(np.arange(-1.6e-9, 1.6e-9 + 1e-12, 0.05e-9), 14)
EDGE = 100e-12

# a locked loop with the modulator swings the phase by up to one oscillator period (0.29 ns)
CLEAR_WITHIN = 0.35e-9
FLAGGED_BEYOND = 1.0e-9


def divider_source(vdd):
    points = [(0.0, 0.0)]
    offsets = [0.0] * SETTLE_CYCLES + list(OFFSETS) + [0.0]
    for cycle, offset in enumerate(offsets):
        rise = FIRST_EDGE + cycle * PERIOD + offset
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, vdd),
                   (rise + PERIOD / 2 - EDGE / 2, vdd), (rise + PERIOD / 2 + EDGE / 2, 0.0)]
    body = " ".join(f"{t * 1e9:.4f}n {v:.4g}" for t, v in points)
    return f"vfb fb_src 0 pwl({body})\n", len(offsets)


def main(run):
    text, cycles = divider_source(run.vdd)
    (run.folder / "lockwin_fb.inc").write_text(text)
    stop = FIRST_EDGE + (cycles + 1) * PERIOD
    run.simulate("lockwin.sp", params={"tstop": f"{stop * 1e9:.1f}n"})

    try:
        time, (ref, fb, up, dn, flag, seen) = read_wrdata(run.folder / "lockwin_waves.dat", 6)
        half = run.vdd / 2
        starts = FIRST_EDGE + (SETTLE_CYCLES + np.arange(OFFSETS.size)) * PERIOD

        # the logic's flop takes the flag on the next rising reference edge
        taken = flags_at(time, seen, starts + PERIOD + 2e-9, half)
        held = flags_at(time, flag, starts + PERIOD - 0.5e-9, half)
        lead, lag = window_edges(OFFSETS, taken)
        errors = misjudged(OFFSETS, taken, CLEAR_WITHIN, FLAGGED_BEYOND)
        errors += int(np.count_nonzero(taken != held))

        # the flag may only move just after a falling reference edge
        moves = np.sort(np.concatenate([crossings(time, flag, half, "rise"), crossings(time, flag, half, "fall")]))
        phase = np.mod(moves - FIRST_EDGE, PERIOD)
        glitches = int(np.count_nonzero((phase < PERIOD / 2) | (phase > PERIOD / 2 + 1e-9)))

        # detector reset pulse where the edges coincide
        centre = starts[np.argmin(np.abs(OFFSETS))]
        up_rise = crossings(time, up, half, "rise")
        up_fall = crossings(time, up, half, "fall")
        rise = up_rise[(up_rise > centre - 1e-9) & (up_rise < centre + 2e-9)]
        fall = up_fall[(up_fall > centre - 1e-9) & (up_fall < centre + 2e-9)]
        if rise.size != 1 or fall.size != 1:
            raise BenchError("no single up pulse where the edges coincide")
        reset = fall[0] - rise[0]
    except MeasureError as error:
        raise BenchError(str(error)) from error

    return {
        "window_lead_ns": lead * 1e9,
        "window_lag_ns": lag * 1e9,
        "pulse_window_lead_ns": (lead + reset) * 1e9,
        "pulse_window_lag_ns": (lag + reset) * 1e9,
        "reset_pulse_ps": reset * 1e12,
        "errors": float(errors),
        "glitches": float(glitches),
        "cycles": float(OFFSETS.size),
        "cpu_s": run.cpu_seconds["lockwin"],
    }
