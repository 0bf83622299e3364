import resource

from kasdeg.bench import BenchError, figures


def main(run):
    cpu_start = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    log = run.simulate("outbuf.sp", name="outbuf")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - cpu_start
    found = figures(log)
    needed = ["out_max", "out_min", "ivddh_a", "vce_dc", "vce_top_dc", "vds_tail_dc", "vgs_bias_dc",
              "vce_peak", "vbc_peak"]
    missing = [name for name in needed if name not in found]
    if missing:
        raise BenchError("outbuf.sp printed no " + ", ".join(missing))
    return {
        "swing_mvpp": (found["out_max"] - found["out_min"]) * 1e3,
        "ivddh_ma": -found["ivddh_a"] * 1e3,
        "vce_dc_v": found["vce_dc"],
        "vce_peak_v": found["vce_peak"],
        "vbc_peak_v": found["vbc_peak"],
        "vce_top_dc_v": found["vce_top_dc"],
        "vds_tail_dc_v": found["vds_tail_dc"],
        "vgs_bias_v": found["vgs_bias_dc"],
        "cpu_s": cpu,
    }
