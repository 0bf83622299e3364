import numpy as np
import pytest

from kasdeg.dac import cycle_charges, gain_and_linearity
from kasdeg.measure import MeasureError

PERIOD = 8e-9
LSB = 1.33e-15


def pulses(charges, width=0.58e-9):
    """Rectangular current pulses, one a cycle, 1 ns into each cycle."""
    time = np.linspace(0, PERIOD * len(charges), 200 * len(charges) * 8 + 1)
    current = np.zeros_like(time)
    for cycle, charge in enumerate(charges):
        start = cycle * PERIOD + 1e-9
        current[(time >= start) & (time < start + width)] = charge / width
    return time, current


def test_cycle_charges_known_answer():
    charges = np.array([0.0, 5 * LSB, -63 * LSB, 64 * LSB])
    time, current = pulses(charges)
    found = cycle_charges(time, current, PERIOD * np.arange(4), PERIOD)
    assert found == pytest.approx(charges, abs=0.02 * LSB)


def test_cycle_charges_reject_a_cycle_outside():
    time, current = pulses([LSB, LSB])
    with pytest.raises(MeasureError):
        cycle_charges(time, current, [PERIOD * 1.5], PERIOD)


def test_gain_and_linearity_known_answer():
    codes = np.array([c for c in range(-63, 64) if c != 0], dtype=float)
    charges = np.where(codes > 0, 1.05, 0.97) * codes * LSB + 0.2 * LSB
    positive, negative, offset, inl = gain_and_linearity(codes, charges, LSB)
    assert positive == pytest.approx(1.05, rel=1e-9)
    assert negative == pytest.approx(0.97, rel=1e-9)
    # the two slopes bend the single line by up to about one step at the ends
    assert 0.5 < inl < 2.0


def test_gain_and_linearity_sees_a_swapped_sign():
    codes = np.array([c for c in range(-63, 64) if c != 0], dtype=float)
    positive, negative, _, _ = gain_and_linearity(codes, -codes * LSB, LSB)
    assert positive == pytest.approx(-1.0)
    assert negative == pytest.approx(-1.0)


def test_gain_and_linearity_finds_one_bad_code():
    codes = np.array([c for c in range(-63, 64) if c != 0], dtype=float)
    charges = codes * LSB
    charges[codes == 32] += 1.5 * LSB
    _, _, _, inl = gain_and_linearity(codes, charges, LSB)
    assert inl == pytest.approx(1.5, abs=0.05)


def test_gain_and_linearity_rejects_garbled_input():
    codes = np.array([-2.0, -1.0, 1.0, 2.0])
    with pytest.raises(MeasureError):
        gain_and_linearity(codes, np.array([1.0, np.nan, 1.0, 2.0]), LSB)
    with pytest.raises(MeasureError):
        gain_and_linearity(codes, codes[:-1], LSB)
    with pytest.raises(MeasureError):
        gain_and_linearity(np.array([1.0, 2.0, 3.0, 4.0]), np.ones(4), LSB)
