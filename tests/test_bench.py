import pathlib
import subprocess

import pytest

from kasdeg import bench


def test_figures_reads_name_value_lines():
    log = "Circuit: x\nf_low_ghz = 3.41\n  errors = 0\nnot a figure\nvgd_max_v = -1.5e-2\n"
    assert bench.figures(log) == {"f_low_ghz": 3.41, "errors": 0.0, "vgd_max_v": -0.015}


def test_figures_keeps_the_last_of_a_repeated_name():
    assert bench.figures("a = 1\na = 2\n") == {"a": 2.0}


def test_figures_skips_text_and_rejects_garbled_numbers():
    assert bench.figures("a = 1.2.3x\nb = nan\n") == {}
    with pytest.raises(bench.BenchError):
        bench.figures("a = 1.2.3\n")


@pytest.mark.parametrize("line", [
    "Error: Transient op failed, timestep too small",
    "doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with x",
    "Error: no such vector v(out)",
    "meas tran tdelay failed!",
    "Error on line 15 or its substitute:",
])
def test_errors_are_caught(line):
    assert bench.ERROR.search(line) and not bench.RECOVERED.search(line)


@pytest.mark.parametrize("line", [
    "Warning: singular matrix:  check node xpll.ib_div",
    "Warning: Dynamic gmin stepping failed",
    "Warning: source stepping failed",
    "Warning: True gmin stepping failed",
    "OSDI(debug) n.xdiv.xc1.xrqsn.nr1: WARNING: V(i1,c) voltage is greater than specified byWarning: Dynamic gmin stepping failed",
])
def test_recovered_warnings_pass(line):
    assert not (bench.ERROR.search(line) and not bench.RECOVERED.search(line))


def test_run_needs_header_and_netlist(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(bench.BenchError):
        bench.Run(tmp_path / "run")
    with pytest.raises(bench.BenchError):
        bench.Run(tmp_path / "run", header=tmp_path / "absent.spice", netlist=tmp_path / "absent.spice")


def test_param_override_must_find_its_line(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    run = bench.Run(tmp_path / "run", header=header, netlist=header)
    with pytest.raises(bench.BenchError):
        run.simulate("loop/vco_preset.sp", params={"no_such_parameter": 1})


def script_bench(tmp_path, monkeypatch, name, body):
    """A bench script NAME in a scratch project, with the signoff variables pointing at it."""
    script = tmp_path / "benches" / f"{name}.py"
    script.parent.mkdir()
    script.write_text(body)
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    monkeypatch.setattr(bench, "ROOT", tmp_path)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(header))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))


def test_a_list_prints_every_value_under_one_name(tmp_path, monkeypatch, capsys):
    script_bench(tmp_path, monkeypatch, "listed",
                 "def main(run):\n    return {'bandwidth_mhz': [1.2, 2.7], 'margin_deg': 51.0}\n")
    assert bench.main(["bench", "listed"]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed == ["bandwidth_mhz = 1.2", "bandwidth_mhz = 2.7", "margin_deg = 51"]


def test_a_recovered_warning_behind_debug_output_is_not_an_error():
    line = "OSDI(debug) n.xdivWarning: Dynamic gmin stepping failed"
    assert bench.ERROR.search(line) and bench.RECOVERED.search(line)


def test_a_failed_operating_point_is_still_an_error():
    line = "Error: The operating point could not be simulated successfully."
    assert bench.ERROR.search(line) and not bench.RECOVERED.search(line)


def test_the_extracted_flag_reaches_the_bench(tmp_path, monkeypatch, capsys):
    script_bench(tmp_path, monkeypatch, "flagged",
                 "def main(run):\n    return {'extracted': 1.0 if run.extracted else 0.0}\n")
    assert bench.main(["bench", "flagged", "--extracted"]) == 0
    assert bench.main(["bench", "flagged"]) == 0
    assert capsys.readouterr().out.splitlines() == ["extracted = 1", "extracted = 0"]
    assert bench.main(["bench", "flagged", "--schematic"]) == 2


class FakeNgspice:
    """Stands in for ngspice: the first FAILURES runs print a failed operating point."""

    def __init__(self, failures):
        self.failures = failures
        self.decks = []

    def __call__(self, command, cwd, **kwargs):
        deck = (pathlib.Path(cwd) / command[-1]).read_text()
        self.decks.append(deck)
        failed = len(self.decks) <= self.failures
        if "wrnodev" in deck:
            (pathlib.Path(cwd) / bench.OP_NODES).write_text(
                "* Intermediate Transient Solution\n.ic v(a) = 1.5\n.ic v(n.x1.m1#dbody) = 0.2\n.ic v(x1.b) = 0.25\n")
        text = "Error: The operating point could not be simulated successfully.\n" if failed else "gain = 2\n"
        return subprocess.CompletedProcess(command, 0, stdout=text)


def deck_run(tmp_path, monkeypatch, failures):
    deck = tmp_path / "benches" / "op.sp"
    deck.parent.mkdir()
    deck.write_text("* op\n.param x = 1\n.control\nop\nwrnodev op_nodes.ic\n.endc\n.end\n")
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    monkeypatch.setattr(bench, "ROOT", tmp_path)
    fake = FakeNgspice(failures)
    monkeypatch.setattr(bench.subprocess, "run", fake)
    return bench.Run(tmp_path / "run", header=header, netlist=header), fake


def test_a_failed_operating_point_runs_again_with_the_shunt(tmp_path, monkeypatch):
    run, fake = deck_run(tmp_path, monkeypatch, failures=1)
    assert "gain = 2" in run.simulate("op.sp")
    assert run.op_retries["op"] == 1
    assert len(fake.decks) == 2
    assert ".option" not in fake.decks[0]
    assert fake.decks[1].index(".option rshunt=1e12") < fake.decks[1].index(".control")
    assert (run.folder / "op.op1.log").is_file()


def test_a_good_operating_point_runs_once(tmp_path, monkeypatch):
    run, fake = deck_run(tmp_path, monkeypatch, failures=0)
    run.simulate("op.sp")
    assert run.op_retries["op"] == 0 and len(fake.decks) == 1


def test_an_operating_point_that_never_converges_fails(tmp_path, monkeypatch):
    run, fake = deck_run(tmp_path, monkeypatch, failures=10)
    with pytest.raises(bench.BenchError):
        run.simulate("op.sp")
    assert len(fake.decks) == len(bench.OP_RETRIES)
    assert not any(bench.OP_GUESS in deck for deck in fake.decks)


def test_a_good_operating_point_leaves_nodesets_for_the_next_deck(tmp_path, monkeypatch):
    run, fake = deck_run(tmp_path, monkeypatch, failures=0)
    run.simulate("op.sp", name="first")
    guess = (run.folder / bench.OP_GUESS).read_text().splitlines()
    assert guess == [".nodeset v(a) = 1.5", ".nodeset v(x1.b) = 0.25"]
    fake.failures = 1 + len(bench.OP_RETRIES)
    run.simulate("op.sp", name="second")
    assert run.op_retries["second"] == len(bench.OP_RETRIES)
    assert fake.decks[-1].index(f".include {bench.OP_GUESS}") < fake.decks[-1].index(".control")
