import numpy as np
import pytest

from kasdeg import measure


def sine(freq, cycles=40, points=50, phase=0.0, offset=0.0):
    time = np.arange(cycles * points) / (points * freq)
    return time, offset + np.sin(2 * np.pi * freq * time + phase)


def test_crossings_rise_and_fall():
    time, value = sine(1e9, cycles=3)
    rises = measure.crossings(time, value, 0.0, "rise")
    falls = measure.crossings(time, value, 0.0, "fall")
    assert rises == pytest.approx([0.0, 1e-9, 2e-9], abs=1e-14)
    assert falls == pytest.approx([0.5e-9, 1.5e-9, 2.5e-9], abs=1e-14)


def test_crossings_interpolate_between_points():
    time = np.array([0.0, 1.0, 2.0])
    value = np.array([-1.0, 3.0, 3.0])
    assert measure.crossings(time, value, 0.0) == pytest.approx([0.25])
    assert measure.crossings(time, value, 1.0) == pytest.approx([0.5])


def test_crossings_reject_bad_edge_and_input():
    time, value = sine(1e9, cycles=2)
    with pytest.raises(measure.MeasureError):
        measure.crossings(time, value, 0.0, "both")
    with pytest.raises(measure.MeasureError):
        measure.crossings(time[:-1], value)
    bad = value.copy()
    bad[5] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.crossings(time, bad)
    with pytest.raises(measure.MeasureError):
        measure.crossings(time[::-1], value)


def test_frequency_known_and_not_half():
    time, value = sine(3.525e9, cycles=60, offset=1.2)
    freq = measure.frequency(time, value, level=1.2)
    assert freq == pytest.approx(3.525e9, rel=1e-6)
    assert measure.frequency(time, value, level=1.2, start=5e-9, stop=12e-9) == pytest.approx(3.525e9, rel=1e-5)


def test_frequency_needs_cycles():
    time, value = sine(1e9, cycles=1)
    with pytest.raises(measure.MeasureError):
        measure.frequency(time, value)


def test_phase_fit_sign_and_size():
    target = 3.525e9
    for ppm in (25.0, -40.0):
        edges = np.arange(2000) / (target * (1 + ppm * 1e-6)) + 3e-9
        assert measure.phase_fit(edges, target) == pytest.approx(ppm, abs=1e-3)


def test_phase_fit_ignores_start_phase_and_white_jitter():
    target = 3.525e9
    rng = np.random.default_rng(7)
    edges = np.arange(5000) / target + 0.4e-9
    edges += rng.normal(0.0, 1e-12, edges.size)
    assert abs(measure.phase_fit(edges, target)) < 1.0


def test_phase_fit_rejects_garbage():
    with pytest.raises(measure.MeasureError):
        measure.phase_fit([1e-9, 2e-9], 1e9)
    with pytest.raises(measure.MeasureError):
        measure.phase_fit([3e-9, 2e-9, 1e-9], 1e9)
    with pytest.raises(measure.MeasureError):
        measure.phase_fit([1e-9, 2e-9, 3e-9], 0.0)
    with pytest.raises(measure.MeasureError):
        measure.phase_fit([1e-9, np.inf, 3e-9], 1e9)


def test_average_power_sign_and_window():
    time = np.linspace(0, 10e-9, 101)
    current = np.where(time < 5e-9, -10e-3, -20e-3)
    assert measure.average_power(time, current, 2.5, 6e-9, 10e-9) == pytest.approx(50e-3)
    assert measure.average_power(time, current, 2.5, 0.0, 4e-9) == pytest.approx(25e-3)
    with pytest.raises(measure.MeasureError):
        measure.average_power(time, current, 2.5, 4e-9, 11e-9)
    with pytest.raises(measure.MeasureError):
        measure.average_power(time, current, 2.5, 6e-9, 5e-9)


def test_settling_time():
    time = np.linspace(0, 10e-6, 1001)
    value = 1.0 - np.exp(-time / 1e-6)
    settled = measure.settling_time(time, value, 1.0, 0.01)
    assert settled == pytest.approx(1e-6 * np.log(100), rel=0.01)
    assert measure.settling_time(time, value, 1.0, 0.01, start=1e-6) == pytest.approx(settled - 1e-6, rel=0.02)
    assert measure.settling_time(time, -value, 1.0, 0.01) is None
    with pytest.raises(measure.MeasureError):
        measure.settling_time(time, value, 1.0, 0.0)


def test_read_wrdata(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 1 0 2\n1e-9 3 1e-9 4\n2e-9 5 2e-9 6\n")
    time, (first, second) = measure.read_wrdata(path, 2)
    assert time == pytest.approx([0, 1e-9, 2e-9])
    assert first == pytest.approx([1, 3, 5])
    assert second == pytest.approx([2, 4, 6])


def test_read_wrdata_fails_on_missing_or_garbled(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "absent.txt", 1)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1\n1e-9 x\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(garbled, 1)
    short = tmp_path / "short.txt"
    short.write_text("0 1 0\n1e-9 2 1e-9\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(short, 1)


def test_trap_error_at_fifty_steps_a_cycle():
    # (2 pi / 50)^2 / 12 = 1,316 ppm low
    assert measure.trap_error(1e9, 20e-12) == pytest.approx(-1316e-6, rel=0.01)
    assert measure.trap_error(2e9, 20e-12) == pytest.approx(4 * measure.trap_error(1e9, 20e-12), rel=0.01)


def test_trap_corrected_inverts_the_error():
    read = 3.5e9 * (1 + measure.trap_error(3.5e9, 5.6e-12))
    assert measure.trap_corrected(read, 5.6e-12) == pytest.approx(3.5e9, rel=1e-9)
    assert measure.trap_corrected(read, 5.6e-12) > read
    assert measure.trap_corrected([read, read], 5.6e-12) == pytest.approx([3.5e9, 3.5e9], rel=1e-9)


def test_halved_step_error_of_exact_runs_is_zero_and_signed():
    full = 3.5e9 * (1 + measure.trap_error(3.5e9, 5.6e-12))
    half = 3.5e9 * (1 + measure.trap_error(3.5e9, 2.8e-12))
    assert measure.halved_step_error_ppm(full, half, 5.6e-12) == pytest.approx(0.0, abs=1e-6)
    assert measure.halved_step_error_ppm(full * 1.0005, half, 5.6e-12) == pytest.approx(500, rel=0.01)
    assert measure.halved_step_error_ppm(full, half * 1.0005, 5.6e-12) == pytest.approx(-500, rel=0.01)


def test_trap_functions_reject_bad_input():
    for call in (lambda: measure.trap_error(-1e9), lambda: measure.trap_corrected(float("nan")),
                 lambda: measure.trap_corrected(1e9, 0.0), lambda: measure.trap_error(1e11, 5.6e-12)):
        with pytest.raises(measure.MeasureError):
            call()
