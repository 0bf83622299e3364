import numpy as np
import pytest

from kasdeg import divider
from kasdeg.divider import (count_errors, modulus, period_counts, pulse_highs, restart_periods,
                            sample_edges, sampling_margin)
from kasdeg.measure import MeasureError

PERIOD = 1 / 3.9e9


def clock(cycles):
    return (np.arange(cycles) + 0.5) * PERIOD


def divider_edges(moduli, start=3):
    """Edge times of a divider counting MODULI, each edge 40 ps after an oscillator edge."""
    edges = []
    position = start
    for value in moduli:
        edges.append((position + 0.5) * PERIOD + 40e-12)
        position += value
    edges.append((position + 0.5) * PERIOD + 40e-12)
    return np.array(edges), position


# modulus bits

def test_modulus_reads_the_weights():
    assert modulus([0, 1.2, 0, 1.2], 1.2) == 26
    assert modulus([1.2, 0, 1.2, 1.2], 1.2) == 29
    assert modulus([0, 0, 0, 0], 1.2) == 16
    assert modulus([1.2, 1.2, 1.2, 1.2], 1.2) == 31


def test_modulus_bit_order_is_not_swapped():
    # p0 alone must weigh 1 and p3 alone 8
    assert modulus([1.2, 0, 0, 0], 1.2) == 17
    assert modulus([0, 0, 0, 1.2], 1.2) == 24


def test_modulus_mid_rail_bit_is_unreadable():
    assert modulus([0.6, 0, 0, 1.2], 1.2) is None


# counted periods

def test_period_counts_match_the_moduli():
    moduli = [26, 30, 16, 27, 29, 28]
    edges, last = divider_edges(moduli)
    counts = period_counts(clock(last + 10), edges)
    assert list(counts) == moduli


def test_period_counts_need_the_clock_to_span_the_edges():
    edges, last = divider_edges([26, 30])
    with pytest.raises(MeasureError):
        period_counts(clock(last - 5), edges)


def test_period_counts_need_two_edges():
    with pytest.raises(MeasureError):
        period_counts(clock(100), np.array([1e-9]))


def test_count_errors_finds_a_wrong_period():
    errors, checked = count_errors([26, 29, 16], [26, 30, 16], [0.5e-9] * 3, 0.4e-9)
    assert (errors, checked) == (1, 3)


def test_count_errors_counts_an_unreadable_period_as_wrong():
    errors, checked = count_errors([26, 30], [None, 30], [0.5e-9, 0.5e-9], 0.4e-9)
    assert (errors, checked) == (1, 2)


def test_count_errors_counts_a_narrow_pulse_as_wrong():
    errors, checked = count_errors([26, 30], [26, 30], [0.2e-9, None], 0.4e-9)
    assert (errors, checked) == (2, 2)


def test_count_errors_skips_moduli_outside_the_set():
    errors, checked = count_errors([20, 26], [21, 26], [0.5e-9, 0.5e-9], 0.4e-9)
    assert (errors, checked) == (0, 1)


def test_count_errors_rejects_unequal_lists():
    with pytest.raises(MeasureError):
        count_errors([26, 30], [26], [0.5e-9, 0.5e-9], 0.4e-9)


def test_pulse_highs_measures_each_pulse():
    time = np.linspace(0, 10e-9, 10001)
    value = np.where(((time > 1e-9) & (time < 1.6e-9)) | ((time > 5e-9) & (time < 6e-9)), 1.2, 0.0)
    highs = pulse_highs(time, value, 0.6, np.array([1e-9, 5e-9]))
    assert highs[0] == pytest.approx(0.6e-9, abs=2e-12)
    assert highs[1] == pytest.approx(1.0e-9, abs=2e-12)


def test_pulse_highs_marks_an_unended_pulse():
    time = np.linspace(0, 10e-9, 1001)
    value = np.where(time > 8e-9, 1.2, 0.0)
    assert pulse_highs(time, value, 0.6, np.array([8e-9])) == [None]


# sampling margin

def test_sampling_margin_takes_the_first_sample_after_the_launching_edge():
    fdiv = np.array([10e-9, 20e-9])
    crossings = [np.array([11e-9]), np.array([12e-9])]
    samples = [np.array([9e-9, 15e-9, 25e-9]), np.array([9.5e-9, 13e-9])]
    assert sampling_margin(fdiv, crossings, samples) == pytest.approx(1e-9)


def test_sampling_margin_picks_the_worst_in_either_order():
    fdiv = np.array([10e-9])
    early = [np.array([11e-9]), np.array([11e-9])]
    samples = [np.array([14e-9]), np.array([12e-9])]
    assert sampling_margin(fdiv, early, samples) == pytest.approx(1e-9)
    assert sampling_margin(fdiv, early[::-1], samples[::-1]) == pytest.approx(1e-9)


def test_sampling_margin_is_negative_for_a_late_bit():
    # the bit settles after the cell sampled: the next sample must not be taken instead
    fdiv = np.array([10e-9])
    crossings = [np.array([13e-9])]
    samples = [np.array([12e-9, 20e-9])]
    assert sampling_margin(fdiv, crossings, samples) == pytest.approx(-1e-9)


def test_sampling_margin_without_a_change_fails():
    with pytest.raises(MeasureError):
        sampling_margin(np.array([10e-9]), [np.array([])], [np.array([12e-9])])


def test_sample_edges_takes_the_launching_clock_edge():
    clock_edges = np.array([1e-9, 2e-9, 3e-9, 4e-9])
    found = sample_edges(clock_edges, np.array([2.03e-9, 4.03e-9]))
    assert list(found) == pytest.approx([2e-9, 4e-9])


# restart

def test_restart_periods_counts_oscillator_periods():
    assert restart_periods(10e-9, 10e-9 + 1.5 * PERIOD, 3.9e9) == pytest.approx(1.5)


def test_restart_periods_rejects_a_start_before_release():
    with pytest.raises(MeasureError):
        restart_periods(10e-9, 9e-9, 3.9e9)


def growing(start, tau=2e-9, freq=3.5e9, stop=40e-9):
    time = np.arange(0.0, stop, 1 / (freq * 50))
    envelope = 1 / (1 + np.exp(-(time - start) / tau))
    return time, envelope * np.sin(2 * np.pi * freq * time)


def test_oscillator_start_follows_the_envelope():
    for start in (8e-9, 20e-9):
        time, wave = growing(start)
        found = divider.oscillator_start(time, wave)
        # the envelope reaches 90% at start + tau ln 9
        assert found == pytest.approx(start + 2e-9 * np.log(9), abs=0.5e-9)


def test_oscillator_start_needs_cycles_and_swing():
    time, wave = growing(8e-9, stop=3e-9)
    with pytest.raises(MeasureError):
        divider.oscillator_start(time, wave)
    with pytest.raises(MeasureError):
        divider.oscillator_start(time, np.zeros_like(time))


def test_release_delay_takes_the_first_edge_after_release():
    assert divider.release_delay(7e-9, [5e-9, 12.5e-9, 20e-9]) == pytest.approx(5.5e-9)
    with pytest.raises(MeasureError):
        divider.release_delay(21e-9, [5e-9, 12.5e-9, 20e-9])


# the followers' stand-in

def sine(amplitudes, freq=3.9e9, points=64):
    """A sine whose peak amplitude is AMPLITUDES[k] in cycle k."""
    time = np.arange(len(amplitudes) * points) / (freq * points)
    envelope = np.repeat(np.asarray(amplitudes, dtype=float), points)
    return time, envelope * np.sin(2 * np.pi * freq * time + 0.01)


def test_input_swing_reads_peak_to_peak():
    time, wave = sine([0.25] * 20)
    assert divider.input_swing(time, wave, 0.0) == pytest.approx(0.5, rel=0.01)


def test_input_swing_takes_the_smallest_cycle_in_either_order():
    for amplitudes in ([0.3] * 8 + [0.2] + [0.3] * 8, [0.2] * 3 + [0.3] * 14):
        time, wave = sine(amplitudes)
        assert divider.input_swing(time, wave, 0.0) == pytest.approx(0.4, rel=0.02)


def test_input_swing_skips_cycles_before_the_start():
    time, wave = sine([0.1] * 5 + [0.3] * 15)
    assert divider.input_swing(time, wave, 6 / 3.9e9) == pytest.approx(0.6, rel=0.01)


def test_input_swing_needs_cycles_and_a_clean_record():
    time, wave = sine([0.25] * 6)
    with pytest.raises(MeasureError):
        divider.input_swing(time, wave, 0.0)
    time, wave = sine([0.25] * 20)
    wave[100] = np.nan
    with pytest.raises(MeasureError):
        divider.input_swing(time, wave, 0.0)
    with pytest.raises(MeasureError):
        divider.input_swing(time, np.zeros_like(time), 0.0)


def test_drive_frequency_is_the_top_band_plus_margin():
    assert divider.drive_frequency("typ") == pytest.approx(3.804e9 * 1.03)
    assert divider.drive_frequency("slow") < divider.drive_frequency("typ") < divider.drive_frequency("fast")
    with pytest.raises(MeasureError):
        divider.drive_frequency("nokit")


def test_drive_swing_is_below_the_held_swing():
    # the smallest swing that vco_bands read at the followers at each corner
    for corner, held in (("typ", 1.028), ("slow", 1.003), ("fast", 1.071)):
        assert 0.9 * held < divider.DRIVE[corner]["vpp"] < held


def test_check_drive_passes_a_swing_above_the_drive():
    assert divider.check_drive(1.0276, "typ") == divider.DRIVE["typ"]["vpp"]


def test_check_drive_fails_a_swing_below_the_drive():
    with pytest.raises(MeasureError, match="below"):
        divider.check_drive(0.5 * divider.DRIVE["slow"]["vpp"], "slow")
    with pytest.raises(MeasureError):
        divider.check_drive(float("nan"), "typ")
    with pytest.raises(MeasureError):
        divider.check_drive(1.2, "nokit")
