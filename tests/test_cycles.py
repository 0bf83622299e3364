import numpy as np
import pytest

from kasdeg.cycles import swing_settled
from kasdeg.measure import MeasureError

FREQ = 3.5e9
STEP = 5.6e-12
TAU = 8e-9


def ringing(stop=120e-9, excess=0.5, tau=TAU):
    """A 3.5 GHz sine whose swing falls from (1 + EXCESS) to 1 V peak with time constant TAU."""
    time = np.arange(0.0, stop, STEP)
    amplitude = 1.0 + excess * np.exp(-time / tau)
    return time, amplitude * np.sin(2 * np.pi * FREQ * time + 0.3)


def exact(excess=0.5, tau=TAU, tolerance=0.01):
    return tau * np.log(excess / tolerance)


def test_settling_time_of_a_known_decay():
    time, wave = ringing()
    settled, swing = swing_settled(time, wave, 0.0)
    assert settled == pytest.approx(exact(), abs=1e-9)
    assert swing == pytest.approx(2.0, rel=2e-3)


def test_a_slower_decay_settles_later_in_proportion():
    time, wave = ringing(stop=200e-9, tau=2 * TAU)
    settled, _ = swing_settled(time, wave, 0.0)
    assert settled == pytest.approx(exact(tau=2 * TAU), abs=1e-9)


def test_a_growing_swing_settles_too():
    time, wave = ringing(excess=-0.5)
    settled, _ = swing_settled(time, wave, 0.0)
    assert settled == pytest.approx(exact(), abs=1e-9)


def test_a_wider_tolerance_settles_sooner():
    time, wave = ringing()
    settled, _ = swing_settled(time, wave, 0.0, tolerance=0.05)
    assert settled == pytest.approx(exact(tolerance=0.05), abs=1e-9)


def test_start_skips_earlier_cycles():
    time, wave = ringing()
    settled, _ = swing_settled(time, wave, 60e-9)
    assert 60e-9 <= settled < 60e-9 + 1 / FREQ


def test_a_swing_that_settles_at_the_end_of_the_window_fails():
    time, wave = ringing(stop=exact() + 3e-9)
    with pytest.raises(MeasureError, match="settle"):
        swing_settled(time, wave, 0.0)


def test_a_swing_that_rings_to_the_end_fails():
    time = np.arange(0.0, 120e-9, STEP)
    amplitude = 1.0 + 0.02 * np.sin(2 * np.pi * time / 22e-9)
    with pytest.raises(MeasureError):
        swing_settled(time, amplitude * np.sin(2 * np.pi * FREQ * time), 0.0)


def test_a_flat_wave_fails():
    time = np.arange(0.0, 50e-9, STEP)
    with pytest.raises(MeasureError):
        swing_settled(time, np.zeros_like(time), 0.0)


@pytest.mark.parametrize("garble", ["nan", "short", "shape"])
def test_garbled_input_fails(garble):
    time, wave = ringing()
    if garble == "nan":
        wave[100] = np.nan
    elif garble == "short":
        time, wave = time[:50], wave[:50]
    else:
        wave = wave[:-1]
    with pytest.raises(MeasureError):
        swing_settled(time, wave, 0.0)
