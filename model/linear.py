"""Continuous-time open-loop gain of the locked loop at one lock point."""

import math

import numpy as np
from scipy.optimize import brentq

from model.loop import Oscillator

LOWEST_HZ = 1e3
HIGHEST_HZ = 1e9


def filter_impedance(params, s, c1_scale=1.0):
    """vctrl over the pump's output current, the wiring and varactor loads included."""
    c_in = params.c2_f + params.pump_node_load_f
    c_ctrl = params.c3_f + params.vctrl_load_f
    zero_branch = 1.0 / (params.r1_ohm + 1.0 / (s * params.c1_f * c1_scale))
    pole_branch = 1.0 / (params.r3_ohm + 1.0 / (s * c_ctrl))
    z_in = 1.0 / (s * c_in + zero_branch + pole_branch)
    return z_in / (1.0 + s * params.r3_ohm * c_ctrl)


def loop_delay_s(params):
    """Half a reference period of sampling delay and the divider's own delay."""
    return 0.5 / params.ref_hz + params.div_delay_s


def open_loop(params, band, vctrl_v, n_div, icp_code=2, gain_scale=1.0, c1_scale=1.0):
    kvco = Oscillator(params.osc_v, params.osc_hz).slope(band, vctrl_v)
    icp = params.icp_at(vctrl_v, icp_code) * gain_scale
    delay = loop_delay_s(params)

    def gain(f_hz):
        s = 2j * np.pi * np.asarray(f_hz, dtype=float)
        return icp * kvco * filter_impedance(params, s, c1_scale) / (s * n_div) * np.exp(-s * delay)

    gain.kvco_hz_per_v = kvco
    gain.icp_a = icp
    return gain


def crossover(params, band, vctrl_v, n_div, icp_code=2, gain_scale=1.0, c1_scale=1.0):
    """Unity-gain frequency and phase margin of the open loop."""
    gain = open_loop(params, band, vctrl_v, n_div, icp_code, gain_scale, c1_scale)
    if gain.kvco_hz_per_v <= 0:
        raise ValueError(f"band {band} has no positive slope at {vctrl_v} V")

    def excess(log_f):
        return math.log(abs(gain(10 ** log_f)))

    low, high = math.log10(LOWEST_HZ), math.log10(HIGHEST_HZ)
    if excess(low) <= 0 or excess(high) >= 0:
        raise ValueError("the open loop does not cross unity between 1 kHz and 1 GHz")
    crossing = 10 ** brentq(excess, low, high, xtol=1e-12)
    phase = math.degrees(np.angle(gain(crossing)))
    # the loop is type II, so the phase near crossover lies between -90 and -270 degrees
    while phase > 0:
        phase -= 360
    while phase <= -360:
        phase += 360
    return float(crossing), float(180 + phase)
