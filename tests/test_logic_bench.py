import importlib.util
import json
import math
import pathlib

import pytest

from kasdeg import mash
from model.control import PLANT_KEYS

ROOT = pathlib.Path(__file__).resolve().parent.parent


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


logic = load("logic_bench", ROOT / "benches/logic.py")
logic_cases = load("logic_cases", ROOT / "benches/logic/logic_cases.py")

N = 28.2


def harness_with(samples):
    harness = logic_cases.Harness(None, n=N)
    harness.samples = samples
    return harness


def sample(time_s, theta, trip=False, lock=False):
    return (time_s, 5, 7, lock, False, False, 0.6, theta, trip, time_s)


def steady(offset_ppm, cycles=200):
    frequency = N * 125e6 * (1 + offset_ppm * 1e-6)
    return [sample(k * 8e-9, 12.5 + frequency * k * 8e-9) for k in range(cycles)]


@pytest.mark.parametrize("offset", [5.0, -5.0, 40.0])
def test_frequency_error_known_offset(offset):
    harness = harness_with(steady(offset))
    assert harness.frequency_error_ppm(0.0, 2e-6) == pytest.approx(offset, abs=1e-3)


def test_frequency_error_against_another_channel():
    harness = harness_with(steady(0.0))
    # the same oscillator judged against N + 0.0002828 reads about -10 ppm
    assert harness.frequency_error_ppm(0.0, 2e-6, N * (1 + 10e-6)) == pytest.approx(-10.0, abs=1e-3)


def test_frequency_error_without_samples_is_not_a_number():
    harness = harness_with(steady(0.0)[:1])
    value = harness.frequency_error_ppm(0.0, 1e-6)
    assert math.isnan(value) and not abs(value) <= 10


@pytest.mark.parametrize("runs", [(3, 5), (5, 3)])
def test_longest_comparator_trip(runs):
    flags = [True] * runs[0] + [False] + [True] * runs[1] + [False]
    harness = harness_with([sample(k * 8e-9, 0.0, trip=flag) for k, flag in enumerate(flags)])
    assert logic_cases.max_trip(harness, 0.0) == 5
    # a start after the first run sees only the second
    assert logic_cases.max_trip(harness, (runs[0] + 1) * 8e-9) == runs[1]


def test_first_lock_after_a_time():
    flags = [False, True, True, False, True]
    harness = harness_with([sample(k * 8e-9, 0.0, lock=flag) for k, flag in enumerate(flags)])
    assert harness.first(logic_cases.LOCK_COLUMN) == pytest.approx(8e-9)
    assert harness.first(logic_cases.LOCK_COLUMN, after_s=20e-9) == pytest.approx(32e-9)
    assert harness.first(logic_cases.LOCK_COLUMN, False, after_s=10e-9) == pytest.approx(24e-9)


def test_count_unit():
    # one count of a 256-cycle window at divide-by-16 is 7.8125 MHz, 16 units
    assert logic_cases.unit_hz(16) == pytest.approx(7.8125e6)


def test_predicted_estimate_matches_the_search():
    harness = logic_cases.Harness(None, n=N)
    copy, plant = harness.copy, harness.plant
    copy.set_inputs(enable=True, chan_word=mash.channel_word(N))
    while plant.time_s < 9.8e-6:
        _, kind = plant.advance()
        copy.set_inputs(pe_wide=plant.pe_wide, vc_lo=plant.vc_lo, vc_hi=plant.vc_hi)
        copy.clock(kind)
        outputs = copy.outputs()
        plant.set_controls(**{key: outputs[key] for key in PLANT_KEYS})
    counted = [copy.base - 1 + slot for slot in range(3) if copy.counted[slot]]
    assert len(counted) == 3
    for band in counted:
        estimate, frequency = logic_cases.predicted_estimate(harness.params, band)
        assert logic_cases.band_estimate(harness, band) == pytest.approx(estimate)
        # within half a count of the band's frequency at the search point, plus the latency register's
        # rounding (19 for the model's 19.5)
        assert abs(estimate - frequency) < 0.5 * 7.8125e6 + logic_cases.unit_hz(0.5)
    assert logic_cases.band_estimate(harness, copy.base + 3) is None


def test_worst_rounding_bands_bracket_every_band():
    params = logic_cases.default_typ()
    high, low = logic_cases.worst_rounding_bands(params)
    roundings = []
    for band in range(16):
        estimate, frequency = logic_cases.predicted_estimate(params, band)
        if 3.45e9 <= estimate <= 3.6e9:
            roundings.append(estimate - frequency)
    assert high[0] == max(roundings) and low[0] == min(roundings)
    assert high[0] > 0 > low[0]


def test_results_reads_records(tmp_path):
    path = tmp_path / "cases.jsonl"
    path.write_text(json.dumps({"case": "a", "misses": [], "figures": {"x": 1}}) + "\n"
                    + json.dumps({"case": "b", "misses": ["late"]}) + "\n")
    records = logic.results(path)
    assert [record["case"] for record in records] == ["a", "b"]
    assert sum(1 for record in records if record["misses"]) == 1


@pytest.mark.parametrize("text", ["not json\n", json.dumps({"case": "a"}) + "\n", "[1, 2]\n"])
def test_results_garbled_record_fails(tmp_path, text):
    path = tmp_path / "cases.jsonl"
    path.write_text(text)
    with pytest.raises(logic.LogicBenchError):
        logic.results(path)


def test_results_missing_file_fails(tmp_path):
    with pytest.raises(logic.LogicBenchError):
        logic.results(tmp_path / "cases.jsonl")


def test_crashed_cases_from_junit(tmp_path):
    junit = tmp_path / "results.xml"
    junit.write_text('<testsuites><testsuite name="logic_cases">'
                     '<testcase name="fine"/><testcase name="broken"><failure message="x"/></testcase>'
                     '<testcase name="raised"><error message="y"/></testcase></testsuite></testsuites>')
    assert logic.crashed(junit) == ["broken", "raised"]
