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

    plant = Loop(params, ref_phase_s=ref_first, shortcuts=False)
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


SETTLE_PPM = 10.0
# a 16-cycle window of a settled loop peaks at 10 ppm from the modulator residual alone (slow, band
# 1), so 10 ppm is read over 32 cycles, where the same record peaks at 4.8 ppm
WINDOW_CYCLES = 32
CLOSE, LOCK_WAIT, LOCKED = 3, 4, 5
SETTLE_STEP_S = 0.5e-6


def settle_time(times, theta, n_div, start_s, tolerance_ppm=SETTLE_PPM, window=WINDOW_CYCLES):
    """Time from START_S to the end of the first frequency window after which every window holds.

    The frequency of a window is its oscillator phase over WINDOW reference cycles, so the
    modulator's cycle-to-cycle swing is averaged out as a counter would. Returns None when the
    last window misses, because then the run never settled.
    """
    times = np.asarray(times, dtype=float)
    theta = np.asarray(theta, dtype=float)
    if times.size != theta.size:
        raise ValueError("times and phases differ in length")
    keep = times >= start_s
    times, theta = times[keep], theta[keep]
    if times.size < 2 * window:
        raise ValueError("the record holds fewer than two frequency windows")
    error_ppm = ((theta[window:] - theta[:-window]) / (window * n_div) - 1.0) * 1e6
    bad = np.nonzero(np.abs(error_ppm) > tolerance_ppm)[0]
    if bad.size == 0:
        return float(times[window] - start_s)
    if bad[-1] == error_ppm.size - 1:
        return None
    return float(times[bad[-1] + 1 + window] - start_s)


class Case:
    """The plant and the logic's copy stepped together, edge by edge."""

    def __init__(self, params, chan_word, ref_phase_s=0.0, seed=1, registers=None, shortcuts=True):
        from model.control import Control
        self.params = params
        self.plant = Loop(params, ref_phase_s=ref_phase_s, seed=seed, shortcuts=shortcuts)
        self.control = Control(registers)
        self.chan_word = chan_word
        self.control.set_inputs(enable=True, chan_word=chan_word)
        self.times, self.theta, self.vctrl, self.band, self.state = [], [], [], [], []
        self.lol_seen = False
        self.locked_cycles = 0
        self.close_delay_s = 0.0

    @property
    def n_div(self):
        return self.chan_word / (1 << mash.FRACTION_BITS)

    def hop(self, chan_word):
        self.chan_word = chan_word
        self.control.set_inputs(chan_word=chan_word)
        self.locked_cycles = 0

    def run(self, stop_s, locked_cycles=None):
        """Run to STOP_S, or until the logic has shown lock for LOCKED_CYCLES reference cycles."""
        plant, control = self.plant, self.control
        while plant.time_s < stop_s:
            t, kind = plant.advance()
            if kind == "fdiv_fall":
                # no flop of the logic takes this edge
                continue
            control.set_inputs(pe_wide=plant.pe_wide, vc_lo=plant.vc_lo, vc_hi=plant.vc_hi)
            control.clock(kind)
            outputs = control.outputs()
            plant.release_delay_s = self.close_delay_s if outputs["state"] in (CLOSE, LOCK_WAIT) else 0.0
            controls = {key: outputs[key] for key in PLANT_KEYS}
            if controls != plant.controls:
                plant.set_controls(**controls)
            if kind == "ref_rise":
                self.times.append(t)
                self.theta.append(plant.theta)
                self.vctrl.append(plant.vctrl_v)
                self.band.append(outputs["band"])
                self.state.append(outputs["state"])
                self.lol_seen |= bool(outputs["lol"])
                self.locked_cycles = self.locked_cycles + 1 if outputs["state"] == LOCKED else 0
                if locked_cycles is not None and self.locked_cycles >= locked_cycles:
                    return True
        return False

    def settle(self, start_s):
        return settle_time(self.times, self.theta, self.n_div, start_s)

    def band_units(self, band):
        """The logic's latency-corrected 256-cycle count of BAND, in channel-word units of 2^16."""
        control = self.control
        for index in range(3):
            if band + 1 == control.base + index and control.counted[index]:
                return 16 * control.counts[index] + control._field(0x5, 0, 6) - 8
        return None


def cold_lock(params, chan_word, ref_phase_s=0.0, seed=1, stop_s=40e-6, close_delay_s=0.0):
    """Enable at time zero to 10 ppm of the channel, band search included.

    CLOSE_DELAY_S holds back the divider's release at loop close, which moves the phase at which the
    loop closes. The run goes on past the logic's lock until the output has settled, because lock can
    be shown while the frequency still drifts by more than 10 ppm.
    """
    case = Case(params, chan_word, ref_phase_s=ref_phase_s, seed=seed)
    case.close_delay_s = close_delay_s
    case.run(stop_s, locked_cycles=32)
    settled = case.settle(0.0)
    while settled is None and case.plant.time_s < stop_s:
        case.run(min(case.plant.time_s + SETTLE_STEP_S, stop_s))
        settled = case.settle(0.0)
    return {"lock_s": settled, "band": case.band[-1], "vctrl_v": case.vctrl[-1], "lol": case.lol_seen,
            "locked": case.state[-1] == LOCKED,
            "error_ppm": float(((case.theta[-1] - case.theta[-1 - WINDOW_CYCLES]) / (WINDOW_CYCLES * case.n_div)
                                - 1.0) * 1e6),
            "case": case}


STEP_WORD = round(20e6 / 125e6 * (1 << mash.FRACTION_BITS))
HOP_SETTLE_S = 2.5e-6
HOP_RUN_S = 4e-6


def relock(params, band, seed=1, n_range=(27.6, 28.8)):
    """20 MHz hops that end at both edges of the hop window of BAND, with the sequencer acting.

    The loop first locks cold at the band's own count, then moves to 20 MHz inside each edge and
    settles, and then hops to the edge. A direction whose start or end lies outside N_RANGE is
    left out. Returns the relock time of each direction and whether loss of lock was raised; None
    for a band the search did not keep.
    """
    unit = 1 << 16
    centre = Loop(params).oscillator.frequency(band, params.search_point_v)
    word = round(centre / params.ref_hz * (1 << mash.FRACTION_BITS))
    case = Case(params, word, seed=seed)
    if not case.run(40e-6, locked_cycles=32) or case.band[-1] != band:
        return None
    units = case.band_units(band)
    window = case.control._field(0x1, 0, 8)
    if units is None:
        return None
    result = {}
    low, high = (round(n * (1 << mash.FRACTION_BITS)) for n in n_range)
    for name, edge in (("up", units + window), ("down", units - window)):
        target = edge * unit + unit // 2
        start = target - STEP_WORD if name == "up" else target + STEP_WORD
        if not (low <= start <= high and low <= target <= high):
            continue
        case.hop(start)
        case.run(case.plant.time_s + HOP_SETTLE_S)
        before = case.lol_seen
        hop_time = case.plant.time_s
        case.hop(target)
        case.run(hop_time + HOP_RUN_S)
        result[name] = {"relock_s": case.settle(hop_time), "lol": case.lol_seen and not before,
                        "band": case.band[-1], "vctrl_v": case.vctrl[-1],
                        "n_div": target / (1 << mash.FRACTION_BITS)}
    return result


def window_errors(params, chan_word, windows_s, seed=1, registers=None):
    """Frequency error in ppm of a least-squares phase fit over each window, from the logic's lock."""
    case = Case(params, chan_word, seed=seed, registers=registers, shortcuts=False)
    if not case.run(40e-6, locked_cycles=1):
        raise RuntimeError("the loop did not lock")
    start = case.plant.time_s
    case.run(start + max(windows_s))
    times = np.array(case.times)
    theta = np.array(case.theta)
    errors = {}
    for window in windows_s:
        inside = (times >= start) & (times <= start + window)
        slope = np.polyfit(times[inside] - start, theta[inside], 1)[0]
        errors[window] = (slope / (case.n_div * params.ref_hz) - 1.0) * 1e6
    return errors
