import resource

from kasdeg.bench import BenchError, figures
from kasdeg.measure import MeasureError, read_wrdata
from kasdeg.pump import current_at, mismatch_pct, overlap_width, reference_spur_dbc, tone_amplitude

REFERENCE_HZ = 125e6
KVCO_HZ_PER_V = 113e6
STOP = 1.2e-6
WINDOW = 400e-9


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main(run):
    start = cpu_seconds()
    try:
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
        run.simulate("pfd_cp.sp", params={"mode": 0, "kvco": KVCO_HZ_PER_V, "fref": REFERENCE_HZ,
                                          "tstop": STOP}, name="pfd_cp_lock")
        time, (vctrl, up_pulse, down_pulse, _) = read_wrdata(run.folder / "pfd_cp_lock.dat", 4)
        ripple = tone_amplitude(time, vctrl, REFERENCE_HZ, STOP - WINDOW, STOP)
        spur = reference_spur_dbc(KVCO_HZ_PER_V, ripple, REFERENCE_HZ)
        pulse = overlap_width(time, up_pulse, down_pulse, run.vdd / 2, STOP - WINDOW, STOP)
    except MeasureError as error:
        raise BenchError(str(error)) from error

    return {
        "ref_spur_dbc": spur,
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
