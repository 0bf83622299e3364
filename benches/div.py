import pathlib
import subprocess

import numpy as np

from kasdeg.bench import BenchError, figures
from kasdeg.divider import (DRIVE, count_errors, drive_frequency, input_swing, modulus, period_counts,
                            pulse_highs, release_delay, restart_periods, sample_edges, sampling_margin)
from kasdeg.measure import MeasureError, crossings, read_wrdata

HERE = pathlib.Path(__file__).resolve().parent
COLUMNS = 19
LEAST_PERIODS = 15
LEAST_HIGH = 0.4e-9
# after the divider's bias has settled from its kick
RELEASE = 15e-9
# about 18 periods of the register's moduli after the release
COUNTED_CYCLES = 480


def compile_moduli(folder):
    result = subprocess.run(["iverilog", "-g2012", "-o", str(folder / "div_moduli"),
                             str(HERE / "div_moduli.v")], stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog: {result.stdout.strip()}")


def main(run):
    compile_moduli(run.folder)
    if run.corner not in DRIVE:
        raise BenchError(f"no divider drive for corner {run.corner}")
    drive = DRIVE[run.corner]
    clock = drive_frequency(run.corner)
    stop = RELEASE + COUNTED_CYCLES / clock
    log = run.simulate("div.sp", params={
        "trelease": f"{RELEASE * 1e9:g}n", "tstop": f"{stop * 1e9:.3f}n", "fclk": f"{clock:.6g}",
        "swing": drive["vpp"], "common": drive["common_v"], "rsource": drive["ohm"]})
    printed = figures(log)
    if "divider_ma" not in printed:
        raise BenchError("div.sp printed no divider current")

    try:
        time, waves = read_wrdata(run.folder / "div_waves.txt", COLUMNS)
        osc, fdiv, p0, p1, p2, p3, reset, first, clk1, clk2, clk3 = waves[:11]
        modouts = waves[11:15]
        bits_n = waves[15:19]
        half = run.vdd / 2
        swing = input_swing(time, osc, RELEASE)

        # periods after the release
        osc_edges = crossings(time, osc, 0.0)
        fdiv_edges = crossings(time, fdiv, half)
        fdiv_edges = fdiv_edges[fdiv_edges > RELEASE]
        counts = period_counts(osc_edges, fdiv_edges)
        bits = np.array([np.interp(fdiv_edges, time, p) for p in (p0, p1, p2, p3)])
        asked = [modulus(bits[:, k], run.vdd) for k in range(fdiv_edges.size)]
        highs = pulse_highs(time, fdiv, half, fdiv_edges[:-1])

        # latency 1: the value presented after edge k - 1 is read at edge k
        by_latency = {}
        for latency in (0, 1, 2):
            shift = 1 - latency
            expected = [asked[k + shift] if 0 <= k + shift < len(asked) else None
                        for k in range(counts.size)]
            by_latency[latency] = count_errors(counts, expected, highs, LEAST_HIGH)
        errors, checked = by_latency[1]
        if checked < LEAST_PERIODS:
            raise BenchError(f"only {checked} periods checked")
        latency = min(by_latency, key=lambda key: by_latency[key][0])

        # modulus bits against the cells' sampling edges
        window = osc_edges[osc_edges > RELEASE]
        frequency = (window.size - 1) / (window[-1] - window[0])
        clocks = (osc, clk1, clk2, clk3)
        samples = [sample_edges(crossings(time, clock, 0.0), crossings(time, out, 0.0))
                   for clock, out in zip(clocks, modouts)]
        changes = [np.concatenate([crossings(time, bit, 0.0, "rise"), crossings(time, bit, 0.0, "fall")])
                   for bit in bits_n]
        changes = [np.sort(change[change > RELEASE]) for change in changes]
        margin = sampling_margin(fdiv_edges, changes, samples)

        # restart after the reset
        # the transient starts from the pseudo-transient's last state, where div_rst can still be
        # rising through the threshold, so only the fall near the release counts
        release = crossings(time, reset, half, "fall")
        release = release[np.abs(release - RELEASE) < 1e-9]
        rises = crossings(time, first, 0.0)
        if release.size != 1:
            raise BenchError(f"div_rst fell {release.size} times near its release at {RELEASE * 1e9:g} ns")
        rises = rises[rises > release[0]]
        if rises.size == 0:
            raise BenchError("the first cell never started")
        restart = restart_periods(release[0], rises[0], frequency)
        delay = release_delay(release[0], crossings(time, fdiv, half))
    except MeasureError as error:
        raise BenchError(str(error)) from error

    widths = [high for high in highs if high is not None]
    return {
        "errors": float(errors),
        "periods_checked": float(checked),
        "latency_cycles": float(latency),
        "p_margin_ns": margin * 1e9,
        "p_margin_periods": margin * frequency,
        "restart_periods": restart,
        "release_delay_ns": delay * 1e9,
        "drive_vpp": swing,
        "divider_ma": printed["divider_ma"],
        "f_osc_ghz": frequency * 1e-9,
        "fdiv_high_min_ns": min(widths) * 1e9 if widths else 0.0,
        "cpu_s": sum(run.cpu_seconds.values()),
    }
