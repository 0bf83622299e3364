import numpy as np

from kasdeg.bench import BenchError
from kasdeg.comparator import one_trip, trip_points
from kasdeg.measure import MeasureError, read_wrdata

LOW = 0.25
HIGH = 0.95
TOLERANCE = 0.025
HOLD = 0.32
HOLD_SUPPLY = 1.14
SETTLE = 1e-6


def main(run):
    run.simulate("vcwin.sp", params={"mode": 0}, name="vcwin_ramp")
    try:
        time, (sweep, low, high, _) = read_wrdata(run.folder / "vcwin_waves.dat", 4)
        half = run.vdd / 2
        # every edge must be single, so ripple chatter fails here
        low_points = trip_points(time, sweep, low, half)
        high_points = trip_points(time, sweep, high, half)
        if len(low_points) != 2 or len(high_points) != 2:
            raise MeasureError(f"{len(low_points)} vc_lo and {len(high_points)} vc_hi edges, two each expected")
        low_clear = one_trip(low_points, "fall")
        low_set = one_trip(low_points, "rise")
        high_set = one_trip(high_points, "rise")
        high_clear = one_trip(high_points, "fall")
        if not (low_points[0][0] == "fall" and high_points[0][0] == "rise"):
            raise MeasureError("the flags moved in the wrong order for an upward ramp")
    except MeasureError as error:
        raise BenchError(f"ramp: {error}") from error
    ramp_cpu = run.cpu_seconds["vcwin_ramp"]

    # midway lock at the low supply: neither flag may set
    run.simulate("vcwin.sp", params={"mode": 1, "vhold": HOLD, "supply": HOLD_SUPPLY, "tstop": "3u"}, name="vcwin_hold")
    try:
        time, (_, low, high, _) = read_wrdata(run.folder / "vcwin_waves.dat", 4)
        settled = time > SETTLE
        trips = int(np.count_nonzero(low[settled] > HOLD_SUPPLY / 2) + np.count_nonzero(high[settled] > HOLD_SUPPLY / 2))
    except MeasureError as error:
        raise BenchError(f"hold: {error}") from error

    low_threshold = 0.5 * (low_clear + low_set)
    high_threshold = 0.5 * (high_set + high_clear)
    errors = int(abs(low_set - LOW) > TOLERANCE) + int(abs(high_set - HIGH) > TOLERANCE) + int(trips > 0)
    return {
        "low_set_v": low_set,
        "low_clear_v": low_clear,
        "high_set_v": high_set,
        "high_clear_v": high_clear,
        "low_hysteresis_mv": (low_clear - low_set) * 1e3,
        "high_hysteresis_mv": (high_set - high_clear) * 1e3,
        "low_threshold_v": low_threshold,
        "high_threshold_v": high_threshold,
        "hold_trips": float(trips),
        "errors": float(errors),
        "cpu_s": ramp_cpu + run.cpu_seconds["vcwin_hold"],
    }
