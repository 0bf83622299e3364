import importlib.util
import pathlib

import pytest

from kasdeg import mash

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches/loop.py")
loop = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop)

WORD = mash.channel_word(loop.CHANNEL)
MODULI = [16 + bits for bits, _ in mash.sequence(WORD, 12)]
HELD = 16 + mash.reset_state(WORD)[0]


@pytest.mark.parametrize("latency", [0, 1, 2])
def test_counts_match_the_modulator_at_any_fixed_latency(latency):
    periods = ([HELD] * latency + MODULI)[:9]
    assert loop.count_errors(periods) == 0


def test_one_wrong_period_is_counted():
    periods = [HELD] + MODULI[:8]
    periods[4] += 1
    assert loop.count_errors(periods) == 1


def test_a_divider_counting_double_fails_every_period():
    periods = [2 * modulus for modulus in [HELD] + MODULI[:8]]
    assert loop.count_errors(periods) == 9


def test_a_divider_one_cycle_short_fails_most_periods():
    periods = [modulus - 1 for modulus in [HELD] + MODULI[:8]]
    assert loop.count_errors(periods) >= 5


def test_the_sequence_is_not_constant():
    # a constant sequence would let a stuck divider pass
    assert len(set(MODULI[2:])) > 1
