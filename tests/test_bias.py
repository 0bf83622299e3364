import numpy as np
import pytest

from kasdeg.bias import start_time
from kasdeg.measure import MeasureError

RAMP = 100e-9


def rise(time, final, tau, delay=0.0):
    """First-order start after the ramp: within 5% of FINAL at RAMP + DELAY + 3.0 TAU."""
    shifted = np.clip(time - RAMP - delay, 0.0, None)
    return final * (1.0 - np.exp(-shifted / tau))


@pytest.fixture
def time():
    return np.linspace(0.0, 3e-6, 30001)


def test_single_first_order_start(time):
    tau = 100e-9
    result = start_time(time, [rise(time, 100e-6, tau)], RAMP)
    assert result == pytest.approx(tau * np.log(20.0), rel=0.01)


def test_slowest_output_sets_the_figure_in_either_order(time):
    fast = rise(time, 100e-6, 50e-9)
    slow = rise(time, 80e-6, 150e-9, delay=20e-9)
    expected = 20e-9 + 150e-9 * np.log(20.0)
    assert start_time(time, [fast, slow], RAMP) == pytest.approx(expected, rel=0.01)
    assert start_time(time, [slow, fast], RAMP) == pytest.approx(expected, rel=0.01)


def test_overshoot_counts_until_it_returns(time):
    settled = 100e-6 * np.ones_like(time)
    overshoot = settled.copy()
    overshoot[(time > 200e-9) & (time < 400e-9)] = 120e-6
    assert start_time(time, [overshoot], RAMP) == pytest.approx(300e-9, abs=1e-9)


def test_tolerance_is_relative_to_each_final_value(time):
    small = rise(time, 10e-6, 100e-9)
    assert start_time(time, [small], RAMP) == pytest.approx(100e-9 * np.log(20.0), rel=0.01)
    assert start_time(time, [small], RAMP, tolerance=0.01) == pytest.approx(100e-9 * np.log(100.0), rel=0.01)


def test_already_settled_at_the_ramp_end_is_zero(time):
    assert start_time(time, [100e-6 * np.ones_like(time)], RAMP) == 0.0


def test_run_that_ends_unsettled_fails(time):
    with pytest.raises(MeasureError):
        start_time(time, [rise(time, 100e-6, 1e-6)], RAMP)


def test_off_or_sinking_output_fails(time):
    with pytest.raises(MeasureError):
        start_time(time, [np.zeros_like(time)], RAMP)
    with pytest.raises(MeasureError):
        start_time(time, [-rise(time, 100e-6, 100e-9)], RAMP)


def test_missing_or_garbled_input_fails(time):
    with pytest.raises(MeasureError):
        start_time(time, [], RAMP)
    with pytest.raises(MeasureError):
        start_time(time, [rise(time, 100e-6, 100e-9)[:-5]], RAMP)
    with pytest.raises(MeasureError):
        start_time(time, [rise(time, 100e-6, 100e-9)], 5e-6)
    garbled = rise(time, 100e-6, 100e-9)
    garbled[500] = np.nan
    with pytest.raises(MeasureError):
        start_time(time, [garbled], RAMP)
