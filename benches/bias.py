import resource

from kasdeg.bench import BenchError, figures
from kasdeg.bias import start_time
from kasdeg.measure import MeasureError, read_wrdata

RAMP = 100e-9
OUTPUTS = ["ib_vco", "ib_div", "ib_buf", "ib_cp"]


def main(run):
    cpu_start = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    log = run.simulate("bias.sp", params={"tramp": RAMP}, name="bias")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - cpu_start
    found = figures(log)
    needed = [f"{name}_a" for name in OUTPUTS] + ["r1_a", "vgs_cp", "vgs_vco", "ivdd_a", "icp_ratio",
                                                  "tsettled_s", "ioff_vco_a", "ioff_cp_a", "ioff_vdd_a"]
    missing = [name for name in needed if name not in found]
    if missing:
        raise BenchError("bias.sp printed no " + ", ".join(missing))

    # the deck drops enable at tsettled, so the start-up is judged on the part before it
    try:
        time, currents = read_wrdata(run.folder / "bias_start.dat", len(OUTPUTS))
        before = time < found["tsettled_s"] - 5e-9
        start = start_time(time[before], [current[before] for current in currents], RAMP)
    except MeasureError as error:
        raise BenchError(f"bias start-up: {error}") from error

    r1_ohm = -0.1 / found["r1_a"]
    result = {"start_us": start * 1e6}
    for name in OUTPUTS:
        result[f"{name}_ua"] = found[f"{name}_a"] * 1e6
    result["icp_r1_v"] = found["icp_ratio"] * found["ib_cp_a"] * r1_ohm
    result["r1_kohm"] = r1_ohm / 1e3
    result["vgs_load_v"] = found["vgs_vco"]
    result["vgs_cp_load_v"] = found["vgs_cp"]
    result["ivdd_ua"] = -found["ivdd_a"] * 1e6
    result["off_ib_vco_ua"] = found["ioff_vco_a"] * 1e6
    result["off_ib_cp_ua"] = found["ioff_cp_a"] * 1e6
    result["off_ivdd_ua"] = -found["ioff_vdd_a"] * 1e6
    result["cpu_s"] = cpu
    return result
