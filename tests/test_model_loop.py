import dataclasses
import math

import numpy as np
import pytest
from scipy import signal
from scipy.linalg import expm

from kasdeg import mash
from model.loop import DIV_HIGH_PERIODS, Filter, Loop, Oscillator, interpolate
from model.params import default_typ, typical
from model.simulate import Case, cold_lock, phase_step, window_errors
from tests.model_cases import linear_loop


def test_filter_step_against_closed_form():
    # vctrl's branch is left open with a huge R3, so the pump node sees C2 beside R1 and C1
    current, start = 100e-6, 0.4
    params = linear_loop(c2_f=0.3e-12, c3_f=1e-12, r3_ohm=1e15)
    c1, c2, r1 = params.c1_f, params.c2_f, params.r1_ohm
    network = Filter(params)
    piece = network.start(False, [start] * 3, current)
    tau = r1 * c1 * c2 / (c1 + c2)
    for t in (0.1e-9, 3e-9, 50e-9, 2e-6):
        closed = start + current * t / (c1 + c2) + current * r1 * (c1 / (c1 + c2)) ** 2 * (1 - math.exp(-t / tau))
        assert network.state(piece, t)[0] == pytest.approx(closed, rel=1e-9, abs=1e-12)


def test_third_order_filter_against_matrix_exponential():
    params = default_typ()
    network = Filter(params)
    c = np.array(network.caps)
    g1, g3 = 1 / params.r1_ohm, 1 / params.r3_ohm
    conductance = np.array([[g1 + g3, -g1, -g3], [-g1, g1, 0], [-g3, 0, g3]])
    system = np.zeros((4, 4))
    system[:3, :3] = -conductance / c[:, None]
    system[0, 3] = 1 / c[0]
    state = [0.7, 0.5, 0.6]
    piece = network.start(False, state, -250e-6)
    for t in (0.2e-9, 4e-9, 100e-9):
        expected = expm(system * t) @ np.array(state + [-250e-6])
        assert network.state(piece, t) == pytest.approx(list(expected[:3]), abs=1e-9)


@pytest.mark.parametrize("preset", [False, True])
def test_vctrl_of_a_piece_against_matrix_exponential(preset):
    params = default_typ()
    network = Filter(params)
    c = np.array(network.caps)
    g1, g3, gp = 1 / params.r1_ohm, 1 / params.r3_ohm, 1 / params.preset_ohm if preset else 0.0
    conductance = np.array([[g1 + g3 + gp, -g1, -g3], [-g1, g1, 0], [-g3, 0, g3]])
    system = np.zeros((4, 4))
    system[:3, :3] = -conductance / c[:, None]
    system[0, 3] = 1 / c[0]
    state, current = [0.7, 0.5, 0.6], 180e-6
    piece = network.start(preset, state, current)
    for t in (0.0, 1e-15, 0.2e-9, 4e-9, 100e-9, 2e-6):
        expected = expm(system * t) @ np.array(state + [current])
        assert network.vctrl(piece, t) == pytest.approx(expected[2], abs=1e-9)


def test_interpolate_is_numpy_interp_to_the_bit():
    xs, ys = [0.0, 0.5, 1.0], [0.0, 2.0, 3.0]
    for x, expected in ((-1.0, 0.0), (0.0, 0.0), (0.25, 1.0), (0.5, 2.0), (0.75, 2.5), (1.0, 3.0), (2.0, 3.0)):
        assert interpolate(x, xs, ys) == expected
    params = typical()
    generator = np.random.default_rng(5)
    for x in generator.uniform(-0.1, 1.3, 2000).tolist() + list(params.pump_v):
        for table in (params.pump_up_a, params.pump_down_a):
            assert interpolate(x, params.pump_v, table) == float(np.interp(x, params.pump_v, table))


def test_oscillator_is_exact_at_its_points_and_monotonic_between():
    params = default_typ()
    oscillator = Oscillator(params.osc_v, params.osc_hz)
    for band in (0, 7, 15):
        for volts, freq in zip(params.osc_v, params.osc_hz[band]):
            assert oscillator.frequency(band, volts) == pytest.approx(freq, rel=1e-12)
        fine = np.linspace(-0.2, 1.4, 2001)
        curve = [oscillator.frequency(band, v) for v in fine]
        assert np.all(np.diff(curve) > 0)


def test_oscillator_interpolation_keeps_a_flat_step_flat():
    volts = [0.0, 0.2, 0.4, 0.6, 0.8, 1.0]
    freq = [3.4e9, 3.5e9, 3.5e9 + 1, 3.5e9 + 2, 3.6e9, 3.7e9]
    oscillator = Oscillator(volts, [freq])
    fine = np.linspace(0.2, 0.6, 401)
    # a spline through these points would overshoot above 3.5 GHz + 2 Hz
    assert max(oscillator.frequency(0, v) for v in fine) <= freq[3] + 1e-3


def test_divider_counts_its_modulus():
    params = default_typ()
    plant = Loop(params)
    plant.set_controls(osc_enable=True, band=5, preset=True, modulus=23)
    plant.set_controls(div_reset=False)
    rises = []
    while len(rises) < 6:
        t, kind = plant.advance()
        if kind == "fdiv_rise":
            rises.append(t)
    period = 23 / plant.frequency_hz()
    assert np.diff(rises) == pytest.approx([period] * 5, rel=1e-9)


def test_rest_at_the_search_point_runs_at_one_frequency():
    params = default_typ()
    plant = Loop(params, seed=3)
    plant.set_controls(osc_enable=True, band=5)
    start = plant.theta
    while plant.time_s < 1e-6:
        plant.advance()
    freq = plant.oscillator.frequency(5, params.search_point_v)
    assert plant.theta - start == pytest.approx(freq * plant.time_s, rel=1e-12)
    assert plant.state == pytest.approx([params.search_point_v] * 3, abs=1e-12)


def test_preset_pulls_the_filter_to_the_search_point():
    params = default_typ()
    network = Filter(params)
    c = np.array(network.caps)
    g1, g3, gp = 1 / params.r1_ohm, 1 / params.r3_ohm, 1 / params.preset_ohm
    system = np.zeros((4, 4))
    system[:3, :3] = -np.array([[g1 + g3 + gp, -g1, -g3], [-g1, g1, 0], [-g3, 0, g3]]) / c[:, None]
    system[0, 3] = 1 / c[0]
    plant = Loop(params)
    plant.state = [0.3, 0.25, 0.3]
    plant.set_controls(osc_enable=True, band=5)
    while plant.time_s < 200e-9:
        plant.advance()
    expected = expm(system * plant.time_s) @ np.array([0.3, 0.25, 0.3, params.search_point_v * gp])
    assert plant.state == pytest.approx(list(expected[:3]), abs=1e-9)
    assert plant.vctrl_v < params.search_point_v - 0.01


@pytest.mark.parametrize("word", [20, -20])
def test_dac_pulse_delivers_its_charge_and_phase(word):
    params = default_typ()
    plant = Loop(params)
    plant.state = [0.6] * 3
    plant.set_controls(osc_enable=True, band=7, preset=False, modulus=28, dac_word=word)
    plant.set_controls(div_reset=False)
    kind = None
    while kind != "fdiv_rise":
        rise, kind = plant.advance()
    state, freq = list(plant.state), plant.frequency_hz()
    current = word * plant.dac_unit_a * (params.icp_code + 1)
    width = params.dac_pulse_periods / freq
    while kind != "fdiv_fall":
        fall, kind = plant.advance()
    network = plant.filter
    charge = np.dot(plant.state, network.caps) - np.dot(state, network.caps)
    assert charge == pytest.approx(current * width, rel=1e-9)

    # the high half's length against a fine trapezoid of the filter's own solution
    pulse = network.start(False, state, current)
    after = network.start(False, network.state(pulse, width), 0.0)
    times = np.linspace(0.0, 3e-9, 30001)
    volts = [network.state(pulse, t)[2] if t < width else network.state(after, t - width)[2] for t in times]
    rate = np.array([plant.oscillator.frequency(7, v) for v in volts])
    phase = np.concatenate([[0.0], np.cumsum(np.diff(times) * 0.5 * (rate[1:] + rate[:-1]))])
    assert fall - rise == pytest.approx(float(np.interp(DIV_HIGH_PERIODS, phase, times)), abs=1e-18)


def lag_after_close(lag_s, window_s=0.9e-9):
    """pe_wide one reference cycle after the divider's first edge lands LAG_S after the reference."""
    params = dataclasses.replace(default_typ(), lock_window_s=window_s)
    band, volts = 7, 0.6
    probe = Loop(params)
    first = 5e-9 + params.release_periods(28) / probe.oscillator.frequency(band, volts)
    plant = Loop(params, ref_phase_s=first - lag_s)
    plant.state = [volts] * 3
    plant.set_controls(osc_enable=True, band=band, preset=False, pfd_enable=True, modulus=28)
    plant.release_delay_s = 5e-9
    plant.set_controls(div_reset=False)
    rises = 0
    while rises < 2:
        t, kind = plant.advance()
        rises += kind == "ref_rise"
    return plant.pe_wide


@pytest.mark.parametrize("lag_s, wide", [(2e-9, True), (0.3e-9, False), (-0.3e-9, False), (-2e-9, True)])
def test_lock_window_flag_sees_either_side(lag_s, wide):
    assert lag_after_close(lag_s) is wide


def analytic_step(params, kvco, n_div, step_s, times):
    """-step / (s (1 + G)) with G = Icp Kvco (1 + s t1) / (s^2 N P(s))."""
    icp = params.icp_at(0.6)
    c_in, c1, cv = params.c2_f + params.pump_node_load_f, params.c1_f, params.c3_f + params.vctrl_load_f
    t1, t3 = params.r1_ohm * c1, params.r3_ohm * cv
    p = np.polyadd(np.polyadd(c_in * np.polymul([t1, 1], [t3, 1]), c1 * np.array([t3, 1])), cv * np.array([t1, 1]))
    denominator_open = n_div * np.polymul([1, 0, 0], p)
    numerator = icp * kvco * np.array([t1, 1])
    closed = signal.lti(denominator_open, np.polyadd(denominator_open, numerator))
    _, response = signal.step(closed, T=times)
    return -step_s * response


@pytest.mark.parametrize("model_icp, close", [(75e-6, True), (150e-6, False)])
def test_phase_step_against_ideal_linear_loop(model_icp, close):
    kvco, n_div, step = 100e6, 28.0, 400e-12
    reference = linear_loop(icp_a=75e-6, kvco_hz_per_v=kvco, c2_f=0.3e-12, c3_f=1.7e-12, r3_ohm=1e3,
                            ref_hz=125e6)
    model = linear_loop(icp_a=model_icp, kvco_hz_per_v=kvco, c2_f=0.3e-12, c3_f=1.7e-12, r3_ohm=1e3,
                        ref_hz=125e6)
    record = phase_step(model, mash.channel_word(n_div), 0, 0.6, step, 4e-6, 5e-9)
    assert np.all(record["residue_s"] == 0)
    times = record["t_s"] - record["t_s"][0]
    expected = analytic_step(reference, kvco, n_div, step, times)
    worst = np.max(np.abs(record["phase_s"] - expected))
    assert bool(worst < 0.03 * step) is close


def test_phase_step_does_not_hang_on_the_release_delay():
    # the loop bench gives the model its settling run's release instead of a divider deck
    params = default_typ()
    word = mash.channel_word(28.2)
    held = 16 + mash.reset_state(word)[0]
    band = int(np.argmin([abs(np.interp(0.6, params.osc_v, curve) - 3.525e9) for curve in params.osc_hz]))
    vstart = float(np.interp(3.525e9, params.osc_hz[band], params.osc_v))
    records = []
    for periods in (19.5, 26.0):
        moved = dataclasses.replace(params, div_release_moduli=[held], div_release_periods=[periods])
        records.append(phase_step(moved, word, band, vstart, 400e-12, 1.5e-6, 5e-9))
    assert records[1]["t_s"][0] - records[0]["t_s"][0] == pytest.approx(6.5 / 3.525e9, rel=0.01)
    assert np.allclose(records[0]["phase_s"], records[1]["phase_s"], rtol=0, atol=1e-15)
    assert records[0]["phase_s"][0] == pytest.approx(-400e-12, rel=0.01)


def test_cancellation_word_lowers_the_ripple():
    params = default_typ()
    word = mash.channel_word(28.2037)
    sequence = mash.sequence(word, 1000)
    ripple = {}
    for sign in (0, -1):
        plant = Loop(params)
        plant.set_controls(osc_enable=True, band=7, preset=True, modulus=28)
        edges, residues, samples, released = 0, [0], [], False
        while plant.time_s < 3e-6:
            t, kind = plant.advance()
            if kind == "ref_rise" and not released and t > 100e-9:
                plant.set_controls(preset=False, div_reset=False)
                released = True
            elif kind == "ref_fall" and released and not plant.controls["pfd_enable"]:
                plant.set_controls(pfd_enable=True)
            elif kind == "fdiv_rise":
                bits, residue = sequence[edges]
                edges += 1
                plant.set_controls(modulus=16 + bits, dac_word=sign * residues[-1])
                residues.append(residue)
            elif kind == "ref_fall" and t > 2e-6:
                samples.append(plant.vctrl_v)
        ripple[sign] = np.std(np.diff(samples))
    assert ripple[-1] < 0.1 * ripple[0]


@pytest.mark.parametrize("n_div, phase_s, seed, lock_us, band, error_ppm", [
    (27.7, 0.0, 2, 11.408, 8, 0.257154),
    (28.0, 1e-9, 3, 11.561, 7, -0.376770),
])
def test_typical_cold_lock_keeps_its_figures(n_div, phase_s, seed, lock_us, band, error_ppm):
    # figures of the edge loop before its run time was cut, at the same seeds
    result = cold_lock(typical(), mash.channel_word(n_div), ref_phase_s=phase_s, seed=seed)
    assert result["lock_s"] * 1e6 == pytest.approx(lock_us, abs=1e-9)
    assert result["band"] == band
    assert result["error_ppm"] == pytest.approx(error_ppm, abs=1e-6)


def test_typical_window_errors_keep_their_figures():
    # to 1e-9, because the loop's shortcuts would move these in their eighth digit
    windows = [250e-9, 500e-9, 1000e-9, 1500e-9]
    errors = window_errors(typical(), mash.channel_word(28.2037), windows, seed=1)
    expected = [-0.5920101270318057, 0.6138653760867641, 0.2350096008907343, -0.06162357668593188]
    assert [errors[window] for window in windows] == pytest.approx(expected, rel=1e-9)


def test_shortcuts_keep_the_cold_lock():
    params, word = typical(), mash.channel_word(28.4)
    runs = {}
    for shortcuts in (True, False):
        case = Case(params, word, ref_phase_s=3e-9, seed=4, shortcuts=shortcuts)
        case.run(40e-6, locked_cycles=32)
        runs[shortcuts] = case
    assert runs[True].settle(0.0) == runs[False].settle(0.0) is not None
    assert runs[True].band == runs[False].band
    assert runs[True].times == runs[False].times
    assert runs[True].theta == pytest.approx(runs[False].theta, rel=0, abs=1e-6)


def test_bad_controls_raise():
    plant = Loop(default_typ())
    with pytest.raises(ValueError):
        plant.set_controls(band=16)
    with pytest.raises(ValueError):
        plant.set_controls(modulus=15)
    with pytest.raises(ValueError):
        plant.set_controls(dac_word=65)
    with pytest.raises(KeyError):
        plant.set_controls(bandd=3)
