import numpy as np
import pytest

from kasdeg.measure import MeasureError
from kasdeg.oscillator import band_figures, cover_margins, hbt_peaks, kvco_spread, terminal_peak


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


PHASE = np.linspace(0, 4 * np.pi, 401)


def test_terminal_peak_known_answer():
    # cross-coupled device: drain and gate swing 0.3 V in antiphase about 1 V, source and bulk at 0.5 V
    drain = 1.0 + 0.3 * np.sin(PHASE)
    gate = 1.0 - 0.3 * np.sin(PHASE)
    assert terminal_peak(drain, gate, 0.5, 0.5) == pytest.approx(0.8, abs=1e-3)
    assert terminal_peak(drain, gate) == pytest.approx(0.6, abs=1e-3)


def test_terminal_peak_any_order_and_sign():
    high = 1.4 + 0.0 * PHASE
    low = 0.2 + 0.1 * np.cos(PHASE)
    assert terminal_peak(high, low, 0.0) == pytest.approx(1.4)
    assert terminal_peak(0.0, low, high) == pytest.approx(1.4)
    assert terminal_peak(low, high) == pytest.approx(1.3)
    assert terminal_peak(high, low) == pytest.approx(1.3)


def test_hbt_peaks_known_answer():
    base = 2.0 + 0.4 * np.sin(PHASE)
    emitter = base - 0.9
    result = hbt_peaks(2.5, base, emitter)
    assert result["vce_max"] == pytest.approx(1.8, abs=1e-3)
    assert result["vcb_max"] == pytest.approx(0.9, abs=1e-3)
    assert result["vcb_min"] == pytest.approx(0.1, abs=1e-3)


def test_hbt_peaks_does_not_swap_collector_and_emitter():
    result = hbt_peaks(2.5, 2.0, 1.1)
    assert result["vce_max"] == pytest.approx(1.4)
    assert hbt_peaks(1.1, 2.0, 2.5)["vce_max"] == pytest.approx(-1.4)


@pytest.mark.parametrize("terminals", [
    (np.ones(5),),
    (np.ones(5), np.ones(4)),
    (np.ones(5), np.array([1.0, np.nan, 1.0, 1.0, 1.0])),
    (np.ones(5), np.array([])),
])
def test_garbled_terminals_fail(terminals):
    with pytest.raises(MeasureError):
        terminal_peak(*terminals)


def test_garbled_hbt_fails():
    with pytest.raises(MeasureError):
        hbt_peaks(np.ones(5), np.ones(3), np.zeros(5))


def test_nearest_band_picks_the_closer_neighbour_in_both_orders():
    from kasdeg.oscillator import nearest_band
    bands = {code: 3.8e9 - 40e6 * code for code in range(16)}
    # 3.525 GHz lies between band 6 (3.56 GHz) and band 7 (3.52 GHz), nearer band 7
    assert nearest_band(bands.get, 3.525e9)[0] == 7
    assert nearest_band(bands.get, 3.555e9)[0] == 6
    assert nearest_band(bands.get, 3.0e9)[0] == 15
    assert nearest_band(bands.get, 4.0e9)[0] == 0
    read = nearest_band(bands.get, 3.525e9)[1]
    assert set(read) <= set(range(16)) and len(read) <= 6


def test_cover_margins_known_answer():
    result = cover_margins(3.40e9, 3.62e9)
    assert result["low_edge_margin_hz"] == pytest.approx(50e6)
    assert result["high_edge_margin_hz"] == pytest.approx(20e6)
    assert result["cover_margin_hz"] == pytest.approx(20e6)


def test_cover_margins_picks_the_smaller_edge_either_way():
    assert cover_margins(3.43e9, 3.70e9)["cover_margin_hz"] == pytest.approx(20e6)
    assert cover_margins(3.35e9, 3.61e9)["cover_margin_hz"] == pytest.approx(10e6)


def test_cover_margins_short_of_the_range_is_negative():
    assert cover_margins(3.47e9, 3.65e9)["cover_margin_hz"] == pytest.approx(-20e6)
    assert cover_margins(3.40e9, 3.58e9)["cover_margin_hz"] == pytest.approx(-20e6)


@pytest.mark.parametrize("low, high", [(3.6e9, 3.4e9), (float("nan"), 3.6e9), (0.0, 3.6e9), (-3.4e9, 3.6e9)])
def test_garbled_edges_fail(low, high):
    with pytest.raises(MeasureError):
        cover_margins(low, high)


def _record(envelope, freq=3.5e9, cycles=200, points=40):
    """A sine whose peak-to-peak follows ENVELOPE(t), sampled POINTS a cycle."""
    time = np.arange(cycles * points) / (points * freq)
    return time, 0.5 * envelope(time) * np.sin(2 * np.pi * freq * time + 0.3)


def test_cycle_swings_known_answer():
    from kasdeg.oscillator import cycle_swings
    time, value = _record(lambda t: 1.2 + 0 * t, cycles=10, points=400)
    ends, swings = cycle_swings(time, value)
    assert swings == pytest.approx(np.full(swings.size, 1.2), rel=1e-3)
    assert np.diff(ends) == pytest.approx(np.full(ends.size - 1, 1 / 3.5e9), rel=1e-3)


def test_monotone_approach_settles_at_known_time():
    from kasdeg.oscillator import cycle_swings, envelope_figures
    # 1.4 Vpp less a 4 ns exponential: within 1% once exp(-t / 4 ns) < 0.01 / 0.5, at 15.65 ns
    time, value = _record(lambda t: 1.4 * (1 - 0.5 * np.exp(-t / 4e-9)), cycles=200, points=40)
    result = envelope_figures(*cycle_swings(time, value), start=0.0)
    assert result["final"] == pytest.approx(1.4, rel=2e-3)
    assert result["settle"] == pytest.approx(4e-9 * np.log(50), abs=0.35e-9)
    assert result["overshoot"] == pytest.approx(0.0, abs=2e-3)


def test_known_overshoot_and_start():
    from kasdeg.oscillator import cycle_swings, envelope_figures
    # a bump of 0.3 Vpp at 5 ns on a 1.5 Vpp swing is 20% of overshoot
    time, value = _record(lambda t: 1.5 + 0.3 * np.exp(-((t - 5e-9) / 1e-9) ** 2), cycles=200, points=40)
    ends, swings = cycle_swings(time, value)
    result = envelope_figures(ends, swings, start=1e-9)
    assert result["overshoot"] == pytest.approx(0.2, rel=0.02)
    # the bump is within 1% once exp(-x^2) < 0.05, 1.73 ns after its centre; counted from the start
    assert result["settle"] == pytest.approx(5e-9 + 1.73e-9 - 1e-9, abs=0.35e-9)


def test_ring_with_equal_quarters_is_not_settled():
    from kasdeg.oscillator import cycle_swings, envelope_figures
    # a slowly decaying ring of one period a quarter of the record: the last two quarters hold
    # the same peak-to-peak within 0.3%, which a comparison of two windows reads as settled
    length = 200 / 3.5e9
    ring = lambda t: 1.4 * (1 + 0.05 * np.exp(-t / 200e-9) * np.cos(2 * np.pi * t / (length / 4)))
    time, value = _record(ring, cycles=200, points=40)
    quarter = time[-1] / 4
    third = np.ptp(value[(time > 2 * quarter) & (time <= 3 * quarter)])
    fourth = np.ptp(value[time > 3 * quarter])
    assert abs(third / fourth - 1) < 0.005
    result = envelope_figures(*cycle_swings(time, value), start=0.0)
    assert result["settle"] is None


def test_later_ring_sets_the_settling_time():
    from kasdeg.oscillator import envelope_figures
    ends = np.arange(1, 61) * 1e-9
    swings = np.full(60, 1.0)
    swings[10] = 1.05
    swings[30] = 0.97
    assert envelope_figures(ends, swings, start=0.0)["settle"] == pytest.approx(31e-9)
    swings[30], swings[10] = 1.05, 0.97
    assert envelope_figures(ends, swings, start=0.0)["settle"] == pytest.approx(31e-9)
    # overshoot is the largest swing over the final value, not the last one
    assert envelope_figures(ends, swings, start=0.0)["overshoot"] == pytest.approx(0.05, rel=1e-3)


@pytest.mark.parametrize("ends, swings, start", [
    (np.arange(30.0), np.ones(29), 0.0),
    (np.arange(30.0), np.r_[np.ones(29), np.nan], 0.0),
    (np.arange(30.0)[::-1], np.ones(30), 0.0),
    (np.arange(30.0), np.r_[np.ones(29), -1.0], 0.0),
    (np.arange(30.0), np.ones(30), 20.0),
    (np.arange(5.0), np.ones(5), 0.0),
])
def test_garbled_envelope_fails(ends, swings, start):
    from kasdeg.oscillator import envelope_figures
    with pytest.raises(MeasureError):
        envelope_figures(ends, swings, start=start)


@pytest.mark.parametrize("time, value", [
    (np.linspace(0, 1e-9, 100), np.zeros(100)),
    (np.linspace(0, 1e-9, 100), np.r_[np.sin(np.linspace(0, 40, 99)), np.nan]),
    (np.linspace(0, 1e-9, 100), np.sin(np.linspace(0, 40, 90))),
    (np.linspace(1e-9, 0, 100), np.sin(np.linspace(0, 40, 100))),
])
def test_garbled_record_fails(time, value):
    from kasdeg.oscillator import cycle_swings
    with pytest.raises(MeasureError):
        cycle_swings(time, value)
