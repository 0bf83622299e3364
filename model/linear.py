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


def open_loop(params, band, vctrl_v, n_div, icp_code=2, gain_scale=1.0, c1_scale=1.0, oscillator=None):
    oscillator = oscillator or Oscillator(params.osc_v, params.osc_hz)
    kvco = oscillator.slope(band, vctrl_v)
    icp = params.icp_at(vctrl_v, icp_code) * gain_scale
    delay = loop_delay_s(params)

    def gain(f_hz):
        s = 2j * np.pi * np.asarray(f_hz, dtype=float)
        return icp * kvco * filter_impedance(params, s, c1_scale) / (s * n_div) * np.exp(-s * delay)

    gain.kvco_hz_per_v = kvco
    gain.icp_a = icp
    return gain


def crossover(params, band, vctrl_v, n_div, icp_code=2, gain_scale=1.0, c1_scale=1.0, oscillator=None):
    """Unity-gain frequency and phase margin of the open loop."""
    gain = open_loop(params, band, vctrl_v, n_div, icp_code, gain_scale, c1_scale, oscillator)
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


def lock_voltage(oscillator, band, freq_hz, low_v=0.0, high_v=1.2):
    """Control voltage at which BAND runs at FREQ_HZ, or None outside LOW_V to HIGH_V."""
    below = oscillator.frequency(band, low_v) - freq_hz
    above = oscillator.frequency(band, high_v) - freq_hz
    if below > 0 or above < 0:
        return None
    return brentq(lambda volts: oscillator.frequency(band, volts) - freq_hz, low_v, high_v, xtol=1e-9)


def lock_points(params, channels_hz, window_hz, count_error_hz):
    """(band, channel) pairs the loop can lock at: the bands the search can keep for each channel,
    and every band whose hop window, widened by the count's error, holds it."""
    oscillator = Oscillator(params.osc_v, params.osc_hz)
    bands = params.measured_bands
    centres = {band: oscillator.frequency(band, params.search_point_v) for band in bands}
    points = set()
    for freq in channels_hz:
        distance = {band: abs(centres[band] - freq) for band in bands}
        nearest = min(distance.values())
        for band in bands:
            if distance[band] <= nearest + 2 * count_error_hz or distance[band] <= window_hz + count_error_hz:
                points.add((band, float(freq)))
    return sorted(points)


def sweep(params, points, icp_code=2):
    """Crossover and margin at each lock point, with its band's local slope; unreachable points apart."""
    oscillator = Oscillator(params.osc_v, params.osc_hz)
    found, unreachable = [], []
    for band, freq in points:
        volts = lock_voltage(oscillator, band, freq)
        if volts is None:
            unreachable.append((band, freq))
            continue
        n_div = freq / params.ref_hz
        bandwidth, margin = crossover(params, band, volts, n_div, icp_code, oscillator=oscillator)
        found.append({"band": band, "freq_hz": freq, "vctrl_v": volts, "n_div": n_div,
                      "bandwidth_hz": bandwidth, "margin_deg": margin})
    return found, unreachable


def extremes(found):
    """The lock points of lowest and highest bandwidth and of lowest margin."""
    if not found:
        raise ValueError("no lock point")
    return {"lowest": min(found, key=lambda point: point["bandwidth_hz"]),
            "highest": max(found, key=lambda point: point["bandwidth_hz"]),
            "margin": min(found, key=lambda point: point["margin_deg"])}
