import importlib.util
import pathlib


def main(run):
    spec = importlib.util.spec_from_file_location("loop_bench", pathlib.Path(__file__).with_name("loop.py"))
    loop = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(loop)

    code, vstart, curve = loop.presets(run)
    figures = loop.close_loop(run, code, vstart, curve)
    figures["band"] = code
    return figures
