import math

import numpy as np
import pytest

from model.linear import crossover, filter_impedance, open_loop
from model.params import default_typ
from tests.model_cases import linear_loop

N_DIV = 28.0


def second_order(icp_a, kvco, r1, c1, n_div):
    """Crossover of Icp Kvco (1 + s R1 C1) / (s^2 C1 N) from |G| = 1, a quadratic in w^2."""
    k = icp_a * kvco / (c1 * n_div)
    tau = r1 * c1
    # w^4 = k^2 (1 + w^2 tau^2)
    w2 = 0.5 * (k * k * tau * tau + math.sqrt(k ** 4 * tau ** 4 + 4 * k * k))
    w = math.sqrt(w2)
    return w / (2 * math.pi), math.degrees(math.atan(w * tau))


def test_second_order_loop_against_hand_computed_crossover():
    params = linear_loop()
    f_hand, margin_hand = second_order(300e-6, 100e6, params.r1_ohm, params.c1_f, N_DIV)
    f_model, margin_model = crossover(params, 3, 0.6, N_DIV)
    assert f_model == pytest.approx(f_hand, rel=1e-6)
    assert margin_model == pytest.approx(margin_hand, abs=1e-3)


def test_double_pump_current_misses_the_hand_computed_case():
    f_hand, margin_hand = second_order(300e-6, 100e6, 11.6e3, 29.7e-12, N_DIV)
    f_model, margin_model = crossover(linear_loop(icp_a=600e-6), 3, 0.6, N_DIV)
    assert f_model / f_hand > 1.5
    assert margin_model - margin_hand > 2


def test_delay_takes_its_phase_at_crossover():
    f_plain, margin_plain = crossover(linear_loop(), 3, 0.6, N_DIV)
    f_late, margin_late = crossover(linear_loop(delay_s=10e-9), 3, 0.6, N_DIV)
    assert f_late == pytest.approx(f_plain, rel=1e-9)
    assert margin_plain - margin_late == pytest.approx(360 * f_plain * 10e-9, rel=1e-6)


def test_full_filter_against_nodal_solution():
    params = default_typ()
    c_in = params.c2_f + params.pump_node_load_f
    c_ctrl = params.c3_f + params.vctrl_load_f
    for f_hz in (1e5, 2e6, 70e6):
        s = 2j * math.pi * f_hz
        g1, g3 = 1 / params.r1_ohm, 1 / params.r3_ohm
        admittance = np.array([[s * c_in + g1 + g3, -g1, -g3],
                               [-g1, g1 + s * params.c1_f, 0],
                               [-g3, 0, g3 + s * c_ctrl]])
        volts = np.linalg.solve(admittance, np.array([1.0, 0, 0]))
        assert filter_impedance(params, s) == pytest.approx(volts[2], rel=1e-9)


def test_local_slope_is_taken_at_the_lock_point():
    params = default_typ()
    middle = open_loop(params, 8, 0.6, N_DIV).kvco_hz_per_v
    edge = open_loop(params, 8, 0.3, N_DIV).kvco_hz_per_v
    assert middle == pytest.approx(113e6 * (3.52 / 3.52) ** 0, rel=0.1)
    assert edge < 0.7 * middle
    assert crossover(params, 8, 0.3, N_DIV)[0] < 0.75 * crossover(params, 8, 0.6, N_DIV)[0]
