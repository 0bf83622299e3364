import importlib.util
import pathlib
import sys

from kasdeg.bench import BenchError
from kasdeg.measure import MeasureError

SETTLING = ["step0_models", "step1_filter", "step2_detector", "settle"]


def main(run):
    spec = importlib.util.spec_from_file_location("loop_bench", pathlib.Path(__file__).with_name("loop.py"))
    loop = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(loop)

    code, vstart, curve = loop.presets(run)
    figures = {"band": code}
    for step in SETTLING:
        try:
            result = loop.settling_run(run, code, vstart, curve, deck=f"loop/{step}.sp")
            figures[f"{step}_freq_err_ppm"] = result["freq_err_ppm"]
        except (BenchError, MeasureError) as error:
            print(f"{step}: {error}", file=sys.stderr)
            figures[f"{step}_failed"] = 1

    # with the divider as transistors the oscillator must be drawn at 50 steps a cycle, so
    # these two are judged on ten reference cycles: counts and the sign of the correction
    step = "step4_divider"
    try:
        deck = f"loop/{step}.sp"
        params = {**loop.band_bits(code), "vstart": f"{vstart:.4f}", "trel": f"{loop.RELEASE * 1e9:g}n"}
        edge, delay = loop.first_divider_edge(run, deck, params, ("loop_slow.txt", 6), 1)
        early = loop.ten_cycles(run, code, vstart, edge, loop.PHASE_ERROR, deck, f"{step}_early", delay=delay)
        late = loop.ten_cycles(run, code, vstart, edge, -loop.PHASE_ERROR, deck, f"{step}_late", delay=delay)
        figures[f"{step}_count_errors"] = early["count_errors"] + late["count_errors"]
        figures[f"{step}_sign_errors"] = loop.sign_errors(early["correction_v"], late["correction_v"])
    except (BenchError, MeasureError) as error:
        print(f"{step}: {error}", file=sys.stderr)
        figures[f"{step}_failed"] = 1

    step = "whole"
    try:
        log = loop.simulate(run, "loop.sp", loop.whole_params(code, vstart, curve), step)
        start = loop.whole_start(run, log, vstart)
        cycles = loop.whole_cycles(run, start["start_s"], start["late_s"])
        figures[f"{step}_count_errors"] = cycles["count_errors"]
        figures[f"{step}_sign_errors"] = loop.sign_errors(cycles["correction_early_v"], cycles["correction_late_v"])
    except (BenchError, MeasureError) as error:
        print(f"{step}: {error}", file=sys.stderr)
        figures[f"{step}_failed"] = 1
    return figures
