import pathlib

import numpy as np
import pytest

from model.__main__ import CaseFileError, main, read_words
from model.fit import FitError, filter_devices, probe_lines
from model.params import default_typ
from model.simulate import settle_time

CASES = pathlib.Path(__file__).resolve().parent / "cases"

FILTER = """.subckt kasdeg_lpf in vctrl vss
XR1 in zero vss rppd w=1u l=44.6u m=1 b=0
XC1 zero vss cap_cmim w=30u l=30u m=22
XC2 in vss cap_cmim w=14u l=14u m=1
XR3 in vctrl vss rppd w=1u l=3.8u m=1 b=0
XC3 vctrl vss cap_cmim w=33.6u l=33.6u m=1
.ends
"""


def test_filter_roles_follow_the_connections_not_the_names():
    swapped = FILTER.replace("XR1 in zero", "XRA in zero").replace("XR3 in vctrl", "XR1 in vctrl")
    roles = filter_devices(swapped)
    assert roles["r1"][0][0] == "XRA" and roles["r3"][0][0] == "XR1"
    assert roles["c1"][0][0] == "XC1" and roles["c3"][0][0] == "XC3"
    lines = probe_lines(roles)
    assert "XC1_c1_0 c1_a 0 cap_cmim w=30u l=30u m=22" in lines
    assert "XRA_r1_0 r1_a 0 0 rppd w=1u l=44.6u m=1 b=0" in lines


@pytest.mark.parametrize("text", [
    "",
    FILTER.replace("XC3 vctrl vss", "XC3 vctrl zero"),
    FILTER.replace("XR3 in vctrl vss rppd w=1u l=3.8u m=1 b=0\n", ""),
    FILTER.replace("rppd w=1u l=3.8u", "unknown_r w=1u l=3.8u"),
    FILTER.replace("XC1 zero vss", "XC1 zero2 vss"),
    FILTER.replace(".ends\n", ""),
])
def test_garbled_filter_netlist_fails(text):
    with pytest.raises(FitError):
        filter_devices(text)


def test_settle_time_is_the_end_of_the_first_good_window():
    n_div, window = 28.0, 16
    times = np.arange(400) * 8e-9
    errors = np.where(np.arange(400) < 100, 50e-6, 2e-6)
    theta = np.concatenate([[0.0], np.cumsum(n_div * (1 + errors[:-1]))])
    # cycles 0 to 99 run 50 ppm fast and the rest 2 ppm, so a window holding three fast cycles
    # averages over 10 ppm and the first good window starts at cycle 98
    assert settle_time(times, theta, n_div, 0.0, window=window) == pytest.approx(times[98 + window])
    assert settle_time(times, theta, n_div, 0.0, tolerance_ppm=60, window=window) == pytest.approx(times[window])
    slow = np.concatenate([[0.0], np.cumsum(n_div * (1 - errors[:-1]))])
    assert settle_time(times, slow, n_div, 0.0, window=window) == pytest.approx(times[98 + window])


def test_a_run_that_ends_off_frequency_never_settles():
    times = np.arange(100) * 8e-9
    theta = np.arange(100) * 28.0 * (1 + 20e-6)
    assert settle_time(times, theta, 28.0, 0.0) is None
    with pytest.raises(ValueError):
        settle_time(times[:20], theta[:20], 28.0, 0.0)


def test_example_case_files_read():
    assert len(read_words(CASES / "channels.txt", sequences=False)) == 3
    assert [len(words) for words in read_words(CASES / "hops.txt", sequences=True)] == [3, 2]


@pytest.mark.parametrize("text", ["", "# nothing\n", "473179567 475863922\n", "28.2\n", "999\n"])
def test_garbled_channel_file_fails(tmp_path, text):
    path = tmp_path / "channels.txt"
    path.write_text(text)
    with pytest.raises(CaseFileError):
        read_words(path, sequences=False)
    assert main(["--params", str(tmp_path / "absent.json"), "--channels", str(path)]) == 2


def test_command_line_locks_a_channel(tmp_path, capsys):
    params = tmp_path / "typ.json"
    default_typ().save(params)
    channels = tmp_path / "one.txt"
    channels.write_text("473179567\n")
    assert main(["--params", str(params), "--channels", str(channels)]) == 0
    row = capsys.readouterr().out.splitlines()[-1].split()
    assert row[1] == "473179567" and row[3] == "7"
    assert 5 < float(row[4]) < 15 and abs(float(row[5])) < 10 and row[6] == "yes"


def test_preset_point_and_resistance():
    from model.fit import preset_point
    volts = np.linspace(0.2, 1.0, 81)
    point, ohms = preset_point(volts, (0.6 - volts) / 5e3)
    assert point == pytest.approx(0.6, abs=1e-9) and ohms == pytest.approx(5e3, rel=1e-6)
    with pytest.raises(FitError):
        preset_point(volts, (volts - 0.6) / 5e3)
    with pytest.raises(FitError):
        preset_point(volts, np.full(volts.size, 1e-6))


def divider_waves(release_s, delay_s, freq_hz=3.5e9):
    time = np.arange(0, 40e-9, 2e-12)
    osc = np.sin(2 * np.pi * freq_hz * time)
    reset = np.where(time < release_s, 1.2, 0.0)
    fdiv = np.where((time > release_s + delay_s) & (time < release_s + delay_s + 2e-9), 1.2, 0.0)
    return time, osc, fdiv, reset


def test_release_periods_count_from_the_release():
    from model.fit import release_periods
    time, osc, fdiv, reset = divider_waves(18e-9, 5.2e-9)
    found = release_periods(time, osc, fdiv, reset, 0.6, [(18e-9, 28)])
    assert found[28] == pytest.approx(5.2e-9 * 3.5e9, rel=1e-3)
    # an edge that comes before the release, and none after, must fail
    time, osc, fdiv, reset = divider_waves(18e-9, -3e-9)
    with pytest.raises(FitError):
        release_periods(time, osc, fdiv, reset, 0.6, [(18e-9, 28)])
    with pytest.raises(FitError):
        release_periods(time, np.zeros(time.size), fdiv, reset, 0.6, [(18e-9, 28)])
