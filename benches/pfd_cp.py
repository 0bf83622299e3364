import resource

from kasdeg.bench import BenchError, figures
from kasdeg.measure import MeasureError, frequency, read_wrdata
from kasdeg.pump import current_at, mismatch_pct, overlap_width, reference_spur_dbc, tone_amplitude

REFERENCE_HZ = 125e6
# oscillator gain and varactor load from the middle band around the pump's lock point
OSC_BAND = 8
OSC_VOLTS = (0.45, 0.75)
AMPLITUDE_SETTLED = 40e-9
STOP = 1.2e-6
WINDOW = 400e-9


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def oscillator(run):
    """Oscillator gain in Hz/V and the varactor load on vctrl in F, at the corner."""
    points = []
    for volts in OSC_VOLTS:
        bits = {f"b{k}": (OSC_BAND >> k) & 1 for k in range(4)}
        log = run.simulate("loop/vco_preset.sp", params={"vc": f"{volts:.3f}", **bits}, name=f"osc_{volts:g}")
        time, (diff,) = read_wrdata(run.folder / "vco_preset.txt", 1)
        load = figures(log).get("vctrl_load_ff")
        if load is None:
            raise BenchError("the oscillator deck printed no varactor load")
        points.append((frequency(time, diff, 0.0, start=AMPLITUDE_SETTLED), load * 1e-15))
    kvco = (points[1][0] - points[0][0]) / (OSC_VOLTS[1] - OSC_VOLTS[0])
    if kvco <= 0:
        raise BenchError(f"the oscillator's frequency does not rise with vctrl ({kvco / 1e6:.1f} MHz/V)")
    return kvco, max(load for _, load in points)


def main(run):
    start = cpu_seconds()
    try:
        kvco, varactor = oscillator(run)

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
        run.simulate("pfd_cp.sp", params={"mode": 0, "kvco": f"{kvco:.6g}", "cvar": f"{varactor * 1e15:.1f}f",
                                          "fref": REFERENCE_HZ, "tstop": STOP}, name="pfd_cp_lock")
        time, (vctrl, up_pulse, down_pulse, _) = read_wrdata(run.folder / "pfd_cp_lock.dat", 4)
        ripple = tone_amplitude(time, vctrl, REFERENCE_HZ, STOP - WINDOW, STOP)
        spur = reference_spur_dbc(kvco, ripple, REFERENCE_HZ)
        pulse = overlap_width(time, up_pulse, down_pulse, run.vdd / 2, STOP - WINDOW, STOP)
    except MeasureError as error:
        raise BenchError(str(error)) from error

    return {
        "ref_spur_dbc": spur,
        "kvco_mhz_per_v": kvco / 1e6,
        "varactor_load_ff": varactor * 1e15,
        "v125_uv": ripple * 1e6,
        "icp_ua": icp * 1e6,
        "icp_up_ua": icp_up * 1e6,
        "icp_down_ua": icp_down * 1e6,
        "r1_kohm": r1_ohm / 1e3,
        "icp_r1_v": icp * r1_ohm,
        "updn_mismatch_pct": mismatch,
        "reset_pulse_ps": pulse * 1e12,
        "cpu_s": cpu_seconds() - start,
    }
