import numpy as np
import pytest
from scipy.optimize import brentq

from kasdeg import step
from kasdeg.cycles import check_start, sign_errors
from kasdeg.measure import MeasureError

STEP = 400e-12
ZETA = 0.45
OMEGA = 2 * np.pi * 1.5e6
SIGMA = ZETA * OMEGA
OMEGA_D = OMEGA * np.sqrt(1 - ZETA ** 2)


def second_order(t):
    """Error of a second-order loop after a phase step, starting at minus the step."""
    return -STEP * np.exp(-SIGMA * t) * (np.cos(OMEGA_D * t) + SIGMA / OMEGA_D * np.sin(OMEGA_D * t))


def record(spacing=2e-9, stop=4e-6, scale=1.0):
    t = np.arange(0.0, stop, spacing)
    return t + 20e-9, scale * second_order(t)


def exact_settle():
    """Last time |error| equals 5% of the step, found by root search on the analytic response."""
    tolerance = 0.05 * STEP
    grid = np.linspace(0, 4e-6, 400001)
    outside = np.nonzero(np.abs(second_order(grid)) > tolerance)[0][-1]
    return brentq(lambda t: abs(second_order(t)) - tolerance, grid[outside], grid[outside + 1])


def test_second_order_settling_overshoot_and_zero_crossing():
    t, phase = record()
    found = step.step_figures(t, phase, np.zeros_like(t), STEP)
    assert found["settle_s"] == pytest.approx(exact_settle(), abs=3e-9)
    assert found["peak_s"] == pytest.approx(STEP * np.exp(-SIGMA * np.pi / OMEGA_D), rel=0.01)
    phi = np.arctan(SIGMA / OMEGA_D)
    assert found["zero_s"] == pytest.approx((np.pi / 2 + phi) / OMEGA_D, abs=1e-9)


def test_the_residue_mean_is_taken_off():
    # the phase settles to the residue's mean, here -170 ps, while the residue swings 230 ps either way
    t, phase = record()
    residue = -170e-12 + 230e-12 * np.tile([-1.0, -0.5, 0.0, 0.5, 1.0], t.size // 5 + 1)[:t.size]
    plain = step.step_figures(t, phase, np.zeros_like(t), STEP)
    offset = step.step_figures(t, phase - 170e-12, residue, STEP)
    assert offset["settle_s"] == pytest.approx(plain["settle_s"])
    assert offset["peak_s"] == pytest.approx(plain["peak_s"])
    assert offset["final_s"] == pytest.approx(0.0, abs=1e-13)


def test_a_swapped_sign_fails():
    t, phase = record()
    with pytest.raises(MeasureError):
        step.step_figures(t, -phase, np.zeros_like(t), STEP)
    with pytest.raises(MeasureError):
        step.step_figures(t, phase, np.zeros_like(t), -STEP)


def test_a_record_that_never_settles_fails():
    t = np.arange(0.0, 4e-6, 2e-9)
    ringing = -STEP * np.cos(2 * np.pi * 1.5e6 * t)
    with pytest.raises(MeasureError):
        step.step_figures(t, ringing, np.zeros_like(t), STEP)
    t, phase = record(stop=0.5e-6)
    with pytest.raises(MeasureError):
        step.step_figures(t, phase, np.zeros_like(t), STEP)


def test_an_overdamped_record_has_no_peak():
    t = np.arange(0.0, 4e-6, 2e-9)
    with pytest.raises(MeasureError):
        step.step_figures(t, -STEP * np.exp(-t / 200e-9), np.zeros_like(t), STEP)


def test_garbled_records_fail():
    t, phase = record()
    bad = phase.copy()
    bad[40] = np.nan
    with pytest.raises(MeasureError):
        step.step_figures(t, bad, np.zeros_like(t), STEP)
    with pytest.raises(MeasureError):
        step.step_figures(t[:10], phase[:10], np.zeros(10), STEP)
    with pytest.raises(MeasureError):
        step.step_figures(t[::-1], phase, np.zeros_like(t), STEP)
    with pytest.raises(MeasureError):
        step.step_figures(t, phase, np.zeros(t.size - 1), STEP)


def test_agreement_is_symmetric_and_catches_a_factor_of_two():
    assert step.agreement_pct(2.0, 1.0) == pytest.approx(100.0)
    assert step.agreement_pct(1.0, 2.0) == pytest.approx(100.0)
    assert step.agreement_pct(1.3, 1.0) == pytest.approx(30.0)
    assert step.agreement_pct(1.0, 1.3) == pytest.approx(30.0)
    assert step.agreement_pct(1.0, 1.0) == 0.0
    for bad in (0.0, -1.0, np.nan, np.inf):
        with pytest.raises(MeasureError):
            step.agreement_pct(bad, 1.0)
        with pytest.raises(MeasureError):
            step.agreement_pct(1.0, bad)


def test_phase_record_of_a_locked_divider():
    # divider edges on the reference edges, the oscillator at exactly N times the reference
    n_div, ref_hz = 28.25, 125e6
    moduli = [28, 28, 29, 28] * 6
    fdiv = 50e-9 + np.concatenate([[0.0], np.cumsum(moduli)]) / (n_div * ref_hz)
    osc = 40e-9 + np.arange(1200) / (n_div * ref_hz)
    ref = 50e-9 + np.arange(len(moduli)) / ref_hz
    found = step.phase_record(osc, ref, fdiv, moduli, n_div, ref_hz)
    assert found["phase_s"] == pytest.approx(np.zeros(len(moduli)), abs=1e-15)
    fdiv_late = fdiv + 400e-12
    found = step.phase_record(osc, ref, fdiv_late, moduli, n_div, ref_hz)
    assert found["phase_s"] == pytest.approx(np.full(len(moduli), -400e-12), abs=1e-15)
    assert found["residue_s"][4] == pytest.approx((113 - 4 * n_div) / (n_div * ref_hz))


def test_phase_record_rejects_edges_outside_the_oscillator():
    with pytest.raises(MeasureError):
        step.phase_record(np.arange(10) * 1e-9, np.arange(20) * 8e-9, [0.0, 8e-9], [28] * 20, 28.0, 125e6)


def test_start_must_be_at_the_preset():
    check_start(0.6050, 0.6000)
    with pytest.raises(MeasureError):
        check_start(0.6150, 0.6000)
    with pytest.raises(MeasureError):
        check_start(0.5850, 0.6000)
    with pytest.raises(MeasureError):
        check_start(float("nan"), 0.6)


def test_sign_errors_count_each_wrong_run():
    assert sign_errors(0.036, -0.035) == 0
    assert sign_errors(-0.036, 0.035) == 2
    assert sign_errors(0.036, 0.035) == 1
    assert sign_errors(-0.036, -0.035) == 1
    assert sign_errors(0.0, -0.035) == 1
    with pytest.raises(MeasureError):
        sign_errors(float("nan"), -0.035)
    with pytest.raises(MeasureError):
        sign_errors("0.03", -0.035)
