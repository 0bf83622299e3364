import importlib.util
import pathlib

import pytest

from kasdeg.bench import BenchError

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("pfd_cp_bench", ROOT / "benches/pfd_cp.py")
pfd_cp = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pfd_cp)

SAMPLE = """* typ sample 3
.lib /kit/models/cornerMOSlv.lib mos_tt_mismatch
.lib /kit/models/cornerRES.lib res_typ_mismatch
.LIB /kit/models/cornerHBT.lib hbt_wcs_mismatch
.include /kit/models/sg13g2_bondpad.lib
.option seed=3
.param vdd=1.2
"""


def test_mismatch_sections_become_nominal():
    nominal = pfd_cp.nominal_models(SAMPLE)
    assert "_mismatch" not in nominal
    assert ".lib /kit/models/cornerMOSlv.lib mos_tt\n" in nominal
    assert ".lib /kit/models/cornerRES.lib res_typ\n" in nominal
    assert ".LIB /kit/models/cornerHBT.lib hbt_wcs\n" in nominal
    assert ".option seed=3\n.param vdd=1.2\n" in nominal


def test_nominal_header_is_left_alone():
    nominal = pfd_cp.nominal_models(SAMPLE)
    assert pfd_cp.nominal_models(nominal) == nominal


def test_only_model_sections_are_touched():
    header = ".lib /kit/a.lib mos_tt\n.include /kit/weird_mismatch\n"
    assert pfd_cp.nominal_models(header) == header


@pytest.mark.parametrize("header", ["", "* typ\n.option seed=1\n.include /kit/models/bondpad.lib\n"])
def test_header_without_models_fails(header):
    with pytest.raises(BenchError):
        pfd_cp.nominal_models(header)


@pytest.mark.parametrize("stem, part", [
    ("start_0.45", "start"),
    ("start_0.45_halved", "halved"),
    ("osc_0.75", "osc"),
    ("osc_0.45_halved", "halved"),
    ("osc", "osc"),
    ("osc_halved", "halved"),
    ("varactor", "varactor"),
    ("pfd_cp_static", "static"),
    ("pfd_cp_lock", "lock"),
])
def test_every_deck_has_its_part(stem, part):
    assert pfd_cp.part_of(stem) == part
    assert part in pfd_cp.PARTS


def test_unknown_deck_fails():
    with pytest.raises(BenchError):
        pfd_cp.part_of("loop_settle")
