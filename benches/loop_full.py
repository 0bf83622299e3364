import importlib.util
import pathlib


def main(run):
    spec = importlib.util.spec_from_file_location("loop_bench", pathlib.Path(__file__).with_name("loop.py"))
    loop = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(loop)

    code, vstart, curve = loop.presets(run)
    bits = loop.band_bits(code)
    figures = loop.close_loop(run, "loop.sp", {**bits, "vstart": f"{vstart:.4f}"})
    figures["band"] = code
    return figures
