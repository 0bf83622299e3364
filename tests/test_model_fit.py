import re

import numpy as np
import pytest

from kasdeg.measure import MeasureError
from model import fit
from model.fit import ENVELOPE_BAND, FREQUENCY_BAND, FitError, hold_reading, settled
from model.params import Params

STEP = 5.6e-12
FREQ = 3.5e9


def tone(stop, swing, freq=FREQ, phase=None):
    """A differential swing SWING(t) peak to peak at FREQ (or with the phase PHASE(t) in cycles)."""
    time = np.linspace(0.0, stop, round(stop / STEP) + 1)
    cycles = freq * time if phase is None else phase(time)
    return time, 0.5 * swing(time) * np.sin(2 * np.pi * cycles)


def ring(amplitude, period, decay, phase=0.0):
    return lambda t: 1.2 * (1 + amplitude * np.exp(-t / decay) * np.cos(2 * np.pi * t / period + phase))


def two_quarters(time, value, stop):
    """The earlier settling test: peak-to-peak of the third and fourth quarters within 2%."""
    early = np.ptp(value[(time >= 0.5 * stop) & (time < 0.75 * stop)])
    late = np.ptp(value[time >= 0.75 * stop])
    return abs(late / early - 1) <= 0.02


# reading of one hold

def test_settled_tone_reads_its_frequency_and_passes():
    time, value = tone(60e-9, lambda t: np.full_like(t, 1.2))
    reading = hold_reading(time, value, 49e-9, 60e-9)
    assert reading["hz"] == pytest.approx(FREQ, rel=1e-6)
    assert reading["envelope"] < 1e-4 and reading["frequency"] < 5e-6
    assert settled(reading)


def test_frequency_is_read_over_the_window_only():
    time, value = tone(60e-9, lambda t: np.full_like(t, 1.2), phase=lambda t: FREQ * t + np.where(
        t > 30e-9, 0.1 * FREQ * (t - 30e-9), 0.0))
    assert hold_reading(time, value, 10e-9, 29e-9)["hz"] == pytest.approx(FREQ, rel=1e-6)
    assert hold_reading(time, value, 40e-9, 60e-9)["hz"] == pytest.approx(1.1 * FREQ, rel=1e-6)


@pytest.mark.parametrize("sign", [1, -1])
def test_swing_ramp_gives_half_its_rise_in_either_direction(sign):
    # 2% over the window is 1% either side of the mean
    time, value = tone(60e-9, lambda t: 1.2 * (1 + sign * 0.02 * (t - 49e-9) / 11e-9))
    reading = hold_reading(time, value, 49e-9, 60e-9)
    assert reading["envelope"] == pytest.approx(0.01, rel=0.1)
    assert reading["frequency"] < 5e-6
    assert not settled(reading)


@pytest.mark.parametrize("sign", [1, -1])
def test_frequency_creep_gives_half_its_rise_in_either_direction(sign):
    # 200 ppm of creep over the window
    rate = sign * 200e-6 / 11e-9
    time, value = tone(60e-9, lambda t: np.full_like(t, 1.2),
                       phase=lambda t: FREQ * (t + 0.5 * rate * (t - 49e-9) ** 2 * (t > 49e-9)))
    reading = hold_reading(time, value, 49e-9, 60e-9)
    assert reading["frequency"] == pytest.approx(100e-6, rel=0.15)
    assert reading["envelope"] < 1e-4
    assert not settled(reading)


def test_decaying_ring_passes_the_two_quarter_test_and_fails_the_band():
    # ring of 3% at 15 ns, a quarter of the run, so both quarters hold one crest
    time, value = tone(60e-9, ring(0.03, 15e-9, 200e-9))
    assert two_quarters(time, value, 60e-9)
    reading = hold_reading(time, value, 49e-9, 60e-9)
    assert reading["envelope"] > 2 * ENVELOPE_BAND
    assert not settled(reading)


@pytest.mark.parametrize("phase", np.linspace(0, 2 * np.pi, 8, endpoint=False))
def test_ring_twice_the_band_fails_at_every_phase(phase):
    # a window of half the ring's period always sees half its amplitude
    period = 2 * fit.OSC_WINDOW_S
    time, value = tone(60e-9, ring(2.2 * ENVELOPE_BAND, period, 1.0, phase))
    assert not settled(hold_reading(time, value, 60e-9 - fit.OSC_WINDOW_S, 60e-9))


def test_two_quarter_test_turns_on_the_phase_where_the_band_does_not():
    verdicts = set()
    for phase in np.linspace(0, 2 * np.pi, 16, endpoint=False):
        time, value = tone(60e-9, ring(0.2, 22e-9, 25e-9, phase))
        verdicts.add(two_quarters(time, value, 60e-9))
        assert not settled(hold_reading(time, value, 49e-9, 60e-9))
    assert verdicts == {True, False}


def test_band_limits_are_not_loose():
    assert ENVELOPE_BAND <= 0.005 and FREQUENCY_BAND <= 100e-6


# garbled input

def test_flat_signal_raises():
    time = np.arange(0, 60e-9, STEP)
    with pytest.raises(MeasureError):
        hold_reading(time, np.zeros_like(time), 49e-9, 60e-9)


def test_not_finite_raises():
    time, value = tone(60e-9, lambda t: np.full_like(t, 1.2))
    value[9000] = np.nan
    with pytest.raises(MeasureError):
        hold_reading(time, value, 49e-9, 60e-9)


@pytest.mark.parametrize("start, stop", [(49e-9, 70e-9), (-1e-9, 10e-9), (50e-9, 49e-9), (58e-9, 60e-9)])
def test_window_outside_or_too_short_raises(start, stop):
    time, value = tone(60e-9, lambda t: np.full_like(t, 1.2))
    with pytest.raises(MeasureError):
        hold_reading(time, value, start, stop)


def test_unequal_arrays_raise():
    time, value = tone(60e-9, lambda t: np.full_like(t, 1.2))
    with pytest.raises(MeasureError):
        hold_reading(time[:-1], value, 49e-9, 59e-9)


def test_coarse_samples_raise():
    time = np.arange(0, 60e-9, 100e-12)
    with pytest.raises(MeasureError):
        hold_reading(time, np.sin(2 * np.pi * FREQ * time), 49e-9, 59e-9)


# holds and their schedule

def test_hold_ends_follow_the_first_hold():
    assert fit.hold_ends(40e-9, 18e-9, 3) == pytest.approx([40e-9, 58e-9, 76e-9])
    assert fit.hold_ends(40e-9, [18e-9, 25e-9], 3) == pytest.approx([40e-9, 58e-9, 83e-9])
    with pytest.raises(FitError):
        fit.hold_ends(40e-9, [18e-9], 3)


def test_settling_time_of_a_decaying_ring():
    # 5% ring at 22 ns decaying in 4 ns: the window test passes for good once the ring is under the band
    time, value = tone(60e-9, ring(0.05, 22e-9, 4e-9))
    found = fit.settling_time(time, value, 0.0, 60e-9)
    assert 14e-9 < found < 24e-9
    assert settled(hold_reading(time, value, found - fit.OSC_WINDOW_S, found))
    assert not settled(hold_reading(time, value, found - 2 * fit.OSC_HOLD_GRID_S - fit.OSC_WINDOW_S,
                                    found - 2 * fit.OSC_HOLD_GRID_S))


def test_settling_time_of_a_settled_tone_is_one_window():
    time, value = tone(60e-9, lambda t: np.full_like(t, 1.2))
    assert fit.settling_time(time, value, 20e-9, 60e-9) == pytest.approx(fit.OSC_WINDOW_S, abs=fit.OSC_HOLD_GRID_S)


def test_settling_time_is_none_when_the_end_moves():
    time, value = tone(60e-9, lambda t: 1.2 * (1 + 0.1 * t / 60e-9))
    assert fit.settling_time(time, value, 0.0, 60e-9) is None


def test_settling_time_skips_a_dead_start():
    # no oscillation for the first 20 ns, then a settled tone
    time, value = tone(60e-9, lambda t: np.where(t < 20e-9, 0.0, 1.2))
    assert fit.settling_time(time, value, 0.0, 60e-9) == pytest.approx(20e-9 + fit.OSC_WINDOW_S, abs=1e-9)


def reading(loose=False, hz=FREQ, settles=10e-9):
    return {"hz": hz, "envelope": 0.01 if loose else 0.0, "frequency": 0.0, "settles_s": None if loose else settles}


def test_holds_rise_where_loose_and_later_bands_start_from_settling_times(monkeypatch):
    runs = []

    def stepped(run, band, levels, first, hold, step=fit.OSC_STEP, name=None):
        runs.append((band, first, list(hold)))
        loose = band == 1 and hold[4] < fit.OSC_LATER_HOLD_S[0] * fit.OSC_HOLD_RAISE
        return [reading(loose and index == 5, FREQ + 1e6 * index, settles=(20 + index) * 1e-9)
                for index in range(len(levels))], [0.5e-12] * 8

    monkeypatch.setattr(fit, "oscillator_run", stepped)
    report = {}
    curves, load = fit.oscillator(None, [0, 1], report)
    start_first, start_later = fit.OSC_FIRST_HOLD_S[0], fit.OSC_LATER_HOLD_S[0]
    assert [band for band, _, _ in runs] == [1, 1, 0]
    assert runs[0][1:] == (start_first, [start_later] * 7)
    assert runs[1][1] == start_first
    assert runs[1][2][4] == pytest.approx(fit.raised(start_later, fit.OSC_LATER_HOLD_S))
    assert runs[1][2][:4] == [start_later] * 4 and runs[1][2][5:] == [start_later] * 2
    # the next band takes each hold's settling time with the margin, in whole ns
    assert runs[2][1] == pytest.approx(23e-9)
    assert runs[2][2] == pytest.approx([np.ceil((21 + k) * fit.OSC_HOLD_MARGIN) * 1e-9 for k in range(7)])
    assert curves[0] is not None and curves[1] is not None and curves[2] is None
    assert report["osc_first_hold_ns"] == pytest.approx(start_first * 1e9)
    assert report["osc_hold_ns"] == pytest.approx(fit.raised(start_later, fit.OSC_LATER_HOLD_S) * 1e9)
    assert report["osc_runs"] == 3
    assert load == pytest.approx(0.5e-12)


def test_first_hold_alone_is_raised(monkeypatch):
    runs = []

    def stepped(run, band, levels, first, hold, step=fit.OSC_STEP, name=None):
        runs.append((first, list(hold)))
        return [reading(index == 0 and first < 60e-9, FREQ + index) for index in range(len(levels))], [0.5e-12] * 8

    monkeypatch.setattr(fit, "oscillator_run", stepped)
    fit.oscillator(None, [2], {})
    assert runs[1][0] == pytest.approx(fit.raised(fit.OSC_FIRST_HOLD_S[0], fit.OSC_FIRST_HOLD_S))
    assert runs[1][1] == runs[0][1]


def test_limits_of_the_holds():
    assert fit.raised(90e-9, fit.OSC_FIRST_HOLD_S) == fit.OSC_FIRST_HOLD_S[1]
    assert fit.starting_hold({"settles_s": 80e-9}, fit.OSC_LATER_HOLD_S) == fit.OSC_LATER_HOLD_S[1]
    assert fit.OSC_FIRST_HOLD_S[1] >= 100e-9 and fit.OSC_LATER_HOLD_S[1] >= 50e-9
    assert fit.OSC_HOLD_MARGIN > 1 and fit.OSC_HOLD_RAISE > 1


def test_band_that_never_settles_fails(monkeypatch):
    monkeypatch.setattr(fit, "oscillator_run", lambda run, band, levels, first, hold, **_: (
        [reading(index == 2) for index in range(len(levels))], [0.5e-12] * 8))
    with pytest.raises(FitError, match="band 3 at 0.4 V"):
        fit.oscillator(None, [3], {})


def test_curve_that_does_not_rise_fails(monkeypatch):
    monkeypatch.setattr(fit, "oscillator_run", lambda run, band, levels, first, hold, **_: (
        [reading(hz=FREQ - index) for index in range(len(levels))], [0.5e-12] * 8))
    with pytest.raises(FitError, match="does not rise"):
        fit.oscillator(None, [0], {})


def test_load_is_the_largest_of_every_band(monkeypatch):
    loads = {0: [0.3e-12] * 7 + [0.2e-12], 1: [0.6e-12] + [0.1e-12] * 7}
    monkeypatch.setattr(fit, "oscillator_run", lambda run, band, levels, first, hold, **_: (
        [reading(hz=FREQ + index) for index in range(len(levels))], loads[band]))
    assert fit.oscillator(None, [1, 0], {})[1] == pytest.approx(0.6e-12)
    assert fit.oscillator(None, [0], {})[1] == pytest.approx(0.3e-12)


# decks

@pytest.mark.parametrize("deck", ["vco_curve.sp", "div_release.sp"])
def test_oscillator_decks_keep_the_integration_rule(deck):
    text = (fit.ROOT / "benches" / "model" / deck).read_text()
    assert re.search(r"^\.param tstep = 5\.6p$", text, re.MULTILINE)
    assert re.findall(r"^\.tran .*$", text, re.MULTILINE) == [".tran {tstep} {tstop} 0 {tstep}"]
    assert not re.search(r"xmu|trtol|method|maxstep", text, re.IGNORECASE)


def test_stepped_deck_has_one_param_for_every_override():
    text = (fit.ROOT / "benches" / "model" / "vco_curve.sp").read_text()
    keys = [f"v{index}" for index in range(1, len(fit.OSC_POINTS) + 1)]
    keys += ["first", "hold", "tstep", "tstop", "b0", "b1", "b2", "b3"]
    keys += [f"hold{index}" for index in range(2, len(fit.OSC_POINTS) + 1)]
    for key in keys:
        assert len(re.findall(rf"^\.param {key} = \S+$", text, re.MULTILINE)) == 1, key


# divider release runs

class StoppedRun:
    """A run whose divider deck stops in a time-step collapse where the reset asserts at a time in STOPPED."""

    corner = "typ"

    def __init__(self, stopped, message="Timestep too small; time = 7.4e-08"):
        self.stopped, self.message, self.calls = stopped, message, []

    def simulate(self, deck, params=None, name=None):
        self.calls.append(params["treset"])
        if params["treset"] in self.stopped:
            raise fit.BenchError(f"{name}.sp: ngspice exit 1; doAnalyses: TRAN:  {self.message}")
        raise RuntimeError("ran")


def test_divider_repeats_a_stopped_reset_earlier():
    run = StoppedRun({"15.2n"})
    with pytest.raises(RuntimeError, match="ran"):
        fit.divider(run)
    assert run.calls == ["15.2n", "14n"]


def test_divider_does_not_repeat_other_failures():
    run = StoppedRun({"15.2n"}, message="singular matrix")
    with pytest.raises(fit.BenchError, match="singular"):
        fit.divider(run)
    assert run.calls == ["15.2n"]


def test_divider_gives_up_when_both_resets_stop():
    run = StoppedRun({"14n", "15.2n"})
    with pytest.raises(fit.BenchError, match="Timestep"):
        fit.divider(run)
    assert run.calls == ["15.2n", "14n"]


def test_divider_needs_a_known_corner():
    run = StoppedRun(set())
    run.corner = "nokit"
    with pytest.raises(fit.FitError, match="corner"):
        fit.divider(run)
    assert run.calls == []


def test_divider_clock_agrees_with_the_committed_fit():
    # band 8 of the committed typical fit, between its points at 0.52 and 0.65 V
    params = Params.load(fit.ROOT / "model" / "typ.json")
    curve = params.osc_hz[fit.DIV_BAND]
    expected = np.interp(fit.DIV_VCTRL, params.osc_v, curve)
    assert fit.DIV_CLOCK_HZ["typ"] == pytest.approx(expected, rel=0.005)
    assert fit.DIV_CLOCK_HZ["slow"] < fit.DIV_CLOCK_HZ["typ"] < fit.DIV_CLOCK_HZ["fast"]
