import importlib.util
import pathlib
import shutil
import subprocess

import numpy as np
import pytest

from kasdeg import mash
from kasdeg.divider import period_counts

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches/loop.py")
loop = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop)

WORD = mash.channel_word(loop.CHANNEL)
HELD = 16 + mash.reset_state(WORD)[0]
PERIOD_NS = 1e9 / loop.TARGET_HZ


# behavioural divider of the settling run

def divider_binary(tmp_path):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    binary = tmp_path / "loop_settle_tb.vvp"
    sources = [ROOT / "tests/cases/loop_settle_tb.sv", ROOT / "benches/models/loop_settle.sv",
               ROOT / "benches/models/kasdeg_divider_model.sv", *sorted((ROOT / "rtl").glob("*.sv"))]
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", "loop_settle_tb", *map(str, sources)],
                   check=True)
    return binary


def divider_run(tmp_path, release_edges=None):
    binary = divider_binary(tmp_path)
    if release_edges is not None:
        (tmp_path / "release_edges.txt").write_text(f"{release_edges}\n")
    result = subprocess.run(["vvp", "-n", str(binary), f"+period_ns={PERIOD_NS:.6f}",
                             f"+chan_word={WORD}", "+window_ns=0"],
                            cwd=tmp_path, capture_output=True, text=True)
    return result, np.loadtxt(tmp_path / "vco_edges.txt"), np.loadtxt(tmp_path / "fdiv_edges.txt")


def test_every_rising_edge_of_the_oscillator_is_logged_once(tmp_path):
    result, edges, _ = divider_run(tmp_path)
    assert result.returncode == 0
    assert edges.size > 1000
    assert np.allclose(np.diff(edges), PERIOD_NS, atol=1e-5)


def test_division_periods_follow_the_modulator(tmp_path):
    _, edges, divided = divider_run(tmp_path)
    periods = [int(count) for count in period_counts(edges, divided[divided < edges[-1]])]
    assert len(periods) > 40
    assert min(periods) >= 26 and max(periods) <= 30
    assert loop.count_errors(periods) == 0


def test_the_first_division_cycle_takes_the_release_edges(tmp_path):
    result, edges, divided = divider_run(tmp_path, release_edges=21)
    assert "first edge 21 oscillator edges after release" in result.stdout
    after = edges[edges > 5.0]
    assert divided[0] == pytest.approx(after[20] + 0.001, abs=1e-6)


def test_a_divider_without_its_channel_word_fails(tmp_path):
    binary = divider_binary(tmp_path)
    result = subprocess.run(["vvp", "-n", str(binary), f"+period_ns={PERIOD_NS:.6f}", "+window_ns=0"],
                            cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode != 0 or "needed" in result.stdout


# settling record on a synthetic run

RAMP = 10e-12


def pulses(time, rises, width, high=1.2):
    rises = np.asarray(rises)[:, None]
    wave = np.clip((time - rises + RAMP) / (2 * RAMP), 0, 1) - np.clip((time - rises - width + RAMP) / (2 * RAMP), 0, 1)
    return high * wave.sum(axis=0)


def synthetic_run(shift=0, lead=100e-12, stop=1.2e-6):
    edges = (np.arange(int(stop * loop.TARGET_HZ)) + 0.5) / loop.TARGET_HZ
    moduli = [HELD] + [16 + bits + shift for bits, _ in mash.sequence(WORD, 400)]
    index = [int(np.searchsorted(edges, loop.RELEASE + 4.75e-9))]
    for modulus in moduli:
        if index[-1] + modulus >= edges.size:
            break
        index.append(index[-1] + modulus)
    divided = edges[index] + 50e-12
    references = divided[0] + lead + np.arange(int(stop * loop.REFERENCE_HZ)) / loop.REFERENCE_HZ
    references = references[references < stop - 5e-9]
    corners = np.concatenate([divided, divided + 2e-9, references, references + 4e-9])
    time = np.unique(np.concatenate([[0.0, stop], corners - RAMP, corners + RAMP]))
    fdiv = pulses(time, divided, 2e-9)
    ref = pulses(time, references, 4e-9)
    return edges, time, fdiv, ref, moduli[:len(index) - 1]


class Folder:
    vdd = 1.2


@pytest.mark.parametrize("lead", [100e-12, -100e-12])
def test_settling_record_phase_and_residue(lead):
    edges, time, fdiv, ref, moduli = synthetic_run(lead=lead)
    record = loop.settling_record(Folder(), edges, time, fdiv, ref)
    count = record["t_s"].size
    assert count > 100
    assert np.allclose(record["phase_s"], lead, atol=1e-15)
    totals = np.concatenate([[0.0], np.cumsum(moduli)])[:count]
    expected = (totals - np.arange(count) * loop.CHANNEL) / loop.TARGET_HZ
    assert np.allclose(record["residue_s"], expected, atol=1e-15)
    assert np.ptp(record["residue_s"]) > 100e-12


def test_settling_record_with_every_modulus_one_high_fails():
    edges, time, fdiv, ref, _ = synthetic_run(shift=1)
    with pytest.raises(loop.BenchError, match="division periods"):
        loop.settling_record(Folder(), edges, time, fdiv, ref)


def test_settling_record_without_divider_edges_fails():
    edges, time, fdiv, ref, _ = synthetic_run()
    with pytest.raises((loop.BenchError, loop.measure.MeasureError)):
        loop.settling_record(Folder(), edges, time, np.zeros_like(fdiv), ref)


def test_settling_record_with_oscillator_edges_short_of_the_divider_fails():
    edges, time, fdiv, ref, _ = synthetic_run()
    with pytest.raises((loop.BenchError, loop.measure.MeasureError)):
        loop.settling_record(Folder(), edges[: edges.size // 2], time, fdiv, ref)


# the whole settling run on a stand-in for ngspice

class FakeSettle:
    """Writes what the settling deck would, for an oscillator PPM off the channel and a pump kick of
    0.05 V for 200 ps at each reference edge."""

    def __init__(self, folder, ppm=5.0, skip=None, garble=False):
        self.folder = folder
        self.vdd = 1.2
        self.ppm = ppm
        self.skip = skip
        self.garble = garble

    def simulate(self, deck, params=None, name=None):
        stop = float(params["tstop"].rstrip("n")) * 1e-9
        tref = float(params["tref"].rstrip("n")) * 1e-9
        frequency = loop.TARGET_HZ * (1 + self.ppm * 1e-6)
        edges = (np.arange(int(stop * frequency)) + 0.5) / frequency
        release_file = self.folder / "release_edges.txt"
        first = int(release_file.read_text()) if release_file.is_file() else HELD
        index = [int(np.searchsorted(edges, loop.RELEASE + 0.3e-9)) + first - 1]
        for bits, _ in [(HELD - 16, 0)] + mash.sequence(WORD, int(stop * loop.REFERENCE_HZ) + 2):
            if index[-1] + 16 + bits >= edges.size:
                break
            index.append(index[-1] + 16 + bits)
        divided = edges[index] + 100e-12
        references = tref + 90e-12 + np.arange(int((stop - tref) * loop.REFERENCE_HZ) + 1) / loop.REFERENCE_HZ
        references = references[references < stop - 5e-9]
        kicks = references[references > loop.RELEASE]
        corners = np.concatenate([divided, divided + 2e-9, references, references + 4e-9, kicks + 200e-12])
        dense = (kicks[:, None] + np.linspace(0, 200e-12, 21)[None, :]).ravel()
        time = np.unique(np.concatenate([np.arange(0, stop, 1e-9), [stop], corners - RAMP, corners + RAMP,
                                         dense]))
        vctrl = 0.7 + 0.05 * pulses(time, kicks, 200e-12, high=1.0)
        columns = [vctrl, pulses(time, divided, 2e-9), pulses(time, references, 4e-9)]
        np.savetxt(self.folder / "loop_settle.txt", np.column_stack([v for c in columns for v in (time, c)]))
        if self.skip is not None and edges.size > self.skip:
            edges = np.delete(edges, self.skip)
        lines = [f"{edge * 1e9:.6f}" for edge in edges]
        if self.garble:
            lines[100] = "1.2.3"
        (self.folder / "vco_edges.txt").write_text("\n".join(lines) + "\n")
        return f"kasdeg_divider_model: first edge {first} oscillator edges after release\n"


CURVE = [3.47e9, 3.49e9, 3.51e9, 3.53e9, 3.55e9]


def test_settling_run_reads_frequency_error_mean_and_delay(tmp_path):
    run = FakeSettle(tmp_path)
    found = loop.settling_run(run, 7, 0.6975, CURVE, release_edge=loop.RELEASE + 4.75e-9)
    assert found["freq_err_ppm"] == pytest.approx(5.0, abs=0.01)
    assert found["vctrl_mean_v"] == pytest.approx(0.7 + 0.05 * 200e-12 * loop.REFERENCE_HZ, abs=2e-5)
    assert found["ref_delay_ps"] == pytest.approx(90.0, abs=0.01)
    assert 2 <= found["release_edges"] <= 31
    assert abs(found["release_fit_ps"]) < 1e12 / loop.TARGET_HZ
    assert found["record"]["t_s"].size > 300


def test_settling_run_with_the_oscillator_slow_reads_a_negative_error(tmp_path):
    found = loop.settling_run(FakeSettle(tmp_path, ppm=-3.0), 7, 0.6975, CURVE,
                              release_edge=loop.RELEASE + 4.75e-9)
    assert found["freq_err_ppm"] == pytest.approx(-3.0, abs=0.01)


def test_settling_run_with_a_lost_oscillator_edge_fails(tmp_path):
    with pytest.raises(loop.BenchError, match="skip a period"):
        loop.settling_run(FakeSettle(tmp_path, skip=5000), 7, 0.6975, CURVE, release_edge=loop.RELEASE + 4.75e-9)


def test_settling_run_with_a_garbled_edge_file_fails(tmp_path):
    with pytest.raises(loop.BenchError, match="garbled"):
        loop.settling_run(FakeSettle(tmp_path, garble=True), 7, 0.6975, CURVE, release_edge=loop.RELEASE + 4.75e-9)
