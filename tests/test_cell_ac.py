import importlib.util
import math

import numpy as np
import pytest

from kasdeg import bench
from kasdeg.measure import MeasureError

ROOT = bench.ROOT
CELLS = ["kasdeg_vco_cell", "kasdeg_level", "kasdeg_varactor", "kasdeg_bias"]
CORNER = ["mos_tt", "mos_tt", "res_typ", "cap_typ", "hbt_typ", "dio_tt"]
LIBRARIES = ["cornerMOSlv", "cornerMOShv", "cornerRES", "cornerCAP", "cornerHBT", "cornerDIO"]
F0 = 3.3e9


def load():
    spec = importlib.util.spec_from_file_location("bench_cell_ac", ROOT / "benches/cell_ac.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


cell_ac = load()


# core alone

def drawn_cell():
    return (ROOT / "build/netlist/kasdeg_vco_cell.spice").read_text()


def test_core_alone_keeps_the_core_and_drops_the_bank():
    core = cell_ac.core_alone(drawn_cell())
    lines = core.splitlines()
    assert lines[0].split()[:2] == [".subckt", "kasdeg_vco_core"]
    assert lines[0].split()[2:] == drawn_cell().split(".subckt kasdeg_vco_cell")[1].splitlines()[0].split()
    names = {line.split()[0].upper() for line in lines[1:-1]}
    for kept in ("XQ1A", "XQ2B", "XM1", "XM2", "XM3", "XM4", "XR20", "XC4", "XC5", "XQ3A", "XM5", "XR5"):
        assert kept in names
    for dropped in ("XC19", "XR18", "XR19", "XC18", "XM10", "XC17", "XR17", "XM21"):
        assert dropped not in names
    assert "bot_" not in core and " mid " not in core


def test_core_alone_needs_the_cell():
    with pytest.raises(bench.BenchError):
        cell_ac.core_alone(drawn_cell().replace("kasdeg_vco_cell", "other_cell"))


def test_core_alone_refuses_a_second_fixed_mim():
    text = drawn_cell().replace(".ends", "XC99 tank_n tank_p cap_cmim w=5e-6 l=5e-6 m=1\n.ends")
    with pytest.raises(bench.BenchError):
        cell_ac.core_alone(text)


# ratio

def test_ratio_is_the_cell_over_the_pair_in_both_orders():
    assert cell_ac.ceq_ratio(10e-15, 20e-15) == pytest.approx(0.5)
    assert cell_ac.ceq_ratio(20e-15, 10e-15) == pytest.approx(2.0)


def test_negative_cell_counts_by_its_magnitude():
    assert cell_ac.ceq_ratio(-20e-15, 10e-15) == pytest.approx(2.0)


@pytest.mark.parametrize("pair", [-17e-15, 0.0, math.nan])
def test_pair_that_is_no_capacitance_raises(pair):
    with pytest.raises(MeasureError):
        cell_ac.ceq_ratio(5e-15, pair)


# admittance file

def test_garbled_admittance_raises(tmp_path):
    path = tmp_path / "admittance.txt"
    path.write_text("3e9 1 2 3\n3.1e9 1 2 3\n")
    with pytest.raises(MeasureError):
        cell_ac.read_admittance(path)
    with pytest.raises(MeasureError):
        cell_ac.read_admittance(tmp_path / "absent.txt")


def test_frequency_outside_the_sweep_raises():
    freq = np.linspace(2.9e9, 3.7e9, 5)
    with pytest.raises(MeasureError):
        cell_ac.at(freq, np.ones(5) * 1j, 3.8e9)


# the deck on a core of known elements

def known_run(tmp_path, elements):
    kit = bench.KIT / "libs.tech/ngspice/models"
    header = tmp_path / "header.spice"
    header.write_text("".join(f".lib {kit / name}.lib {corner}\n" for name, corner in zip(LIBRARIES, CORNER))
                      + ".temp 27\n.param vdd=1.2\n.param vddh=2.5\n")
    cells = tmp_path / "cells.spice"
    cells.write_text("".join((ROOT / f"build/netlist/{cell}.spice").read_text() for cell in CELLS))
    run = bench.Run(tmp_path / "run", header=header, netlist=cells)
    cell_ac.core_netlist(run)
    cell_ac.write_nodeset(run)
    # dc paths for the ports that a bare element leaves open
    ports = "tank_p tank_n ct ef_p ef_n ibias trim tail band0 band1 band2 band3 vddh vdd vss"
    (run.folder / "core_alone.spice").write_text(
        f".subckt kasdeg_vco_core {ports}\n{elements}\n"
        "rct_top vddh ct 10k\nrct_bottom ct vss 50k\nref_p ef_p vss 10k\nref_n ef_n vss 10k\n"
        "ribias ibias vss 10k\nrtrim trim vss 10k\nrtail tail vss 10k\n.ends\n")
    freq, found, _ = cell_ac.admittance(run, "known", vtrim=0.4)
    return {key: cell_ac.at(freq, found[key], F0) for key in ("core", "off", "start")}


def test_floating_capacitor_gives_its_value(tmp_path):
    found = known_run(tmp_path, "cknown tank_p tank_n 50f")
    for key in ("core", "off", "start"):
        conductance, ceq = found[key]
        assert ceq == pytest.approx(50e-15, rel=0.01)
        assert abs(conductance) < 1e-9


def test_capacitors_to_ground_give_half_their_value(tmp_path):
    _, ceq = known_run(tmp_path, "cknown_p tank_p vss 40f\ncknown_n tank_n vss 40f")["core"]
    assert ceq == pytest.approx(20e-15, rel=0.01)


def test_inductor_gives_a_negative_capacitance(tmp_path):
    _, ceq = known_run(tmp_path, "lknown tank_p tank_n 25n")["core"]
    assert ceq == pytest.approx(-1 / ((2 * math.pi * F0) ** 2 * 25e-9), rel=0.01)
