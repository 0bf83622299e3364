import numpy as np
import pytest

from kasdeg.measure import MeasureError
from kasdeg.oscillator import band_figures, kvco_spread


def test_three_bands_known_answer():
    # widths 60, 50, 40 MHz; steps 30 and 30 MHz
    low = [3.40e9, 3.43e9, 3.46e9]
    high = [3.46e9, 3.48e9, 3.50e9]
    result = band_figures(low, high)
    assert result["f_low_hz"] == pytest.approx(3.40e9)
    assert result["f_high_hz"] == pytest.approx(3.50e9)
    # overlaps 30/50 and 20/40
    assert result["overlap_min_pct"] == pytest.approx(50.0)
    # steps 30/60 and 30/50
    assert result["step_over_width_max"] == pytest.approx(0.6)
    assert result["width_min_hz"] == pytest.approx(40e6)


def test_worst_overlap_found_in_either_order():
    low = [3.40e9, 3.45e9, 3.49e9]
    high = [3.46e9, 3.51e9, 3.55e9]
    forward = band_figures(low, high)
    backward = band_figures(low[::-1], high[::-1])
    # pairs overlap 10/60 and 20/60
    assert forward["overlap_min_pct"] == pytest.approx(100 / 6)
    assert backward["overlap_min_pct"] == pytest.approx(100 / 6)
    assert forward["step_over_width_max"] == pytest.approx(50 / 60)
    assert backward["step_over_width_max"] == pytest.approx(50 / 60)


def test_gap_gives_negative_overlap():
    result = band_figures([3.40e9, 3.50e9], [3.45e9, 3.55e9])
    assert result["overlap_min_pct"] == pytest.approx(-100.0)


def test_band_code_order_does_not_matter():
    # code 0 is the highest band
    low = [3.80e9, 3.75e9, 3.70e9]
    high = [3.86e9, 3.81e9, 3.76e9]
    assert band_figures(low, high)["overlap_min_pct"] == pytest.approx(100 / 6)


@pytest.mark.parametrize("low, high", [
    ([3.4e9], [3.5e9]),
    ([3.4e9, 3.5e9], [3.45e9]),
    ([3.4e9, np.nan], [3.45e9, 3.55e9]),
    ([3.4e9, 3.5e9], [3.35e9, 3.55e9]),
    ([], []),
])
def test_garbled_bands_fail(low, high):
    with pytest.raises(MeasureError):
        band_figures(low, high)


def test_kvco_spread_known_answer():
    vctrl = [0.2, 0.4, 0.6, 0.8, 1.0]
    # slopes 100, 100, 150, 100 MHz/V; 0.3 to 0.9 V spans 3.51 to 3.58 GHz, 116.7 MHz/V
    freq = [3.50e9, 3.52e9, 3.54e9, 3.57e9, 3.59e9]
    assert kvco_spread(vctrl, freq, 0.3, 0.9) == pytest.approx(150 / (70 / 0.6) - 1)


def test_kvco_spread_flat_line_is_zero():
    vctrl = np.linspace(0.25, 0.95, 8)
    assert kvco_spread(vctrl, 3.5e9 + 80e6 * vctrl, 0.355, 0.845) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("vctrl, freq, lower, upper", [
    ([0.2, 0.4], [3.5e9, 3.52e9], 0.2, 0.4),
    ([0.4, 0.2, 0.6], [3.5e9, 3.52e9, 3.54e9], 0.2, 0.6),
    ([0.2, 0.4, 0.6, 0.8], [3.5e9] * 4, 0.3, 0.7),
    ([0.2, 0.4, 0.6, 0.8], [3.5e9, 3.51e9, 3.52e9, 3.53e9], 0.7, 0.3),
])
def test_garbled_kvco_fails(vctrl, freq, lower, upper):
    with pytest.raises(MeasureError):
        kvco_spread(vctrl, freq, lower, upper)
