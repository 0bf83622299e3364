import numpy as np
import pytest

from kasdeg.comparator import one_trip, trip_points
from kasdeg.measure import MeasureError


def ramp_with_window(low, high, hysteresis):
    """Up and down ramp from 0.1 to 1.1 V with ideal window comparators."""
    time = np.linspace(0, 20e-6, 20001)
    sweep = np.where(time < 10e-6, 0.1 + 0.1e6 * time, 1.1 - 0.1e6 * (time - 10e-6))
    rising = np.diff(sweep, prepend=sweep[0]) >= 0
    below = np.where(rising, sweep < low + hysteresis, sweep < low)
    above = np.where(rising, sweep > high, sweep > high - hysteresis)
    return time, sweep, 1.2 * below, 1.2 * above


def test_trip_points_known_answer():
    time, sweep, below, above = ramp_with_window(0.25, 0.95, 0.01)
    low = trip_points(time, sweep, below, 0.6)
    high = trip_points(time, sweep, above, 0.6)
    assert one_trip(low, "fall") == pytest.approx(0.26, abs=2e-4)
    assert one_trip(low, "rise") == pytest.approx(0.25, abs=2e-4)
    assert one_trip(high, "rise") == pytest.approx(0.95, abs=2e-4)
    assert one_trip(high, "fall") == pytest.approx(0.94, abs=2e-4)


def test_trip_points_keep_time_order():
    time, sweep, below, _ = ramp_with_window(0.25, 0.95, 0.01)
    assert [edge for edge, _ in trip_points(time, sweep, below, 0.6)] == ["fall", "rise"]


def test_one_trip_fails_on_chatter():
    time, sweep, below, _ = ramp_with_window(0.25, 0.95, 0.01)
    chatter = below.copy()
    chatter[(sweep > 0.30) & (sweep < 0.301)] = 1.2
    with pytest.raises(MeasureError):
        one_trip(trip_points(time, sweep, chatter, 0.6), "rise")


def test_one_trip_fails_when_never_tripped():
    time, sweep, _, _ = ramp_with_window(0.25, 0.95, 0.01)
    with pytest.raises(MeasureError):
        one_trip(trip_points(time, sweep, np.zeros_like(sweep), 0.6), "rise")


def test_trip_points_reject_garbled_input():
    time, sweep, below, _ = ramp_with_window(0.25, 0.95, 0.01)
    with pytest.raises(MeasureError):
        trip_points(time, sweep[:-1], below, 0.6)
    bad = below.copy()
    bad[10] = np.nan
    with pytest.raises(MeasureError):
        trip_points(time, sweep, bad, 0.6)
