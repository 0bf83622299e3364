import pathlib
import re
import shutil
import subprocess

import pytest

from kasdeg import mash
from model import control
from model.control import Control
from model.loop import Loop
from model.params import default_typ
from tests.toy_plant import ToyPlant, run

ROOT = pathlib.Path(__file__).resolve().parent.parent
BANDS = [3.80e9 - 35e6 * band for band in range(16)]
FIELDS = ("band", "osc_enable", "preset", "pfd_enable", "div_reset", "p", "dac", "icp", "lock", "lol", "err",
          "state")


def expected_row(outputs):
    magnitude = abs(outputs["dac_word"])
    dac = (64 if outputs["dac_word"] < 0 else 0) | magnitude
    return [outputs["band"], int(outputs["osc_enable"]), int(outputs["preset"]), int(outputs["pfd_enable"]),
            int(outputs["div_reset"]), outputs["modulus"] - 16, dac, outputs["icp_code"], int(outputs["lock"]),
            int(outputs["lol"]), int(outputs["err"]), outputs["state"]]


@pytest.fixture(scope="module")
def replay_binary(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not installed")
    binary = tmp_path_factory.mktemp("rtl") / "replay.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", "ctrl_replay_tb",
                    str(ROOT / "tests/cases/ctrl_replay_tb.sv"), *map(str, sorted((ROOT / "rtl").glob("*.sv")))],
                   check=True)
    return binary


def replay(binary, tmp_path, record):
    events = tmp_path / "events.txt"
    events.write_text("".join(" ".join(str(value) for value in row[:9]) + "\n" for row in record))
    result = subprocess.run(["vvp", "-n", str(binary), f"+events={events}"], check=True, capture_output=True,
                            text=True)
    assert "saturated" not in result.stdout + result.stderr
    rows = [line.split() for line in result.stdout.splitlines() if re.fullmatch(r"[-0-9xXzZ ]+", line)]
    return [[int(value) if value.lstrip("-").isdigit() else None for value in row[:12]] for row in rows]


def compare(binary, tmp_path, record):
    rtl = replay(binary, tmp_path, record)
    assert len(rtl) == len(record)
    for index, (row, event) in enumerate(zip(rtl, record)):
        expected = expected_row(event[9])
        if row != expected:
            diff = {name: (a, b) for name, a, b in zip(FIELDS, row, expected) if a != b}
            pytest.fail(f"event {index} ({event[0]}): RTL and copy differ in {diff}")


def cold_lock(n, stop_s=13e-6, bands=BANDS, actions=(), dead=False, registers=None):
    ctrl = Control(registers)
    ctrl.set_inputs(enable=True, chan_word=mash.channel_word(n))
    plant = ToyPlant(bands, dead=dead)
    record = []
    run(ctrl, plant, stop_s, actions, record)
    return ctrl, record


# register reset values

def test_register_resets_from_rtl():
    resets = control.register_resets()
    assert control.pump_code() == 2
    assert resets[0x1] == 26 and resets[0x3] == 49


def test_register_resets_missing_value_fails(tmp_path):
    source = (ROOT / "rtl/kasdeg_regs.sv").read_text().replace("RESET_HOP ", "HOP_DEFAULT ")
    path = tmp_path / "regs.sv"
    path.write_text(source)
    with pytest.raises(ValueError):
        control.register_resets(path)


def test_register_resets_garbled_file_fails(tmp_path):
    path = tmp_path / "regs.sv"
    path.write_text("module kasdeg_regs; endmodule\n")
    with pytest.raises(ValueError):
        control.register_resets(path)


# search against known bands

def test_search_keeps_nearest_band():
    ctrl, _ = cold_lock(28.2)
    kept = [entry for entry in ctrl.decisions if entry[0] == "kept"]
    # 3.525 GHz lies 5 MHz from band 8 and 30 MHz from band 7
    assert kept and kept[-1][1] == 8
    assert ctrl.outputs()["lock"]


@pytest.mark.parametrize("n", [27.62, 27.9, 28.05, 28.37, 28.6, 28.79])
def test_search_keeps_nearest_band_over_range(n):
    ctrl, _ = cold_lock(n, stop_s=10e-6)
    nearest = min(range(16), key=lambda band: abs(BANDS[band] - n * 125e6))
    assert [entry for entry in ctrl.decisions if entry[0] == "kept"][-1][1] == nearest


def test_rtl_matches_copy_cold_lock(replay_binary, tmp_path):
    _, record = cold_lock(28.2)
    compare(replay_binary, tmp_path, record)


def test_rtl_matches_copy_fast_bands(replay_binary, tmp_path):
    bands = [3.97e9 - 31e6 * band for band in range(16)]
    ctrl, record = cold_lock(27.8812, bands=bands)
    assert ctrl.outputs()["lock"]
    compare(replay_binary, tmp_path, record)


def test_dead_oscillator_errs_after_one_retry(replay_binary, tmp_path):
    ctrl, record = cold_lock(28.2, stop_s=4e-6, dead=True)
    assert [entry[0] for entry in ctrl.decisions if entry[0] != "decide"] == ["dead", "dead"]
    assert ctrl.outputs()["err"] and ctrl.retried
    compare(replay_binary, tmp_path, record)


class LateAtClose(ToyPlant):
    """The toy loop with its divider released a whole reference cycle late when the loop closes."""

    def set_controls(self, **controls):
        closing = controls.get("pfd_enable", self.controls["pfd_enable"])
        self.release_delay_s = 13.3e-9 if closing else 5.3e-9
        super().set_controls(**controls)


@pytest.mark.parametrize("late", [False, True])
def test_lock_with_the_count_one_off_takes_it_as_baseline(replay_binary, tmp_path, late):
    ctrl = Control()
    ctrl.set_inputs(enable=True, chan_word=mash.channel_word(28.2))
    plant = LateAtClose(BANDS) if late else ToyPlant(BANDS)
    record = []
    run(ctrl, plant, 16e-6, (), record)
    states = [event[9]["state"] for event in record]
    searches = sum(1 for before, after in zip(states, states[1:]) if after == control.SEARCH != before)
    outputs = ctrl.outputs()
    assert searches == 1 and outputs["lock"] and not outputs["err"] and not outputs["lol"]
    assert ctrl.offset == (1 if late else 0)
    compare(replay_binary, tmp_path, record)


def test_unreachable_target_errs_after_one_retry(replay_binary, tmp_path):
    # 3.875 GHz is 75 MHz above the top band
    ctrl, record = cold_lock(31.0, stop_s=20e-6)
    assert [entry[0] for entry in ctrl.decisions if entry[0] in ("kept", "miss")] == ["miss", "miss"]
    assert ctrl.outputs()["err"]
    compare(replay_binary, tmp_path, record)


# hops

def hop_to(n):
    return lambda ctrl: ctrl.set_inputs(chan_word=mash.channel_word(n))


@pytest.mark.parametrize("n, kind", [(28.2 + 0.05, "stay"), (28.2 - 0.08, "stay"), (28.2 + 0.2, "step"),
                                     (28.2 - 0.25, "step"), (28.2 + 0.8, "search")])
def test_hop_rule(replay_binary, tmp_path, n, kind):
    ctrl, record = cold_lock(28.2, stop_s=17e-6, actions=[(13e-6, hop_to(n))])
    assert [hop[0] for hop in ctrl.hops] == [kind]
    compare(replay_binary, tmp_path, record)


def test_two_hops_judged_against_band(replay_binary, tmp_path):
    # two 11 MHz steps from band 8's centre: the first stays, and the second is judged against the band's
    # count, not the first hop
    ctrl, record = cold_lock(28.16, stop_s=15e-6, actions=[(13e-6, hop_to(28.248)), (13.1e-6, hop_to(28.336))])
    assert [hop[0] for hop in ctrl.hops] == ["stay", "step"]
    compare(replay_binary, tmp_path, record)


def test_word_written_mid_search(replay_binary, tmp_path):
    ctrl, record = cold_lock(28.2, stop_s=15e-6, actions=[(4e-6, hop_to(28.6))])
    assert [entry for entry in ctrl.decisions if entry[0] == "kept"][-1][1] == 6
    assert ctrl.outputs()["lock"]
    compare(replay_binary, tmp_path, record)


# modulator

def test_modulator_sequence_in_lock():
    word = mash.channel_word(28.2)
    _, record = cold_lock(28.2, stop_s=12e-6)
    start = max(index for index, event in enumerate(record) if event[9]["div_reset"]) + 1
    rows = [event[9] for event in record[start:] if event[0] == 2]
    # the first clock after release adds no fraction, because the word reaches the fdiv side on it
    modulator = mash.Mash()
    reference = []
    for index in range(len(rows)):
        modulator.clock(word if index else word & ~mash.MASK)
        reference.append((modulator.modulus_bits(word), modulator.residue))
    assert [row["modulus"] - 16 for row in rows] == [bits for bits, _ in reference]
    # the cancellation word trails the modulator by one clock and has the opposite sign
    assert [row["dac_word"] for row in rows[1:]] == [-residue for _, residue in reference[:-1]]


def test_rtl_matches_copy_register_writes(replay_binary, tmp_path):
    actions = [(0.5e-6, lambda ctrl: ctrl.write(0x0, 0x25)), (0.6e-6, lambda ctrl: ctrl.write(0x1, 40))]
    ctrl, record = cold_lock(28.2, stop_s=1.0e-6, actions=actions)
    assert ctrl.read(0x0) == 0x25 and ctrl.read(0x1) == 40 and ctrl.outputs()["icp_code"] == 5
    compare(replay_binary, tmp_path, record)


# gate level

@pytest.fixture(scope="module")
def gate_binary(tmp_path_factory):
    for tool in ("yosys", "iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    folder = tmp_path_factory.mktemp("gate")
    netlist = folder / "kasdeg_ctrl_gates.v"
    sources = " ".join(str(path) for path in sorted((ROOT / "rtl").glob("*.sv")))
    subprocess.run(["yosys", "-q", "-p", f"read_verilog -sv {sources}; synth -top kasdeg_ctrl -flatten; "
                    f"opt_clean; write_verilog -noattr {netlist}"], check=True, capture_output=True)
    binary = folder / "replay.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", "ctrl_replay_tb",
                    str(ROOT / "tests/cases/ctrl_replay_tb.sv"), str(netlist)], check=True)
    return binary


@pytest.mark.parametrize("skew_ns", [-0.6, -0.3, 0.0, 0.3, 0.6])
def test_gate_level_hop_27_99_to_28_01(gate_binary, tmp_path, skew_ns):
    # the synthesised netlist, with the divider skewed against the reference, takes the hop whole
    ctrl = Control()
    ctrl.set_inputs(enable=True, chan_word=mash.channel_word(27.99))
    plant = Loop(default_typ(), seed=1)
    record = []
    run(ctrl, plant, 14.5e-6, [(13e-6, hop_to(28.01))], record, fdiv_skew_s=skew_ns * 1e-9, skew_from_s=11e-6)
    assert [hop[0] for hop in ctrl.hops] == ["stay"]
    moduli = {event[9]["modulus"] for event in record if event[0] == 2 and event[9]["pfd_enable"]}
    assert moduli <= set(range(26, 31))
    compare(gate_binary, tmp_path, record)
