import json

import pytest

from model.params import Params, ParamsError, default_typ


def test_save_and_load_give_the_same_values(tmp_path):
    params = default_typ()
    path = tmp_path / "typ.json"
    params.save(path, note="made by the test")
    assert Params.load(path) == params


def test_missing_file_raises(tmp_path):
    with pytest.raises(ParamsError):
        Params.load(tmp_path / "absent.json")


@pytest.mark.parametrize("text", ["", "{", "[1, 2]", '{"corner": "typ"}'])
def test_garbled_file_raises(tmp_path, text):
    path = tmp_path / "bad.json"
    path.write_text(text)
    with pytest.raises(ParamsError):
        Params.load(path)


@pytest.mark.parametrize("key, value", [
    ("r1_ohm", -11.6e3),
    ("c1_f", "30p"),
    ("ref_hz", float("nan")),
    ("dac_pulse_periods", 0),
    ("unknown_key", 1.0),
])
def test_bad_values_raise(tmp_path, key, value):
    data = json.loads(json.dumps(default_typ().__dict__))
    data[key] = value
    path = tmp_path / "bad.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ParamsError):
        Params.load(path)


def test_oscillator_needs_six_rising_points_in_every_band(tmp_path):
    data = json.loads(json.dumps(default_typ().__dict__))
    data["osc_v"] = data["osc_v"][:5]
    data["osc_hz"] = [curve[:5] for curve in data["osc_hz"]]
    path = tmp_path / "short.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ParamsError):
        Params.load(path)

    data = json.loads(json.dumps(default_typ().__dict__))
    data["osc_hz"][3][4], data["osc_hz"][3][5] = data["osc_hz"][3][5], data["osc_hz"][3][4]
    path.write_text(json.dumps(data))
    with pytest.raises(ParamsError, match=r"\[3\]"):
        Params.load(path)


def test_pump_code_scales_from_code_2():
    params = default_typ()
    assert params.icp_a(2) == pytest.approx(300e-6, rel=0.01)
    assert params.icp_a(3) == pytest.approx(400e-6, rel=0.01)
