import pathlib
import shutil
import subprocess

import numpy as np
import pytest

from kasdeg import mash

ROOT = pathlib.Path(__file__).resolve().parent.parent


def rtl_sequence(tmp_path, word, cycles):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    binary = tmp_path / "mash_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", "mash_tb",
                    str(ROOT / "tests/cases/mash_tb.sv"), str(ROOT / "rtl/kasdeg_mash.sv")], check=True)
    result = subprocess.run(["vvp", "-n", str(binary), f"+chan_word={word}", f"+cycles={cycles}"],
                            check=True, capture_output=True, text=True)
    rows = [line.split() for line in result.stdout.splitlines() if not line.startswith(str(ROOT))]
    return [(int(a), int(b)) for a, b in rows]


def test_channel_word():
    assert mash.channel_word(28.2) == 473117491
    assert mash.channel_word(28.0) == 28 << 24
    with pytest.raises(ValueError):
        mash.channel_word(33.0)


@pytest.mark.parametrize("n", [28.2, 27.6, 28.8, 28.01])
def test_model_mean_and_range(n):
    out = mash.sequence(mash.channel_word(n), 40000)
    modulus = np.array([16 + bits for bits, _ in out[4:]])
    assert set(modulus) <= set(range(int(n) - 1, int(n) + 3))
    assert modulus.mean() == pytest.approx(n, abs=2e-3)


@pytest.mark.parametrize("n", [28.01, 28.2, 28.5, 27.99])
def test_model_residue_stays_in_word(n):
    residue = np.array([r for _, r in mash.sequence(mash.channel_word(n), 20000)])
    assert residue.max() <= 63 and residue.min() >= -63


@pytest.mark.parametrize("n", [28.01, 27.99])
def test_model_residue_reaches_both_ends(n):
    # near an integer the accumulated error of a MASH 1-1 spans almost one period either way
    residue = np.array([r for _, r in mash.sequence(mash.channel_word(n), 20000)])
    assert residue.max() >= 60 and residue.min() <= -60


def test_model_integer_channel_is_constant():
    out = mash.sequence(mash.channel_word(28.0), 1000)
    assert {bits for bits, _ in out[3:]} == {12}
    assert {r for _, r in out} == {0}


@pytest.mark.parametrize("n", [28.2, 27.63])
def test_rtl_matches_model(tmp_path, n):
    word = mash.channel_word(n)
    expected = [mash.reset_state(word)] + mash.sequence(word, 3000)
    assert rtl_sequence(tmp_path, word, 3000) == expected


def test_reset_presents_integer_part():
    assert mash.reset_state(mash.channel_word(28.2)) == (12, 0)
    assert mash.reset_state(mash.channel_word(27.6)) == (11, 0)
