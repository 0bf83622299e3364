import math
import types

import numpy as np
import pytest

from kasdeg import mash
from kasdeg.measure import MeasureError, trap_corrected
from model import noise

REF_HZ = 125e6


def analytic_loop(freq, icp=300e-6, kvco=113e6, n=28.2, r1=11.6e3, c1=30e-12, c2=0.3e-12, r3=1e3, c3=2.2e-12,
                  delay=4e-9):
    """Open-loop gain of the third-order pump loop, the filter's full impedance and a sampling delay."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    zero_branch = r1 + 1 / (s * c1)
    pole_branch = r3 + 1 / (s * c3)
    impedance = 1 / (1 / zero_branch + s * c2 + 1 / pole_branch)
    divider = (1 / (s * c3)) / pole_branch
    return icp / (2 * np.pi) * impedance * divider * 2 * np.pi * kvco / s / n * np.exp(-s * delay)


# impulse sensitivity on a synthetic oscillator

def synthetic_kicks(sensitivity, charge, freq=1e9, kicks=24, points=200, relaxation=0.8, immediate=0.4):
    """Sine runs with and without kicks; each kick's phase starts at IMMEDIATE of its final value
    and settles by RELAXATION a period, as an oscillator's amplitude recovers."""
    period = 1 / freq
    times = 20e-9 + (10 + 1 / kicks) * period * np.arange(kicks)
    time = np.arange(0, times[-1] + 20 * period, period / points)
    phase = np.zeros_like(time)
    for kick_time in times:
        before = phase[np.searchsorted(time, kick_time) - 1]
        position = (2 * np.pi * freq * kick_time + before) % (2 * np.pi)
        after = time >= kick_time
        settling = 1 - (1 - immediate) * relaxation ** ((time[after] - kick_time) / period)
        phase[after] += sensitivity(position) * charge * settling
    reference = np.sin(2 * np.pi * freq * time)
    kicked = np.sin(2 * np.pi * freq * time + phase)
    return (time, reference), (time, kicked), times, period


def test_sinusoidal_isf_comes_back_with_its_rms():
    peak = 1e12
    reference, kicked, times, period = synthetic_kicks(lambda x: peak * np.cos(x), 10e-15)
    shifts, phases, fit = noise.kick_shifts(reference, kicked, times, period)
    isf = noise.fit_isf(phases, shifts / 10e-15)
    assert noise.isf_rms(isf) == pytest.approx(peak / math.sqrt(2), rel=0.03)
    assert abs(isf[0]) < 0.02 * peak
    assert isf[1] == pytest.approx(peak, rel=0.03)
    assert fit["ratio"] == pytest.approx(0.8, abs=0.01)


def test_shift_is_read_after_the_relaxation():
    peak = 1e12
    reference, kicked, times, period = synthetic_kicks(lambda x: peak * np.cos(x), 10e-15, immediate=2.0,
                                                       relaxation=0.7)
    shifts, phases, _ = noise.kick_shifts(reference, kicked, times, period)
    assert noise.isf_rms(noise.fit_isf(phases, shifts / 10e-15)) == pytest.approx(peak / math.sqrt(2), rel=0.03)


def test_kick_of_opposite_sign_gives_opposite_phase():
    sensitivity = lambda x: 1e12 * np.sin(x) + 2e11
    reference, kicked, times, period = synthetic_kicks(sensitivity, 10e-15)
    _, opposite, _, _ = synthetic_kicks(sensitivity, -10e-15)
    shifts, phases, _ = noise.kick_shifts(reference, kicked, times, period)
    back, back_phases, _ = noise.kick_shifts(reference, opposite, times, period)
    clear = np.abs(shifts) > 4e-3
    assert np.count_nonzero(clear) > 10
    assert np.all(np.sign(back[clear]) == -np.sign(shifts[clear]))
    forward = noise.fit_isf(phases, shifts / 10e-15)
    reverse = noise.fit_isf(back_phases, back / -10e-15)
    assert reverse == pytest.approx(forward, abs=0.02e12)
    assert forward[0] == pytest.approx(2e11, rel=0.05)


def test_large_kick_is_refused():
    reference, kicked, times, period = synthetic_kicks(lambda x: 1e12 * np.cos(x), 2e-12)
    with pytest.raises(MeasureError):
        noise.kick_shifts(reference, kicked, times, period)


def test_too_few_kicks_for_the_fit():
    with pytest.raises(MeasureError):
        noise.fit_isf(np.linspace(0, 6, 8), np.ones(8))


def synthetic_run(shift, times, charges, freq=1e9, points=200, relaxation=0.8, immediate=0.4):
    """A sine whose phase moves by SHIFT(phase, charge) after each kick, settling as in synthetic_kicks."""
    period = 1 / freq
    time = np.arange(0, times[-1] + 20 * period, period / points)
    phase = np.zeros_like(time)
    for kick_time, charge in zip(times, charges):
        before = phase[np.searchsorted(time, kick_time) - 1]
        position = (2 * np.pi * freq * kick_time + before) % (2 * np.pi)
        after = time >= kick_time
        settling = 1 - (1 - immediate) * relaxation ** ((time[after] - kick_time) / period)
        phase[after] += shift(position, charge) * settling
    return time, np.sin(2 * np.pi * freq * time + phase)


def kicked_pair(shift, freq=1e9):
    period = 1 / freq
    step = (noise.PERIODS_BETWEEN_KICKS + 1 / noise.KICKS) * period
    times = 20e-9 + step * np.arange(noise.KICKS + noise.CHECK_KICKS)
    charges = np.concatenate([np.full(noise.KICKS, 10e-15), np.full(noise.CHECK_KICKS, 20e-15)])
    plus = synthetic_run(shift, times, charges, freq)
    minus = synthetic_run(shift, times, -charges, freq)
    return plus, minus, times, charges, period


def test_pair_cancels_the_term_even_in_the_charge():
    # the even term alone would move the mean by 3e11 rad/C at 10 fC
    shift = lambda x, q: (1e12 * np.cos(x) + 2e11) * q + 3e25 * q ** 2
    plus, minus, times, charges, period = kicked_pair(shift)
    isf, linearity, fit = noise.paired_isf(plus, minus, times, charges, period)
    assert isf[0] == pytest.approx(2e11, rel=0.03)
    assert isf[1] == pytest.approx(1e12, rel=0.03)
    assert noise.isf_rms(isf) == pytest.approx(math.sqrt(2e11 ** 2 + 1e24 / 2), rel=0.03)
    assert linearity < 0.01
    assert fit["ratio"] == pytest.approx(0.8, abs=0.01)


def test_pair_in_the_wrong_order_gives_the_opposite_sensitivity():
    shift = lambda x, q: (1e12 * np.sin(x) + 2e11) * q
    plus, minus, times, charges, period = kicked_pair(shift)
    forward, _, _ = noise.paired_isf(plus, minus, times, charges, period)
    reverse, _, _ = noise.paired_isf(minus, plus, times, charges, period)
    assert reverse == pytest.approx(-forward, abs=0.01e12)
    assert forward[2] == pytest.approx(1e12, rel=0.03)


def test_pair_whose_double_kicks_miss_the_fit_raises():
    # a cubic term that moves the 20 fC kicks by 25% of the rms against the 10 fC ones
    shift = lambda x, q: 1e12 * np.cos(x) * q + 6e38 * q ** 3
    plus, minus, times, charges, period = kicked_pair(shift)
    with pytest.raises(MeasureError, match="not small"):
        noise.paired_isf(plus, minus, times, charges, period)


@pytest.mark.parametrize("centre", [0.0, 2 * np.pi / 24])
def test_either_check_kick_alone_can_fail_the_pair(centre):
    # the cubic term acts near one check kick's phase only, the first or the second
    near = lambda x: np.exp(-(np.angle(np.exp(1j * (x - centre))) / 0.05) ** 2)
    shift = lambda x, q: 1e12 * np.cos(x) * q + 1.2e39 * q ** 3 * near(x)
    plus, minus, times, charges, period = kicked_pair(shift)
    with pytest.raises(MeasureError, match="not small"):
        noise.paired_isf(plus, minus, times, charges, period)


def test_pair_without_check_kicks_raises():
    shift = lambda x, q: 1e12 * np.cos(x) * q
    plus, minus, times, charges, period = kicked_pair(shift)
    with pytest.raises(MeasureError):
        noise.paired_isf(plus, minus, times[:noise.KICKS], charges[:noise.KICKS], period)
    with pytest.raises(MeasureError):
        noise.paired_isf(plus, minus, times, charges[:-1], period)


def test_check_kicks_repeat_the_first_phases():
    period = 1 / 3.5e9
    times = noise.kick_schedule(period, noise.KICKS + noise.CHECK_KICKS)
    step = (noise.PERIODS_BETWEEN_KICKS + 1 / noise.KICKS) * period
    assert np.diff(times) == pytest.approx(np.full(times.size - 1, step), rel=1e-12)
    cycles = (times[noise.KICKS:] - times[:noise.CHECK_KICKS]) / period
    assert cycles == pytest.approx(np.round(cycles), abs=1e-9)


def test_kick_source_holds_each_charge(tmp_path):
    noise.write_kicks(tmp_path, [10e-9, 20e-9], [10e-15, -20e-15])
    text = (tmp_path / "kicks.inc").read_text()
    rise, flat = noise.KICK_EDGES
    levels = sorted({float(line.split()[2]) for line in text.splitlines() if line.startswith("+ ") and
                     len(line.split()) == 3})
    assert levels == pytest.approx([-20e-15 / (rise + flat), 0.0, 10e-15 / (rise + flat)])
    with pytest.raises(MeasureError):
        noise.write_kicks(tmp_path, [10e-9, 20e-9], [10e-15])


# phase noise of a known sensitivity

def test_white_and_flicker_through_the_sensitivity():
    instants = 2 * np.pi * np.arange(16) / 16
    sensitivity = 1e12 * np.cos(instants) + 1e11
    white = {"a": np.full(16, 4e-23)}
    flicker = {"a": np.full(16, 1e-24)}
    freq = np.array([1e5, 1e6])
    got = noise.oscillator_density(freq, sensitivity, white, flicker, 1e9)
    rms_squared = 1e24 / 2 + 1e22
    want = (rms_squared * 4e-23 + (1e11 * math.sqrt(1e-24 * 1e9)) ** 2 / freq) / (2 * np.pi * freq) ** 2 / 2
    assert got == pytest.approx(want, rel=1e-9)


def test_noise_only_where_the_sensitivity_is_large_counts_more():
    instants = 2 * np.pi * np.arange(16) / 16
    sensitivity = np.cos(instants) * 1e12
    peak = {"a": np.where(np.abs(np.cos(instants)) > 0.9, 1e-22, 0.0)}
    crossing = {"a": np.where(np.abs(np.cos(instants)) < 0.4, 1e-22, 0.0)}
    at_peak = noise.oscillator_density(np.array([1e6]), sensitivity, peak, {}, 1e9)
    at_crossing = noise.oscillator_density(np.array([1e6]), sensitivity, crossing, {}, 1e9)
    assert at_peak[0] > 5 * at_crossing[0]


# integration

def test_flat_density_integrates_to_its_closed_form():
    freq = np.geomspace(1e3, 1e8, 50)
    density = np.full(freq.size, 1e-12)
    jitter = noise.integrate_jitter(freq, density, 3.5e9)
    assert jitter == pytest.approx(math.sqrt(1e-12 * (40e6 - 10e3)) / (2 * np.pi * 3.5e9), rel=1e-6)


def test_falling_density_integrates_to_its_closed_form():
    freq = np.geomspace(1e3, 1e8, 50)
    density = 1e-2 / freq ** 2
    jitter = noise.integrate_jitter(freq, density, 3.5e9)
    assert jitter == pytest.approx(math.sqrt(1e-2 * (1 / 10e3 - 1 / 40e6)) / (2 * np.pi * 3.5e9), rel=1e-4)


def test_grid_that_misses_the_band_is_refused():
    freq = np.geomspace(1e5, 1e8, 50)
    with pytest.raises(MeasureError):
        noise.integrate_jitter(freq, np.ones(50), 3.5e9)


# modulator and DAC

def dithered_word():
    return mash.channel_word(28.2) + 12345


def test_mash_noise_through_an_ideal_loop_matches_its_density():
    word = dithered_word()
    carrier = word / (1 << mash.FRACTION_BITS) * REF_HZ
    period = 1 / carrier
    error, _ = noise.modulator_error(word, 1 << 18)
    freq = noise.frequency_grid()
    tracking = np.abs(analytic_loop(freq) / (1 + analytic_loop(freq))) ** 2
    seq_freq, seq_density = noise.sequence_density(error * period, REF_HZ)
    simulated = (2 * np.pi * carrier) ** 2 * np.interp(freq, seq_freq, seq_density) * tracking
    analytic = (2 * np.pi * carrier * period) ** 2 * (2 / REF_HZ) / 12 * (2 * np.sin(np.pi * freq / REF_HZ)) ** 2 * tracking
    assert np.median(simulated / analytic) == pytest.approx(1.0, rel=0.1)
    assert noise.integrate_jitter(freq, simulated, carrier) == pytest.approx(
        noise.integrate_jitter(freq, analytic, carrier), rel=0.05)


@pytest.mark.parametrize("gain_error", [0.1, -0.1])
def test_cancellation_at_ten_percent_gain_error_leaves_ten_percent(gain_error):
    word = dithered_word()
    error, _ = noise.modulator_error(word, 1 << 15)
    residual = noise.residual_error(word, 1 << 15, gain_error)
    assert np.std(residual) / np.std(error) == pytest.approx(0.1, rel=0.05)


def test_exact_dac_leaves_only_its_shaped_rounding():
    word = dithered_word()
    residual = noise.residual_error(word, 1 << 15, 0.0)
    assert np.std(residual) == pytest.approx(math.sqrt(2 / 12) / 64, rel=0.1)


def test_near_integer_channel_reaches_one_period_without_clipping():
    found = noise.dac_figures(mash.channel_word(28.01), 1 << 14)
    assert found["error_span"][0] < -0.98 and found["error_span"][1] > 0.98
    assert found["peak_code"] == 63
    assert found["clips"] == 0


def test_largest_tone_picks_the_larger_in_both_orders():
    count = 1 << 14
    time = np.arange(count) / REF_HZ
    first = 1e-12 * np.sin(2 * np.pi * 1e6 * time) + 3e-12 * np.sin(2 * np.pi * 5e6 * time)
    second = 3e-12 * np.sin(2 * np.pi * 1e6 * time) + 1e-12 * np.sin(2 * np.pi * 5e6 * time)
    flat = lambda freq: np.ones_like(freq)
    amplitude, offset = noise.largest_tone(first, REF_HZ, flat, 10e3)
    assert amplitude == pytest.approx(3e-12, rel=0.02) and offset == pytest.approx(5e6, rel=0.01)
    amplitude, offset = noise.largest_tone(second, REF_HZ, flat, 10e3)
    assert amplitude == pytest.approx(3e-12, rel=0.02) and offset == pytest.approx(1e6, rel=0.01)


# ngspice noise output

def write_raw(path, names, rows, header_count=None, header_points=None):
    count = len(names) if header_count is None else header_count
    points = len(rows) if header_points is None else header_points
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {count}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for number, row in enumerate(rows):
        lines.append(f" {number}\t{row[0]!r}")
        lines += [f"\t{value!r}" for value in row[1:]]
    path.write_text("\n".join(lines) + "\n")


NAMES = ["frequency", "inoise_spectrum", "onoise_r.x1.ra", "onoise_r.x1.ra_thermal", "onoise_n.x2.m1",
         "onoise_n.x2.m1_flicker", "onoise_n.x2.m1_idid", "onoise_spectrum"]


def good_rows():
    rows = []
    for freq in (1e4, 1e5):
        thermal, flicker, channel = 2e-9, 3e-9 * math.sqrt(1e4 / freq), 1e-9
        device = math.hypot(flicker, channel)
        total = math.hypot(thermal, device)
        rows.append([freq, total / 10, thermal, thermal, device, flicker, channel, total])
    return rows


def test_noise_raw_gives_each_device_referred_to_the_input(tmp_path):
    path = tmp_path / "good.raw"
    write_raw(path, NAMES, good_rows())
    found = noise.noise_sources(path)
    assert found["frequency"] == pytest.approx([1e4, 1e5])
    assert found["sources"]["r.x1.ra"]["white"] == pytest.approx([4e-20, 4e-20])
    assert found["sources"]["r.x1.ra"]["flicker"] == pytest.approx([0, 0], abs=1e-30)
    assert found["sources"]["n.x2.m1"]["flicker"] == pytest.approx([9e-16, 9e-17])
    assert found["sources"]["n.x2.m1"]["white"] == pytest.approx([1e-16, 1e-16])
    assert noise.block_of("n.x2.m1") == "x2"


def test_missing_noise_output_raises(tmp_path):
    with pytest.raises(MeasureError):
        noise.noise_sources(tmp_path / "absent.raw")


def test_truncated_noise_output_raises(tmp_path):
    path = tmp_path / "short.raw"
    write_raw(path, NAMES, good_rows(), header_points=3)
    with pytest.raises(MeasureError):
        noise.noise_sources(path)


def test_noise_output_without_total_raises(tmp_path):
    path = tmp_path / "nototal.raw"
    write_raw(path, NAMES[:-1], [row[:-1] for row in good_rows()])
    with pytest.raises(MeasureError):
        noise.noise_sources(path)


def test_noise_output_whose_sources_do_not_add_up_raises(tmp_path):
    rows = good_rows()
    rows[1][6] *= 3
    path = tmp_path / "sum.raw"
    write_raw(path, NAMES, rows)
    with pytest.raises(MeasureError):
        noise.noise_sources(path)


def test_noise_output_with_a_word_for_a_number_raises(tmp_path):
    path = tmp_path / "word.raw"
    write_raw(path, NAMES, good_rows())
    path.write_text(path.read_text().replace("2e-09", "nan", 1))
    with pytest.raises(MeasureError):
        noise.noise_sources(path)


# pump on-time

def test_pump_density_follows_its_on_time():
    freq = np.array([1e4, 1e6, 1e8])
    ones = np.ones(3)
    state = lambda scale, bias: {"sources": {"n.xcp.m1.n": {"white": scale * ones, "flicker": 0 * ones},
                                             "n.xbias.m2.n": {"white": bias * ones, "flicker": 0 * ones},
                                             "r.xlpf.r1": {"white": 7 * ones, "flicker": 0 * ones}}}
    pump = {"frequency": freq, "states": {"on": state(100.0, 3.0), "up": state(10.0, 4e-20), "off": state(1.0, 0.0)}}
    shares = noise.pump_lock_density(pump, 0.25e-9, 0.1e-9, REF_HZ, 300e-6, 2e-15)
    both, single = 0.25e-9 * REF_HZ, 2 * 0.1e-9 * REF_HZ
    assert shares["pump"] == pytest.approx(100 * both + 10 * single + (1 - both - single))
    assert shares["filter"] == pytest.approx(7 * ones)
    relative = 4e-20 * (1e8 - 1e4) / 300e-6 ** 2
    assert shares["bias"] == pytest.approx(3 * both + 2 * REF_HZ * (2e-15) ** 2 * relative)
    with pytest.raises(MeasureError):
        noise.pump_lock_density(pump, 9e-9, 0.1e-9, REF_HZ, 300e-6, 2e-15)


def test_pump_run_without_filter_noise_raises():
    ones = np.ones(2)
    state = {"sources": {"n.xcp.m1.n": {"white": ones, "flicker": ones}, "n.xbias.m2.n": {"white": ones, "flicker": ones}}}
    pump = {"frequency": np.array([1e4, 1e6]), "states": {"on": state, "up": state, "off": state}}
    with pytest.raises(MeasureError):
        noise.pump_lock_density(pump, 0.25e-9, 0.1e-9, REF_HZ, 300e-6, 2e-15)


# held instants

def cycle_table(cycles=2.5, freq=1e9, points=400):
    time = np.linspace(0.3e-9, 0.3e-9 + cycles / freq, points)
    tank = 0.5 * np.sin(2 * np.pi * freq * time)
    names = ["time", "v(xvco.tank_p)", "v(xvco.tank_n)", "v(xvco.tail)", "v(xvco.xcell.xq1.t)",
             "v(xvco.xcoil.wind_p)", "i(vddh)"]
    table = np.stack([time, 2 + tank, 2 - tank, 0.4 + 0 * time, 27 + 0 * time, 2 + 0 * time, 0 * time], axis=1)
    return names, table


def test_held_instants_start_at_the_rising_crossing_and_span_one_cycle():
    names, table = cycle_table()
    instants = noise.cycle_instants(names, table, 1e-9, instants=4)
    assert sorted(instants[0]) == ["xvco.tail", "xvco.tank_n", "xvco.tank_p"]
    differential = [item["xvco.tank_p"] - item["xvco.tank_n"] for item in instants]
    assert differential == pytest.approx([0.0, 1.0, 0.0, -1.0], abs=2e-3)


def test_cycle_shorter_than_a_period_after_its_crossing_raises():
    names, table = cycle_table(cycles=0.9)
    with pytest.raises(MeasureError):
        noise.cycle_instants(names, table, 1e-9)


# tail gate

def settled_table(freq=3.25e9, cycles=60, points=40, tail=True):
    time = np.arange(cycles * points + 7) / (freq * points) + 75e-9
    tank = 0.3 * np.sin(2 * np.pi * freq * time)
    ripple = np.cos(2 * np.pi * 2 * freq * time)
    names = ["time", "v(xvco.tank_p)", "v(xvco.tank_n)", "v(xvco.trim)", "v(xvco.xcell.xq1a.b)"]
    columns = [time, 2 + tank, 2 - tank, 0.4 + 0.05 * ripple, 1 + 0 * time]
    if tail:
        names.append("i(@n.xvco.xcell.xm4.nsg13_lv_nmos[ids])")
        columns.append(3e-3 + 4e-4 * ripple)
    return names, np.stack(columns, axis=1)


def test_settled_point_reads_the_frequency_and_whole_cycle_means():
    names, table = settled_table()
    found = noise.settled_point(names, table, noise.TAIL_CURRENT)
    assert found["early_hz"] == pytest.approx(3.25e9, rel=1e-6)
    assert found["late_hz"] == pytest.approx(3.25e9, rel=1e-6)
    assert found["means"]["xvco.trim"] == pytest.approx(0.4, abs=1e-5)
    assert found["means"]["xvco.tank_p"] == pytest.approx(2.0, abs=1e-4)
    assert found["tail_a"] == pytest.approx(3e-3, rel=1e-4)
    assert "xvco.xcell.xq1a.b" not in found["means"]


def test_settled_point_without_its_tail_current_raises():
    names, table = settled_table(tail=False)
    with pytest.raises(MeasureError):
        noise.settled_point(names, table, noise.TAIL_CURRENT)


def test_settled_point_with_too_few_cycles_raises():
    names, table = settled_table(cycles=12)
    with pytest.raises(MeasureError):
        noise.settled_point(names, table)


def test_tail_slope_is_the_difference_over_twice_the_step():
    plus = {"early_hz": 3.2505e9, "late_hz": 3.2505e9}
    minus = {"early_hz": 3.2495e9, "late_hz": 3.2495e9}
    corrected = trap_corrected(3.2505e9, 5.6e-12) - trap_corrected(3.2495e9, 5.6e-12)
    assert corrected == pytest.approx(1e6, rel=5e-3)
    assert noise.tail_sensitivity(plus, minus) == pytest.approx(corrected / 2e-6, rel=1e-9)
    assert noise.tail_sensitivity(minus, plus) == pytest.approx(-corrected / 2e-6, rel=1e-9)


def test_tail_run_that_has_not_settled_raises():
    plus = {"early_hz": 3.2503e9, "late_hz": 3.2505e9}
    minus = {"early_hz": 3.2495e9, "late_hz": 3.2495e9}
    with pytest.raises(MeasureError):
        noise.tail_sensitivity(plus, minus)
    with pytest.raises(MeasureError):
        noise.tail_sensitivity(minus, minus)


@pytest.mark.parametrize("device, share", [
    ("n.xvco.xcell.xm4.nsg13_lv_nmos", "cell"),
    ("n.xvco.xcell.xr20.nr1", "cell"),
    ("q.xvco.xcell.xq1a.qnpn13g2", None),
    ("n.xvco.xlevel.xm6.nsg13_lv_nmos", "hold"),
    ("n.xbias.xmp2.nsg13_lv_pmos", "bias"),
    ("n.xvco.xvaractor.xm1.sg13_lv_nmos", None),
    ("r.rctl", None),
])
def test_tail_shares(device, share):
    assert noise.tail_share(device) == share


def test_tail_gate_density_sums_each_share():
    ones = np.ones(2)
    found = {"sources": {"n.xvco.xcell.xr20.nr1": {"white": 2 * ones, "flicker": 0 * ones},
                         "n.xvco.xcell.xm4.nsg13_lv_nmos": {"white": ones, "flicker": 3 * ones},
                         "n.xvco.xlevel.xm6.nsg13_lv_nmos": {"white": 5 * ones, "flicker": ones},
                         "n.xbias.xmp2.nsg13_lv_pmos": {"white": 7 * ones, "flicker": 0 * ones},
                         "q.xvco.xcell.xq1a.qnpn13g2": {"white": 100 * ones, "flicker": 0 * ones}}}
    shares = noise.tail_gate_density(found)
    assert shares["cell"] == pytest.approx(6 * ones)
    assert shares["hold"] == pytest.approx(6 * ones)
    assert shares["bias"] == pytest.approx(7 * ones)
    del found["sources"]["n.xbias.xmp2.nsg13_lv_pmos"]
    with pytest.raises(MeasureError):
        noise.tail_gate_density(found)


def test_tail_phase_density_follows_the_slope_squared():
    freq = np.array([1e5, 1e6])
    density = noise.tail_phase_density(freq, 1e12, np.array([1e-24, 1e-24]))
    assert density == pytest.approx([1e-10, 1e-12])
    assert noise.tail_phase_density(freq, -1e12, np.array([1e-24, 1e-24])) == pytest.approx(density)
    with pytest.raises(MeasureError):
        noise.tail_phase_density(freq, 1e12, np.array([1e-24, -1e-24]))


def test_tail_counts_in_the_oscillator_figures():
    instants = 2 * np.pi * np.arange(16) / 16
    oscillator = {"sensitivity": 1e12 * np.cos(instants), "white": {"n.xvco.xcell.xm1": np.full(16, 4e-23)},
                  "flicker": {}, "flicker_hz": 3.5e9, "frequency_hz": 3.5e9, "power_w": 16e-3}
    quiet = {"hz_per_a": 0.0, "frequency": np.array([1e4, 1e8]), "current": {"cell": np.ones(2) * 1e-24}}
    l_tank, fom_tank, tank, _ = noise.oscillator_figures(oscillator, quiet)
    tank_at = float(tank(np.array([1e6]))[0])
    slope = math.sqrt(2 * tank_at * 1e12 / 1e-24)
    equal = {"hz_per_a": slope, "frequency": np.array([1e4, 1e8]), "current": {"cell": np.ones(2) * 1e-24}}
    l_both, fom_both, _, gate = noise.oscillator_figures(oscillator, equal)
    assert float(gate(np.array([1e6]))[0]) == pytest.approx(tank_at, rel=1e-6)
    assert l_both - l_tank == pytest.approx(10 * math.log10(2), abs=1e-6)
    assert fom_both - fom_tank == pytest.approx(10 * math.log10(2), abs=1e-6)


# lock point from the fitted curve

def lock_stubs(monkeypatch):
    calls = {}

    def searched(*args, **kwargs):
        raise AssertionError("the search ran")

    def oscillator(run, code, vctrl, estimate=None):
        calls["oscillator"] = (code, vctrl, estimate)
        return {"varactor_f": 0.5e-12, "frequency_hz": 3.52e9}

    monkeypatch.setattr(noise, "oscillator_point", searched)
    monkeypatch.setattr(noise, "free_running", searched)
    monkeypatch.setattr(noise, "oscillator_noise", oscillator)
    monkeypatch.setattr(noise, "tail_noise", lambda run, code, vctrl, frequency: {"code": code, "vctrl": vctrl})
    monkeypatch.setattr(noise, "pump_noise", lambda run, vctrl, load: {"vctrl": vctrl})
    return calls


def test_lock_point_from_the_curve_leaves_the_search_out(monkeypatch):
    calls = lock_stubs(monkeypatch)
    params = types.SimpleNamespace(ref_hz=125e6, search_point_v=0.52, pfd_reset_s=200e-12)
    run = types.SimpleNamespace(vdd=1.2)
    found = noise.measure_sources(run, params, mash.channel_word(28.2), band=7, lock=(0.61, 3.52e9, 1.1e8))
    assert calls["oscillator"] == (7, pytest.approx(0.61), pytest.approx(3.52e9))
    assert found["oscillator"]["kvco_hz_per_v"] == pytest.approx(1.1e8)
    assert found["tail"] == {"code": 7, "vctrl": pytest.approx(0.61)} and found["pump"]["vctrl"] == pytest.approx(0.61)


@pytest.mark.parametrize("band, lock", [(None, (0.61, 3.52e9, 1.1e8)), (7, (0.61, 3.52e9, -1.1e8)),
                                        (7, (1.5, 3.52e9, 1.1e8)), (7, (0.61, float("nan"), 1.1e8))])
def test_garbled_lock_point_raises(monkeypatch, band, lock):
    lock_stubs(monkeypatch)
    params = types.SimpleNamespace(ref_hz=125e6, search_point_v=0.52, pfd_reset_s=200e-12)
    with pytest.raises(noise.BenchError):
        noise.measure_sources(types.SimpleNamespace(vdd=1.2), params, mash.channel_word(28.2), band=band, lock=lock)
