import math
import pathlib

import numpy as np
import pytest

from kasdeg.measure import MeasureError, trap_error
from kasdeg.pump import (current_at, halves_change, mismatch_pct, oscillator_gain, overlap_width,
                         reference_spur_dbc, settled_spread, step_frequencies, tone_amplitude, transient_counts,
                         window_halves)

REFERENCE = 125e6


def ripple(amplitude, frequency=REFERENCE, offset=0.6, slope=0.0, periods=40, points=200, jitter=False):
    time = np.linspace(0, periods / frequency, periods * points + 1)
    if jitter:
        # uneven steps, as a transient writes them
        rng = np.random.default_rng(3)
        time = np.sort(np.concatenate([time, rng.uniform(time[0], time[-1], time.size // 2)]))
        time = np.unique(time)
    value = offset + slope * time + amplitude * np.sin(2 * np.pi * frequency * time + 0.7)
    return time, value


# tone amplitude

def test_tone_amplitude_known_sine():
    time, value = ripple(1e-3)
    assert tone_amplitude(time, value, REFERENCE, 0, time[-1]) == pytest.approx(1e-3, rel=1e-3)


def test_tone_amplitude_uneven_steps():
    time, value = ripple(2.5e-4, jitter=True)
    assert tone_amplitude(time, value, REFERENCE, 0, time[-1]) == pytest.approx(2.5e-4, rel=1e-2)


def test_tone_amplitude_ignores_ramp_and_harmonic():
    time, value = ripple(1e-3, slope=2e4)
    value = value + 5e-3 * np.sin(2 * np.pi * 2 * REFERENCE * time)
    assert tone_amplitude(time, value, REFERENCE, 0, time[-1]) == pytest.approx(1e-3, rel=2e-2)


def test_tone_amplitude_other_frequency_is_not_counted():
    time, value = ripple(1e-3, frequency=REFERENCE / 2)
    assert tone_amplitude(time, value, REFERENCE, 0, time[-1]) < 1e-5


def test_tone_amplitude_partial_window_uses_whole_periods():
    time, value = ripple(1e-3)
    stop = time[-1] - 0.3 / REFERENCE
    assert tone_amplitude(time, value, REFERENCE, 10.2 / REFERENCE, stop) == pytest.approx(1e-3, rel=1e-2)


def test_tone_amplitude_window_outside_fails():
    time, value = ripple(1e-3)
    with pytest.raises(MeasureError):
        tone_amplitude(time, value, REFERENCE, 0, 2 * time[-1])


def test_tone_amplitude_short_window_fails():
    time, value = ripple(1e-3)
    with pytest.raises(MeasureError):
        tone_amplitude(time, value, REFERENCE, 0, 1.5 / REFERENCE)


def test_tone_amplitude_garbled_input_fails():
    time, value = ripple(1e-3)
    value[10] = np.nan
    with pytest.raises(MeasureError):
        tone_amplitude(time, value, REFERENCE, 0, time[-1])
    with pytest.raises(MeasureError):
        tone_amplitude(time[::-1], value, REFERENCE, 0, time[-1])


# settled window

SETTLE = dict(drift_v=1e-3, spread_db=1.0, floor_v=100e-6)


def locked(amplitude=300e-6, slope=0.0, wobble=0.0, wobble_period=96e-9, step=1.0, points=100):
    """vctrl over 420 ns: reference ripple, a ramp, a slow wobble, and the ripple scaled by STEP after 356 ns."""
    time = np.linspace(0, 420e-9, int(420e-9 * REFERENCE) * points + 1)
    scale = np.where(time < 356e-9, 1.0, step)
    value = (0.6 + slope * time + wobble * np.sin(2 * np.pi * time / wobble_period)
             + scale * amplitude * np.sin(2 * np.pi * REFERENCE * time + 0.4))
    return time, value


def test_halves_hold_eight_periods_each():
    time, value = locked(slope=1e3)
    means, amplitudes = window_halves(time, value, REFERENCE, 292e-9, 420e-9)
    # ramp of 1 mV/us, half centres 324 and 388 ns
    assert means == pytest.approx([0.6 + 324e-6, 0.6 + 388e-6], abs=1e-9)
    # the line taken out of eight periods takes about 1% of the sine with it
    assert amplitudes == pytest.approx([300e-6, 300e-6], rel=0.02)
    assert amplitudes[0] == pytest.approx(amplitudes[1], rel=1e-6)


def test_settled_loop_passes():
    time, value = locked(slope=2e3)
    drift, spread = settled_spread(time, value, REFERENCE, 292e-9, 420e-9, **SETTLE)
    assert drift == pytest.approx(128e-6, rel=1e-6)
    assert spread == pytest.approx(0.0, abs=0.01)


def test_wobbling_loop_fails():
    # 14 mV at 96 ns, as the pump's replica loop gives at fast
    time, value = locked(wobble=14e-3)
    with pytest.raises(MeasureError, match="mean moves"):
        settled_spread(time, value, REFERENCE, 292e-9, 420e-9, **SETTLE)


def test_drift_just_inside_and_outside_the_limit():
    # 1 mV over 64 ns passes at 14 mV/us and fails at 17 mV/us
    time, value = locked(slope=14e3)
    drift, _ = settled_spread(time, value, REFERENCE, 292e-9, 420e-9, **SETTLE)
    assert drift == pytest.approx(0.896e-3, rel=1e-6)
    time, value = locked(slope=17e3)
    with pytest.raises(MeasureError, match="mean moves"):
        settled_spread(time, value, REFERENCE, 292e-9, 420e-9, **SETTLE)


def test_halves_change_reads_an_unsettled_window():
    # the figures logged when the test fails: -1.92 mV, and the ripple doubled in the second half
    time, value = locked(slope=-30e3, step=2.0, amplitude=400e-6)
    drift, spread, largest = halves_change(time, value, REFERENCE, 292e-9, 420e-9)
    assert drift == pytest.approx(-1.92e-3, rel=1e-3)
    assert spread == pytest.approx(20 * math.log10(2), abs=0.05)
    assert largest == pytest.approx(800e-6, rel=0.02)
    _, spread, largest = halves_change(*locked(step=0.5, amplitude=400e-6), REFERENCE, 292e-9, 420e-9)
    assert spread == pytest.approx(-20 * math.log10(2), abs=0.05)
    assert largest == pytest.approx(400e-6, rel=0.02)


def test_falling_mean_fails_too():
    time, value = locked(slope=-30e3)
    with pytest.raises(MeasureError, match="-1.92 mV"):
        settled_spread(time, value, REFERENCE, 292e-9, 420e-9, **SETTLE)


def test_growing_ripple_fails():
    time, value = locked(step=2.0)
    with pytest.raises(MeasureError, match="6.02 dB"):
        settled_spread(time, value, REFERENCE, 292e-9, 420e-9, **SETTLE)


def test_shrinking_ripple_fails():
    time, value = locked(step=0.5)
    with pytest.raises(MeasureError, match="-6.02 dB"):
        settled_spread(time, value, REFERENCE, 292e-9, 420e-9, **SETTLE)


def test_small_ripple_change_passes():
    _, spread = settled_spread(*locked(step=1.1), REFERENCE, 292e-9, 420e-9, **SETTLE)
    assert spread == pytest.approx(20 * math.log10(1.1), abs=0.01)


def test_ripple_under_the_floor_is_not_compared():
    time, value = locked(amplitude=40e-6, step=2.0)
    _, spread = settled_spread(time, value, REFERENCE, 292e-9, 420e-9, **SETTLE)
    assert spread == pytest.approx(6.02, abs=0.01)


@pytest.mark.parametrize("start, stop", [(292e-9, 430e-9), (-10e-9, 20e-9), (400e-9, 420e-9)])
def test_settle_window_outside_or_short_fails(start, stop):
    time, value = locked()
    with pytest.raises(MeasureError):
        settled_spread(time, value, REFERENCE, start, stop, **SETTLE)


def test_settle_missing_or_garbled_input_fails():
    time, value = locked()
    with pytest.raises(MeasureError):
        settled_spread([], [], REFERENCE, 292e-9, 420e-9, **SETTLE)
    with pytest.raises(MeasureError):
        settled_spread(time, value[:-5], REFERENCE, 292e-9, 420e-9, **SETTLE)
    value[-300] = np.nan
    with pytest.raises(MeasureError):
        settled_spread(time, value, REFERENCE, 292e-9, 420e-9, **SETTLE)


# spur from the ripple

def test_spur_known_value():
    # 80 MHz/V x 1 mV / 250 MHz = 3.2e-4, -69.9 dBc
    assert reference_spur_dbc(80e6, 1e-3, REFERENCE) == pytest.approx(20 * math.log10(3.2e-4), abs=1e-9)
    assert reference_spur_dbc(80e6, 1e-3, REFERENCE) == pytest.approx(-69.897, abs=1e-3)


def test_spur_doubles_by_six_db():
    assert reference_spur_dbc(80e6, 2e-3, REFERENCE) - reference_spur_dbc(80e6, 1e-3, REFERENCE) == pytest.approx(
        6.0206, abs=1e-3)


@pytest.mark.parametrize("amplitude", [0.0, -1e-3, float("nan")])
def test_spur_without_ripple_fails(amplitude):
    with pytest.raises(MeasureError):
        reference_spur_dbc(80e6, amplitude, REFERENCE)


# up and down mismatch

def sweep(up_slope, down_slope):
    volts = np.linspace(0.2, 1.0, 81)
    return volts, 400e-6 * (1 + up_slope * (volts - 0.6)), 400e-6 * (1 + down_slope * (volts - 0.6))


def test_mismatch_worst_at_low_end():
    volts, up, down = sweep(0.0, 0.1)
    # at 0.25 V up 400 uA, down 386 uA
    expected = 100 * 0.035 / (1 - 0.0175)
    assert mismatch_pct(volts, up, down, 0.25, 0.95) == pytest.approx(expected, rel=1e-6)


def test_mismatch_worst_at_high_end_and_swapped():
    volts, up, down = sweep(0.0, -0.1)
    expected = 100 * 0.035 / (1 - 0.0175)
    assert mismatch_pct(volts, up, down, 0.25, 0.95) == pytest.approx(expected, rel=1e-6)
    assert mismatch_pct(volts, down, up, 0.25, 0.95) == pytest.approx(expected, rel=1e-6)


def test_mismatch_ignores_points_outside_the_range():
    volts, up, down = sweep(0.0, 0.0)
    down = down.copy()
    down[0] *= 0.5
    down[-1] *= 0.5
    assert mismatch_pct(volts, up, down, 0.25, 0.95) == pytest.approx(0.0, abs=1e-9)


def test_mismatch_sweep_too_short_fails():
    volts, up, down = sweep(0.0, 0.0)
    with pytest.raises(MeasureError):
        mismatch_pct(volts[10:], up[10:], down[10:], 0.25, 0.95)


def test_mismatch_dead_source_fails():
    volts, up, down = sweep(0.0, 0.0)
    with pytest.raises(MeasureError):
        mismatch_pct(volts, up, -down, 0.25, 0.95)


def test_current_at_interpolates():
    volts, up, _ = sweep(0.1, 0.0)
    assert current_at(volts, up, 0.65) == pytest.approx(400e-6 * 1.005, rel=1e-9)
    with pytest.raises(MeasureError):
        current_at(volts, up, 1.2)


# reset pulse

def pulses(first_start, second_start, end, period=8e-9, count=5, step=1e-12):
    time = np.arange(0, count * period, step)
    phase = np.mod(time, period)
    first = np.where((phase >= first_start) & (phase < end), 1.2, 0.0)
    second = np.where((phase >= second_start) & (phase < end), 1.2, 0.0)
    return time, first, second


def test_overlap_width_from_later_edge():
    time, up, down = pulses(1e-9, 1.05e-9, 1.25e-9)
    assert overlap_width(time, up, down, 0.6, 0, time[-1]) == pytest.approx(200e-12, abs=2e-12)
    assert overlap_width(time, down, up, 0.6, 0, time[-1]) == pytest.approx(200e-12, abs=2e-12)


def test_overlap_width_without_overlap_fails():
    time, up, down = pulses(1e-9, 2e-9, 1.5e-9)
    down = np.where(np.mod(time, 8e-9) >= 3e-9, 1.2, 0.0) * (np.mod(time, 8e-9) < 3.2e-9)
    with pytest.raises(MeasureError):
        overlap_width(time, up, down, 0.6, 0, time[-1])


# oscillator gain

def read_by_trap(true_hz, step=5.6e-12):
    return true_hz * (1 + trap_error(true_hz, step))


def test_gain_from_corrected_frequencies():
    # 3.49 to 3.526 GHz over 0.3 V is 120 MHz/V once trap's low reading is taken out
    read = [read_by_trap(3.49e9), read_by_trap(3.526e9)]
    assert oscillator_gain((0.45, 0.75), read, 5.6e-12) == pytest.approx(120e6, rel=1e-6)


def test_gain_uncorrected_reads_low():
    read = [read_by_trap(3.49e9), read_by_trap(3.526e9)]
    raw = (read[1] - read[0]) / 0.3
    assert raw < 0.997 * oscillator_gain((0.45, 0.75), read, 5.6e-12)


def test_gain_scales_with_the_voltage_step():
    read = [read_by_trap(3.49e9), read_by_trap(3.526e9)]
    assert oscillator_gain((0.45, 0.6), read, 5.6e-12) == pytest.approx(240e6, rel=1e-6)


def test_gain_falling_frequency_fails():
    read = [read_by_trap(3.526e9), read_by_trap(3.49e9)]
    with pytest.raises(MeasureError):
        oscillator_gain((0.45, 0.75), read, 5.6e-12)


@pytest.mark.parametrize("volts, read", [
    ((0.75, 0.45), (3.49e9, 3.526e9)),
    ((0.45,), (3.49e9,)),
    ((0.45, 0.75), (3.49e9, float("nan"))),
    ((0.45, 0.75), (3.49e9, -3.526e9)),
])
def test_gain_garbled_input_fails(volts, read):
    with pytest.raises(MeasureError):
        oscillator_gain(volts, read, 5.6e-12)


# frequencies either side of a control step

def stepped_sine(first_hz, second_hz, step_s=52e-9, stop_s=84e-9, points=40):
    """A sine whose frequency changes at STEP_S with its phase continuous."""
    time = np.linspace(0, stop_s, int(stop_s * max(first_hz, second_hz) * points) + 1)
    phase = np.where(time < step_s, first_hz * time, first_hz * step_s + second_hz * (time - step_s))
    return time, np.sin(2 * np.pi * phase + 0.3)


def test_step_frequencies_known_answer():
    time, value = stepped_sine(3.4638e9, 3.499e9)
    low, high = step_frequencies(time, value, 52e-9, (40e-9, 52e-9), (72e-9, 84e-9))
    assert low == pytest.approx(3.4638e9, rel=2e-5)
    assert high == pytest.approx(3.499e9, rel=2e-5)
    assert oscillator_gain((0.45, 0.75), (low, high), 5.6e-12) == pytest.approx(117.6e6, rel=0.01)


def test_step_frequencies_keep_their_order():
    time, value = stepped_sine(3.499e9, 3.4638e9)
    low, high = step_frequencies(time, value, 52e-9, (40e-9, 52e-9), (72e-9, 84e-9))
    assert low == pytest.approx(3.499e9, rel=2e-5)
    assert high == pytest.approx(3.4638e9, rel=2e-5)
    with pytest.raises(MeasureError):
        oscillator_gain((0.45, 0.75), (low, high), 5.6e-12)


@pytest.mark.parametrize("before, after", [
    ((72e-9, 84e-9), (40e-9, 52e-9)),
    ((40e-9, 56e-9), (72e-9, 84e-9)),
    ((40e-9, 52e-9), (50e-9, 84e-9)),
    ((52e-9, 40e-9), (72e-9, 84e-9)),
])
def test_step_frequencies_window_across_the_step_fails(before, after):
    time, value = stepped_sine(3.4638e9, 3.499e9)
    with pytest.raises(MeasureError):
        step_frequencies(time, value, 52e-9, before, after)


def test_step_frequencies_short_run_fails():
    time, value = stepped_sine(3.4638e9, 3.499e9, stop_s=78e-9)
    with pytest.raises(MeasureError):
        step_frequencies(time, value, 52e-9, (40e-9, 52e-9), (72e-9, 84e-9))


def test_step_frequencies_garbled_record_fails():
    time, value = stepped_sine(3.4638e9, 3.499e9)
    with pytest.raises(MeasureError):
        step_frequencies(time, value[:-3], 52e-9, (40e-9, 52e-9), (72e-9, 84e-9))
    with pytest.raises(MeasureError):
        step_frequencies(time, np.zeros_like(time), 52e-9, (40e-9, 52e-9), (72e-9, 84e-9))


# simulator counts of the lock run

RUSAGE = (pathlib.Path(__file__).parent / "cases/pfd_cp_lock_rusage.log").read_text()


def test_transient_counts_known_log():
    assert transient_counts(RUSAGE) == {"iterations": 27502, "points": 5577, "rejected": 629}


def test_transient_counts_are_not_swapped():
    swapped = RUSAGE.replace("Accepted timepoints = 5577", "Accepted timepoints = 629").replace(
        "Rejected timepoints = 629", "Rejected timepoints = 5577")
    assert transient_counts(swapped) == {"iterations": 27502, "points": 629, "rejected": 5577}


@pytest.mark.parametrize("log", [
    "",
    RUSAGE.replace("Transient iterations = 27502\n", ""),
    RUSAGE.replace("Rejected timepoints = 629", "Rejected timepoints = 6x29"),
    RUSAGE.replace("Accepted timepoints = 5577", "Accepted timepoints ="),
    RUSAGE + RUSAGE,
    RUSAGE.replace("Transient iterations = 27502", "Transient iterations = 5000"),
])
def test_transient_counts_missing_garbled_or_doubled_fails(log):
    with pytest.raises(MeasureError):
        transient_counts(log)
