import re
import resource
import sys

from kasdeg.bench import BenchError, figures
from kasdeg.measure import MeasureError, frequency, halved_step_error_ppm, read_wrdata, trap_corrected
from kasdeg.pump import (current_at, halves_change, mismatch_pct, oscillator_gain, overlap_width, reference_spur_dbc,
                         settled_spread, step_frequencies, tone_amplitude, transient_counts)

REFERENCE_HZ = 125e6
# oscillator gain and varactor load from the middle band around the pump's lock point
OSC_BAND = 8
OSC_VOLTS = (0.45, 0.75)
# One run reads both voltages, its control stepped once the swing has settled. The level loop takes
# about 20 ns to hold the swing again after the step, and the second window still reads about 0.4 MHz
# (1% of the gain) below a run started at the second voltage.
OSC_SWITCH = 52e-9
OSC_STOP = 84e-9
OSC_BEFORE = (40e-9, 52e-9)
OSC_AFTER = (72e-9, 84e-9)
STEP = 5.6e-12
# The lock run starts at the lock voltage with its detector enabled at 9 ns, and its window begins 147 ns
# later. The former run from the preset (enabled at 81 ns) reached the lock voltage near 150 ns and read
# from 292 ns. Both windows end 2.95 ns after a reference edge.
STOP = 0.284e-6
WINDOW = 128e-9
# settled loop: the window's halves agree in mean and in ripple, the ripple only above 100 uV
SETTLE_DRIFT = 1e-3
SETTLE_SPREAD = 1.0
SETTLE_FLOOR = 100e-6
PARTS = ("start", "varactor", "osc", "halved", "static", "lock")


def part_of(stem):
    """The part of the bench that a deck's run belongs to, from the name it was run under."""
    if stem.endswith("_halved"):
        part = "halved"
    elif stem.startswith("pfd_cp_"):
        part = stem[len("pfd_cp_"):]
    else:
        part = stem.split("_")[0]
    if part not in PARTS:
        raise BenchError(f"no CPU part for the deck run {stem}")
    return part


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def nominal_models(header):
    """The corner's header with each mismatch model section replaced by its nominal one."""
    if not re.search(r"^\.lib\s", header, re.MULTILINE | re.IGNORECASE):
        raise BenchError("the corner header loads no model section")
    return re.sub(r"^(\.lib\s+\S+\s+\w+?)_mismatch[ \t]*$", r"\1", header, flags=re.MULTILINE | re.IGNORECASE)


def start_point(run, volts, bits):
    """Node voltages of the nominal devices' operating point at VOLTS on vctrl, as .ic lines."""
    written = run.folder / "start.ic"
    written.unlink(missing_ok=True)
    run.simulate("pfd_cp/start.sp", params={"vc": f"{volts:.3f}", **bits}, name=f"start_{volts:g}")
    if not written.is_file():
        raise BenchError("the nominal operating point wrote no node voltages")
    lines = [line for line in written.read_text().splitlines() if line.startswith(".ic v(") and "#" not in line]
    if not lines:
        raise BenchError("the nominal operating point holds no node voltage")
    return "\n".join(lines) + "\n"


def oscillator_run(run, bits, start, step=STEP):
    """Frequencies read at both control voltages at a trap step of STEP, uncorrected, from the START lines.

    The halved-step run stops before the control step and reads only the first voltage.
    """
    halved = step != STEP
    (run.folder / "osc_start.ic").write_text(start)
    (run.folder / "osc.txt").unlink(missing_ok=True)
    stop = OSC_SWITCH if halved else OSC_STOP
    params = {"vc": f"{OSC_VOLTS[0]:.3f}", "vc2": f"{OSC_VOLTS[1]:.3f}", "tswitch": f"{OSC_SWITCH * 1e9:g}n",
              "tstep": f"{step * 1e12:g}p", "tstop": f"{stop * 1e9:g}n", **bits}
    run.simulate("pfd_cp/osc.sp", params=params, name="osc_halved" if halved else "osc")
    time, (diff, _) = read_wrdata(run.folder / "osc.txt", 2)
    if halved:
        if time[-1] < OSC_BEFORE[1] * (1 - 1e-9):
            raise BenchError(f"the halved-step run stopped at {time[-1] * 1e9:.2f} ns")
        return frequency(time, diff, 0.0, *OSC_BEFORE)
    return step_frequencies(time, diff, OSC_SWITCH, OSC_BEFORE, OSC_AFTER)


def varactor_load(run):
    """Largest small-signal load of the varactors on vctrl, in F, at the two control voltages."""
    log = run.simulate("pfd_cp/varactor.sp", params={"vc1": OSC_VOLTS[0], "vc2": OSC_VOLTS[1]}, name="varactor")
    found = figures(log)
    for key, volts in zip(("vctrl_low_v", "vctrl_high_v"), OSC_VOLTS):
        if key not in found:
            raise BenchError(f"the varactor deck printed no {key}")
        if abs(found[key] - volts) > 1e-3:
            raise BenchError(f"the varactor deck's operating point has vctrl at {found[key]:.3f} V, not {volts} V")
    loads = [found.get(key) for key in ("load_low_ff", "load_high_ff")]
    if None in loads:
        raise BenchError("the varactor deck printed no load")
    if min(loads) <= 0:
        raise BenchError(f"varactor load {min(loads):g} fF is not positive")
    return max(loads) * 1e-15


def oscillator(run, sample):
    """Oscillator gain in Hz/V at the corner, and the halved-step residual at the nominal typical corner."""
    bits = {f"b{k}": (OSC_BAND >> k) & 1 for k in range(4)}
    start = start_point(run, OSC_VOLTS[0], bits)
    read = oscillator_run(run, bits, start)
    kvco = oscillator_gain(OSC_VOLTS, read, STEP)
    result = {"osc_low_mhz": trap_corrected(read[0], STEP) / 1e6, "osc_high_mhz": trap_corrected(read[1], STEP) / 1e6}
    if run.corner == "typ" and not sample:
        halved = oscillator_run(run, bits, start, STEP / 2)
        result["step_error_ppm"] = halved_step_error_ppm(read[0], halved, STEP)
    return kvco, result


def main(run):
    start = cpu_seconds()
    try:
        header = (run.folder / "header.spice").read_text()
        nominal = nominal_models(header)
        (run.folder / "nominal.spice").write_text(nominal)
        sample = nominal != header
        varactor = varactor_load(run)
        kvco, osc = oscillator(run, sample)

        # static currents against the output voltage
        log = run.simulate("pfd_cp.sp", params={"mode": 1}, name="pfd_cp_static")
        r1_ohm = figures(log).get("r1_ohm")
        if r1_ohm is None:
            raise BenchError("pfd_cp_static printed no r1_ohm")
        volts, (up, down) = read_wrdata(run.folder / "pfd_cp_static.dat", 2)
        icp_up = current_at(volts, up, 0.6)
        icp_down = current_at(volts, down, 0.6)
        icp = (icp_up + icp_down) / 2
        mismatch = mismatch_pct(volts, up, down, 0.25, 0.95)

        # locked loop
        log = run.simulate("pfd_cp.sp", params={"mode": 0, "kvco": f"{kvco:.6g}", "cvar": f"{varactor * 1e15:.1f}f",
                                                "fref": REFERENCE_HZ, "tstop": STOP,
                                                "tsave": STOP - WINDOW - 1 / REFERENCE_HZ}, name="pfd_cp_lock")
        counts = transient_counts(log)
        time, (vctrl, up_pulse, down_pulse, _) = read_wrdata(run.folder / "pfd_cp_lock.dat", 4)
        ripple = tone_amplitude(time, vctrl, REFERENCE_HZ, STOP - WINDOW, STOP)
        spur = reference_spur_dbc(kvco, ripple, REFERENCE_HZ)
        pulse = overlap_width(time, up_pulse, down_pulse, run.vdd / 2, STOP - WINDOW, STOP)
        drift, spread, _ = halves_change(time, vctrl, REFERENCE_HZ, STOP - WINDOW, STOP)
    except MeasureError as error:
        raise BenchError(str(error)) from error

    parts = dict.fromkeys(PARTS, 0.0)
    for stem, seconds in run.cpu_seconds.items():
        parts[part_of(stem)] += seconds

    result = {
        "ref_spur_dbc": spur,
        "kvco_mhz_per_v": kvco / 1e6,
        **osc,
        "varactor_load_ff": varactor * 1e15,
        "v125_uv": ripple * 1e6,
        "vctrl_drift_mv": drift * 1e3,
        "ripple_spread_db": spread,
        "icp_ua": icp * 1e6,
        "icp_up_ua": icp_up * 1e6,
        "icp_down_ua": icp_down * 1e6,
        "r1_kohm": r1_ohm / 1e3,
        "icp_r1_v": icp * r1_ohm,
        "updn_mismatch_pct": mismatch,
        "reset_pulse_ps": pulse * 1e12,
        **{f"cpu_{part}_s": seconds for part, seconds in parts.items()},
        **{f"lock_{key}": value for key, value in counts.items()},
        "cpu_s": cpu_seconds() - start,
    }

    # a lock run that is not settled values no figure, but its other figures go to the log
    try:
        settled_spread(time, vctrl, REFERENCE_HZ, STOP - WINDOW, STOP, SETTLE_DRIFT, SETTLE_SPREAD, SETTLE_FLOOR)
    except MeasureError as error:
        for key, value in result.items():
            print(f"unsettled {key} {value:.6g}", file=sys.stderr)
        raise BenchError(str(error)) from error
    return result
