import importlib.util
import pathlib

STEPS = ["step0_models", "step1_filter", "step2_detector", "step3_pump", "step4_divider"]


def main(run):
    spec = importlib.util.spec_from_file_location("loop_bench", pathlib.Path(__file__).with_name("loop.py"))
    loop = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(loop)

    figures = {}
    for step in STEPS:
        result = loop.close_loop(run, f"loop/{step}.sp", {"vstart": 0.6})
        for key in ("freq_err_ppm", "vctrl_mean_v", "cpu_s"):
            figures[f"{step}_{key}"] = result[key]
        run.cpu_seconds.clear()
    return figures
