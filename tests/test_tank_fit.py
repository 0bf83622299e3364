import math
import re

import numpy as np
import pytest

from model import fit
from model.fit import BANDS, FitError, Tank, TankFit

FREQS = np.linspace(*fit.TANK_FREQUENCIES[:2], fit.TANK_FREQUENCIES[2])
VOLTS = fit.TANK_GRID[0] + fit.TANK_GRID[1] * np.arange(fit.TANK_GRID[2])
STEPS = np.array([18e-15, 33e-15, 66e-15, 120e-15])
INDUCTANCE = 2.4e-9
GAIN = 0.2
SWING = np.array([[1.0, 1.1, 1.2], [1.15, 1.25, 1.35], [1.3, 1.4, 1.45]])


def bank_table(steps=STEPS):
    codes = np.arange(BANDS)
    bank = 720e-15 + np.array([sum(steps[bit] for bit in range(4) if code >> bit & 1) for code in codes])
    # an active cell whose susceptance falls like an inductor's
    return bank[:, None] - 1.0 / ((2 * np.pi * FREQS[None, :]) ** 2 * 40e-9)


def varactor_table(sign=1.0):
    shape = 150e-15 - 60e-15 * (1 + np.tanh((VOLTS - 0.55) / 0.3)) / 2 + 8e-15 * np.maximum(VOLTS - 1.0, 0) ** 2
    shape = shape if sign > 0 else shape[::-1]
    return shape[:, None] + 1e-15 * (FREQS[None, :] / 3.5e9 - 1)


def synthetic(steps=STEPS, sign=1.0):
    return Tank(FREQS, bank_table(steps), VOLTS, varactor_table(sign))


def truth(tank=None):
    tank = tank or synthetic()
    bands, levels = fit.TANK_FIT
    places = [tank.bank_c(band, TankFit.REFERENCE_HZ) for band in bands]
    # fixed capacitance: the coil's 22 fF and a swing-dependent part that grows with the band
    extra = [22e-15 + 1e-17 * (place - places[0]) * 1e15 for place in places]
    return TankFit(tank, bands, levels, SWING, INDUCTANCE, GAIN, extra)


def points(model):
    bands, levels = fit.TANK_FIT
    return [(band, level, model.frequency(band, level), SWING[i, j])
            for i, band in enumerate(bands) for j, level in enumerate(levels)]


def held(model):
    return [(band, level, model.frequency(band, level)) for band, levels in fit.TANK_HELD for level in levels]


def test_describing_average_of_a_constant_and_a_square():
    nodes, weights = fit.describing_nodes()
    assert weights.sum() == pytest.approx(1.0, rel=1e-12)
    # (1 / pi) integral of (a cos)^2 sin^2 over a cycle is a^2 / 4
    assert np.dot(weights, (0.3 * nodes) ** 2) == pytest.approx(0.09 / 4, rel=1e-9)


def test_trap_read_undoes_the_correction():
    for hz in (3.2e9, 3.9e9):
        read = fit.trap_read(hz, 5.6e-12)
        assert read < hz
        assert fit.trap_corrected(read, 5.6e-12) == pytest.approx(hz, rel=1e-12)


def test_equation_of_a_plain_tank():
    tank = synthetic()
    model = TankFit(tank, fit.TANK_FIT[0], fit.TANK_FIT[1], SWING, INDUCTANCE, 0.0, [0.0] * 3)
    hz = model.frequency(5, 0.4)
    assert hz == pytest.approx(1 / (2 * math.pi * math.sqrt(INDUCTANCE * tank.capacitance(5, 0.4, hz))), rel=1e-9)


def test_known_tank_comes_back():
    model = truth()
    fitted = fit.fit_tank(synthetic(), points(model))
    assert fitted.inductance == pytest.approx(INDUCTANCE, rel=1e-3)
    assert fitted.gain == pytest.approx(GAIN, rel=1e-2)
    assert fitted.residual_ppm < 0.1
    for band in range(BANDS):
        for volts in fit.OSC_POINTS:
            assert fitted.frequency(band, volts) == pytest.approx(model.frequency(band, volts), rel=0.5e-6)
    checks = fit.held_out_errors(fitted, held(model))
    assert abs(checks["osc_fit_error_ppm"]) < 0.5
    assert abs(checks["osc_fit_slope_error_pct"]) < 0.01
    fit.judge_held_out(checks)


@pytest.mark.parametrize("bit", [0, 1, 2])
def test_doubled_bank_step_is_caught_by_the_held_out_runs(bit):
    model = truth()
    steps = STEPS.copy()
    steps[bit] *= 2
    fitted = fit.fit_tank(synthetic(steps), points(model))
    checks = fit.held_out_errors(fitted, held(model))
    assert abs(checks["osc_fit_error_ppm"]) > fit.TANK_LIMIT_PPM
    with pytest.raises(FitError, match="misses the held-out runs"):
        fit.judge_held_out(checks)


def test_swapped_varactor_slope_is_refused():
    with pytest.raises(FitError, match="does not fall"):
        synthetic(sign=-1.0)


def test_bank_bit_that_takes_capacitance_away_is_refused():
    steps = STEPS.copy()
    steps[1] = -steps[1]
    with pytest.raises(FitError, match="bank bit 1"):
        synthetic(steps)


def test_held_out_worst_is_picked_in_either_order():
    model = truth()
    exact = held(model)
    for index, factor in ((0, 1 + 40e-6), (3, 1 - 60e-6)):
        moved = list(exact)
        band, level, hz = moved[index]
        moved[index] = (band, level, hz / factor)
        checks = fit.held_out_errors(model, moved)
        assert checks["osc_fit_error_ppm"] == pytest.approx((factor - 1) * 1e6, rel=1e-3)
        assert (checks["osc_fit_error_band"], checks["osc_fit_error_vctrl_v"]) == (band, level)
        assert checks["osc_fit_slope_error_band"] == band


def test_slope_error_of_a_held_pair():
    model = truth()
    exact = held(model)
    (band, low, low_hz), (_, high, high_hz) = exact[:2]
    # the measured slope twice the model's
    moved = [(band, low, low_hz), (band, high, high_hz + (high_hz - low_hz))] + exact[2:]
    checks = fit.held_out_errors(model, moved)
    assert checks["osc_fit_slope_error_pct"] == pytest.approx(-50, rel=1e-3)


def test_held_points_must_pair_within_a_band():
    model = truth()
    exact = held(model)
    with pytest.raises(FitError, match="pairs"):
        fit.held_out_errors(model, [exact[0], exact[2]])


def test_fit_wants_three_bands_at_three_levels():
    with pytest.raises(FitError, match="three bands"):
        fit.fit_tank(synthetic(), points(truth())[:8])


def write_ac(path, tank, rows=None):
    lines = []
    for table in (tank.bank, tank.varactor):
        for row in table:
            lines += [f"{hz:.10e} {value:.10e}" for hz, value in zip(FREQS, row)]
    path.write_text("\n".join(lines[:rows]) + "\n")


def test_ac_output_reads_back(tmp_path):
    tank = synthetic()
    write_ac(tmp_path / "tank_ac.txt", tank)
    back = fit.tank_from_ac(tmp_path / "tank_ac.txt", BANDS + fit.TANK_GRID[2])
    assert back.capacitance(7, 0.52, 3.4e9) == pytest.approx(tank.capacitance(7, 0.52, 3.4e9), rel=1e-9)


def test_missing_ac_output_fails(tmp_path):
    with pytest.raises(FitError):
        fit.tank_from_ac(tmp_path / "tank_ac.txt", BANDS + fit.TANK_GRID[2])


def test_short_ac_output_fails(tmp_path):
    write_ac(tmp_path / "tank_ac.txt", synthetic(), rows=-1)
    with pytest.raises(FitError, match="expected"):
        fit.tank_from_ac(tmp_path / "tank_ac.txt", BANDS + fit.TANK_GRID[2])


def test_garbled_ac_output_fails(tmp_path):
    write_ac(tmp_path / "tank_ac.txt", synthetic())
    text = (tmp_path / "tank_ac.txt").read_text().replace("e-13", "e-1x", 1)
    (tmp_path / "tank_ac.txt").write_text(text)
    with pytest.raises(FitError):
        fit.tank_from_ac(tmp_path / "tank_ac.txt", BANDS + fit.TANK_GRID[2])


def test_not_finite_ac_figure_fails(tmp_path):
    write_ac(tmp_path / "tank_ac.txt", synthetic())
    lines = (tmp_path / "tank_ac.txt").read_text().splitlines()
    lines[30] = lines[30].split()[0] + " nan"
    (tmp_path / "tank_ac.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(FitError, match="not finite"):
        fit.tank_from_ac(tmp_path / "tank_ac.txt", BANDS + fit.TANK_GRID[2])


@pytest.mark.parametrize("printed", [None, BANDS + fit.TANK_GRID[2] - 1])
def test_ac_deck_that_stopped_early_fails(tmp_path, printed):
    write_ac(tmp_path / "tank_ac.txt", synthetic())
    with pytest.raises(FitError, match="points"):
        fit.tank_from_ac(tmp_path / "tank_ac.txt", printed)


def test_frequency_outside_the_ac_sweep_fails():
    with pytest.raises(FitError, match="outside"):
        synthetic().bank_c(0, 4.5e9)


def test_ac_deck_has_one_param_for_every_override():
    text = (fit.ROOT / "benches" / "model" / "tank_ac.sp").read_text()
    for key in ("vbank", "bandv", "vlow", "vstep", "vcount", "fstart", "fstop", "fcount"):
        assert len(re.findall(rf"^\.param {key} = \S+$", text, re.MULTILINE)) == 1, key
    assert not re.search(r"^\.tran", text, re.MULTILINE)


def test_stepped_deck_takes_fewer_levels(monkeypatch, tmp_path):
    written = {}

    class Stub:
        folder = tmp_path

        def simulate(self, deck, params=None, name=None):
            written.update(params)
            time = np.arange(0, 200e-9, 5.6e-12)
            wave = np.sin(2 * np.pi * 3.5e9 * time)
            np.savetxt(tmp_path / "waves.txt", np.column_stack([time, wave]))
            return "\n".join(f"vctrl_load_ff_{k} = 100" for k in range(1, 9))

    readings, loads = fit.oscillator_run(Stub(), 8, [0.1, 0.6, 1.1], 55e-9, [50e-9, 35e-9])
    assert written["tstop"] == "140n" and written["hold2"] == "50n" and written["hold3"] == "35n"
    assert [written[f"v{k}"] for k in range(1, 9)] == ["0.1", "0.6", "1.1"] + [f"{v:g}" for v in fit.OSC_POINTS[3:]]
    assert len(readings) == 3 and readings[0]["hz"] == pytest.approx(3.5e9, rel=1e-6)
    assert readings[0]["swing"] == pytest.approx(2.0, rel=1e-3)
    assert loads == pytest.approx([100e-15] * 8)
