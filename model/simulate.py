"""Model runs: the phase step of the settling run, cold lock and relock with the logic's copy."""

import dataclasses

import numpy as np

from kasdeg import mash
from model.loop import Loop

PLANT_KEYS = ("osc_enable", "band", "preset", "pfd_enable", "div_reset", "modulus", "dac_word", "icp_code")


def scaled(params, gain_scale=1.0, c1_scale=1.0):
    """A copy with the pump (and so the DAC) scaled by GAIN_SCALE and C1 by C1_SCALE."""
    return dataclasses.replace(
        params,
        pump_up_a=[value * gain_scale for value in params.pump_up_a],
        pump_down_a=[value * gain_scale for value in params.pump_down_a],
        c1_f=params.c1_f * c1_scale,
        source=f"{params.source}, pump x {gain_scale:g}, C1 x {c1_scale:g}")


def phase_step(params, chan_word, band, vctrl_start_v, phase_error_s, duration_s, release_s,
               gain_scale=1.0, c1_scale=1.0):
    """Output phase error after loop close, as the settling run starts.

    Every filter node starts at VCTRL_START_V with the detector enabled and the DAC at zero. The
    divider leaves reset at RELEASE_S with the integer part loaded, and the reference's first edge
    comes PHASE_ERROR_S before the divider's first edge.

    Both records are sampled at the reference's rising edges t_j (j from 0) and given in seconds of
    the output, 1 / (N f_ref) a cycle. The phase is (theta(t_j) - theta_0 - j N), where theta is the
    oscillator's phase in cycles and theta_0 its value at the divider's first edge, so it starts
    at minus the step and settles to the residue's mean. The residue is (sum of the first j division
    moduli - j N). The divider's edge j lags the reference by the residue less the phase, so a
    record of divider edges gives the output's phase once the residue is taken off.
    """
    params = scaled(params, gain_scale, c1_scale)
    n_div = chan_word / (1 << mash.FRACTION_BITS)
    held = 16 + mash.reset_state(chan_word)[0]
    sequence = mash.sequence(chan_word, int(duration_s * params.ref_hz * 1.2) + 16)

    # first divider edge with vctrl still at its start
    probe = Loop(params)
    first_edge = release_s + params.release_periods(held) / probe.oscillator.frequency(band, vctrl_start_v)
    ref_first = first_edge - phase_error_s
    if ref_first <= release_s:
        raise ValueError("the reference's first edge must come after the divider's release")

    plant = Loop(params, ref_phase_s=ref_first)
    plant.state = [vctrl_start_v] * 3
    plant.set_controls(osc_enable=True, band=band, preset=False, pfd_enable=True, div_reset=True,
                       modulus=held, dac_word=0, icp_code=2)
    plant.release_delay_s = release_s
    plant.set_controls(div_reset=False)
    edges = 0
    theta_first = None
    moduli = []
    times, theta = [], []
    stop = ref_first + duration_s
    while plant.time_s < stop:
        t, kind = plant.advance()
        if kind == "fdiv_rise":
            if theta_first is None:
                theta_first = plant.theta
            moduli.append(plant.cycle_modulus)
            plant.set_controls(modulus=16 + sequence[edges][0])
            edges += 1
        elif kind == "ref_rise":
            times.append(t)
            theta.append(plant.theta)

    if theta_first is None:
        raise RuntimeError("the divider gave no edge")
    times = np.array(times)
    count = np.arange(times.size)
    phase = (np.array(theta) - theta_first - count * n_div) / (n_div * params.ref_hz)
    totals = np.concatenate([[0], np.cumsum(moduli)])
    if totals.size < times.size:
        raise RuntimeError("fewer divider edges than reference edges")
    residue = (totals[:times.size] - count * n_div) / (n_div * params.ref_hz)
    return {"t_s": times, "phase_s": phase, "residue_s": residue}
