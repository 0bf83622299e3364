import importlib.util
import pathlib

import numpy as np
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


# power-up stops

COLLAPSE = ("cycles_early.sp: ngspice exit 1; doAnalyses: TRAN:  Timestep too small; time = 3.94253e-08, "
            "timestep = 6.25e-23: trouble with xpll.xbuf.xqtop")


def test_power_up_stop_reads_the_collapse_time():
    assert loop.power_up_stop(COLLAPSE) == pytest.approx(39.4253e-9, rel=1e-6)


def test_power_up_stop_is_none_for_another_error():
    assert loop.power_up_stop("loop.sp: ngspice exit 1; Error: no such vector clk_out_p") is None


@pytest.mark.parametrize("message", [COLLAPSE.replace("3.94253e-08", "3.9.4e-08"), COLLAPSE + "; " + COLLAPSE])
def test_power_up_stop_garbled_or_doubled_fails(message):
    with pytest.raises(loop.BenchError):
        loop.power_up_stop(message)


class StoppingRun:
    """A run whose first STOPS whole-deck runs collapse at the given times."""

    def __init__(self, folder, stops):
        self.folder = folder
        self.stops = list(stops)
        self.ramps = []
        self.cpu_seconds = {}

    def simulate(self, deck, params=None, name=None):
        self.ramps.append(params.get("tramp"))
        self.cpu_seconds[name] = 1.0
        (self.folder / f"{name}.log").write_text("log\n")
        if self.stops:
            stop = self.stops.pop(0)
            raise loop.BenchError(COLLAPSE.replace("3.94253e-08", f"{stop:.6g}"))
        return "done"


@pytest.fixture
def no_stops(monkeypatch):
    monkeypatch.setattr(loop, "power_up_stops", [])


def test_a_power_up_stop_is_repeated_with_the_next_ramp_and_kept(tmp_path, no_stops):
    run = StoppingRun(tmp_path, [39.4e-9])
    assert loop.simulate(run, "loop/power_up.sp", {"b0": 1}, "whole_power_up") == "done"
    assert run.ramps == ["10n", "11n"]
    assert loop.power_up_stops == [("whole_power_up", 10e-9, pytest.approx(39.4e-9))]
    assert (tmp_path / "whole_power_up_ramp10n_stopped.log").is_file()
    assert set(run.cpu_seconds) == {"whole_power_up", "whole_power_up_ramp10n_stopped"}
    # the next run keeps the ramp that served
    loop.simulate(run, "loop/power_up.sp", {"b0": 1}, "again_power_up")
    assert run.ramps[-1] == "11n"


def test_a_stop_after_the_power_up_fails(tmp_path, no_stops):
    run = StoppingRun(tmp_path, [loop.POWER_UP_RUN + 1e-9])
    with pytest.raises(loop.BenchError, match="Timestep too small"):
        loop.simulate(run, "loop/power_up.sp", {}, "whole_power_up")
    assert run.ramps == ["10n"] and loop.power_up_stops == []


def test_a_stop_in_every_ramp_fails(tmp_path, no_stops):
    run = StoppingRun(tmp_path, [39e-9] * len(loop.RAMPS))
    with pytest.raises(loop.BenchError):
        loop.simulate(run, "loop/power_up.sp", {}, "whole_power_up")
    assert run.ramps == [f"{ramp * 1e9:g}n" for ramp in loop.RAMPS]


def test_a_deck_without_a_ramp_is_not_repeated(tmp_path, no_stops):
    run = StoppingRun(tmp_path, [39e-9])
    with pytest.raises(loop.BenchError):
        loop.simulate(run, "loop/settle.sp", {}, "settle")
    assert run.ramps == [None]


INITIAL = ("loop.sp: ngspice exit 0; doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with "
           "xpll.xbias.xq1:npn13g2_nx_vbic-instance q.xpll.xbias.xq1.qnpn13g2")


class StartingRun(StoppingRun):
    """A run whose power-ups pass and whose first MAIN whole-deck runs stop at their first time point."""

    def __init__(self, folder, main, message=INITIAL):
        super().__init__(folder, [])
        self.main = main
        self.message = message

    def simulate(self, deck, params=None, name=None):
        self.ramps.append(params.get("tramp"))
        self.cpu_seconds[name] = 1.0
        (self.folder / f"{name}.log").write_text("log\n")
        if deck == "loop/power_up.sp":
            (self.folder / "whole_start.ic").write_text(START)
        elif self.main:
            self.main -= 1
            raise loop.BenchError(self.message)
        return "done"


def test_a_main_run_stopped_at_its_start_is_repeated_from_the_next_ramp(tmp_path, no_stops):
    run = StartingRun(tmp_path, 1)
    assert loop.simulate(run, "loop.sp", {"b0": 1}, "whole") == "done"
    assert run.ramps == ["10n", None, "11n", None]
    assert loop.power_up_stops == [("whole", 10e-9, 0.0)]
    assert (tmp_path / "whole_ramp10n_stopped.log").is_file()


def test_a_main_run_stopped_at_every_ramp_fails(tmp_path, no_stops):
    run = StartingRun(tmp_path, len(loop.RAMPS))
    with pytest.raises(loop.BenchError, match="initial timepoint"):
        loop.simulate(run, "loop.sp", {}, "whole")
    assert run.ramps.count(None) == len(loop.RAMPS)


def test_a_main_run_stopped_later_is_not_repeated(tmp_path, no_stops):
    run = StartingRun(tmp_path, 1, COLLAPSE)
    with pytest.raises(loop.BenchError, match="Timestep too small"):
        loop.simulate(run, "loop.sp", {}, "whole")
    assert run.ramps == ["10n", None] and loop.power_up_stops == []


# the whole deck's two phase steps, on a synthetic record

class Folder:
    def __init__(self, folder):
        self.folder = folder
        self.vdd = 1.2
        self.vddh = 2.5


def write_columns(path, time, columns):
    data = np.column_stack([value for column in columns for value in (time, column)])
    np.savetxt(path, data)


def whole_record(folder, slope_early=1e6, slope_late=-1e6, drop_edge=False, ivddh=-0.020, ivdd=-0.002):
    """Output, divider and reference of a loop in lock, with C1 moving at the given rates in V/s."""
    step = 5.6e-12
    osc_hz = loop.TARGET_HZ
    stop = loop.WHOLE_RELEASE + 200e-9
    time = np.arange(0.0, stop, step)
    output = np.sin(2 * np.pi * osc_hz * time)
    edges = (np.arange(int(stop * osc_hz)) + 0.25) / osc_hz
    moduli = [HELD] + [16 + bits for bits, _ in mash.sequence(WORD, 40)]
    first = np.searchsorted(edges, loop.WHOLE_RELEASE + 5.3e-9)
    divided = [first]
    for modulus in moduli:
        divided.append(divided[-1] + modulus)
    divided = [index for index in divided if index < edges.size]
    if drop_edge:
        divided.pop(6)
    fdiv = np.zeros_like(time)
    for index in divided:
        fdiv[(time >= edges[index]) & (time < edges[index] + 2e-9)] = 1.2
    start = edges[divided[1]] - loop.PHASE_ERROR
    late = start + 2 * loop.PHASE_ERROR
    period = 1 / loop.REFERENCE_HZ
    ref = np.zeros_like(time)
    for k in range(2 * loop.CYCLES + 1):
        edge = (start if k < loop.CYCLES else late) + k * period
        ref[(time >= edge) & (time < edge + period / 2)] = 1.2
    middle = start + (loop.CYCLES - 0.5) * period
    c1 = 0.6 + np.where(time < start, 0.0, slope_early * (np.minimum(time, middle) - start))
    c1 = c1 + np.where(time < middle, 0.0, slope_late * (time - middle))
    run = Folder(folder)
    write_columns(folder / "loop_out.txt", time, [output, output])
    write_columns(folder / "loop_slow.txt", time, [c1, fdiv, ref, np.full_like(time, ivddh),
                                                   np.full_like(time, ivdd), c1])
    return run, start, late


def test_whole_cycles_of_a_loop_in_lock(tmp_path):
    run, start, late = whole_record(tmp_path)
    found = loop.whole_cycles(run, start, late)
    assert found["count_errors"] == 0
    assert found["periods"] >= 2 * loop.CYCLES
    assert found["correction_early_v"] == pytest.approx(1e6 * (loop.CYCLES - 0.5) / loop.REFERENCE_HZ, rel=1e-3)
    assert found["correction_late_v"] == pytest.approx(-1e6 * (late - start + loop.CYCLES / loop.REFERENCE_HZ),
                                                       rel=1e-3)
    assert found["power_w"] == pytest.approx(2.5 * 0.020 + 1.2 * 0.002, rel=1e-6)
    assert loop.sign_errors(found["correction_early_v"], found["correction_late_v"]) == 0


def test_whole_cycles_with_the_corrections_reversed_fail_the_sign(tmp_path):
    run, start, late = whole_record(tmp_path, slope_early=-1e6, slope_late=1e6)
    found = loop.whole_cycles(run, start, late)
    assert loop.sign_errors(found["correction_early_v"], found["correction_late_v"]) == 2


def test_whole_cycles_count_a_dropped_divider_edge(tmp_path):
    run, start, late = whole_record(tmp_path, drop_edge=True)
    assert loop.whole_cycles(run, start, late)["count_errors"] >= 1


def test_whole_cycles_of_a_run_cut_short_fail(tmp_path):
    run, start, late = whole_record(tmp_path)
    with pytest.raises(loop.BenchError, match="stopped"):
        loop.whole_cycles(run, start, late + 50e-9)


def test_whole_cycles_without_records_fail(tmp_path):
    with pytest.raises(loop.measure.MeasureError):
        loop.whole_cycles(Folder(tmp_path), 150e-9, 150.8e-9)


# the whole deck's start from its power-up

START = (ROOT / "tests/cases/whole_start.ic").read_text()


def test_start_lines_keep_the_circuit_nodes():
    lines = loop.start_lines(START).splitlines()
    assert len(lines) == 114
    assert all(line.startswith(".ic v(xpll.") or line.startswith(".ic v(") for line in lines)
    nodes = {line[len(".ic v("):line.index(")")] for line in lines}
    for left_out in ("vddh", "vctrl", "still", "hold", "xpll.cp_out", "xpll.xvco.xlevel.ref_tap",
                     "xpll.xvco.xvaractor.tap23", "xpll.xbias.xrs.dt"):
        assert left_out not in nodes


def test_start_lines_copy_the_voltages():
    line = next(line for line in START.splitlines() if line.startswith(".ic v(xpll.xbias.va)"))
    node, volts = line[len(".ic v("):].split(") = ")
    assert f".ic v({node})={float(volts):.9g}" in loop.start_lines(START).splitlines()


def test_start_lines_with_a_garbled_voltage_fail():
    line = next(line for line in START.splitlines() if line.startswith(".ic v(xpll.xbias.va)"))
    with pytest.raises(loop.BenchError, match="garbled"):
        loop.start_lines(START.replace(line, line.split(" = ")[0] + " = 1.2.3"))


def test_start_lines_of_a_cut_file_fail():
    with pytest.raises(loop.BenchError, match="only"):
        loop.start_lines("\n".join(START.splitlines()[:40]))


def test_start_lines_of_an_empty_file_fail():
    with pytest.raises(loop.BenchError):
        loop.start_lines("")



class PresetRuns:
    """Oscillator runs of bands 50 MHz apart, band 7 at 3.215 GHz plus 0.5 GHz/V, counted by point."""

    def __init__(self, monkeypatch):
        self.points = []
        monkeypatch.setattr(loop, "oscillator_points", {})
        monkeypatch.setattr(loop, "oscillator_run", self.run)

    def run(self, run, code, vctrl, time_step):
        self.points.append((code, round(vctrl, 4), time_step))
        return 3.215e9 + 0.5e9 * vctrl - 0.05e9 * (code - 7), 500e-15


@pytest.mark.parametrize("vstart, measured", [(0.55, (0.25,)), (0.66, (0.95,)), (0.6, ())])
def test_outer_points_are_run_only_near_the_start(monkeypatch, vstart, measured):
    runs = PresetRuns(monkeypatch)
    inner = [3.215e9 + 0.5e9 * volts for volts in loop.FIT_VOLTS[1:-1]]
    curve = loop.outer_points(None, 7, vstart, inner)
    assert [point[1] for point in runs.points] == list(measured)
    assert curve == pytest.approx([3.215e9 + 0.5e9 * volts for volts in loop.FIT_VOLTS], rel=1e-12)


def test_an_extrapolated_end_follows_its_own_side(monkeypatch):
    PresetRuns(monkeypatch)
    inner = [3.5e9, 3.6e9, 3.65e9]
    curve = loop.outer_points(None, 7, 0.6, inner)
    assert curve[0] == pytest.approx(3.5e9 - 0.1e9 * 0.2 / 0.15)
    assert curve[-1] == pytest.approx(3.65e9 + 0.05e9 * 0.2 / 0.15)


def test_presets_run_each_point_once(monkeypatch):
    runs = PresetRuns(monkeypatch)
    code, vstart, curve = loop.presets(None)
    assert code == 7
    assert 3.215e9 + 0.5e9 * vstart == pytest.approx(loop.TARGET_HZ, rel=1e-9)
    assert (7, 0.95, None) in runs.points and (7, 0.25, None) not in runs.points
    assert len(runs.points) == len(set(runs.points))
    assert loop.oscillator_point(None, code, 0.6)[1] == 500e-15
    assert len(runs.points) == len(set(runs.points))
