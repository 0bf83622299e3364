"""Fitted values of one corner for the loop model."""

import dataclasses
import json
import math
import pathlib

import numpy as np


class ParamsError(ValueError):
    pass


BANDS = 16
LEAST_POINTS = 6
TYPICAL = pathlib.Path(__file__).resolve().parent / "typ.json"


@dataclasses.dataclass
class Params:
    corner: str
    source: str

    # reference and detector
    ref_hz: float = 125e6
    pfd_reset_s: float = 220e-12
    lock_window_s: float = 0.9e-9

    # pump at code 2, against its output voltage
    pump_v: list = dataclasses.field(default_factory=list)
    pump_up_a: list = dataclasses.field(default_factory=list)
    pump_down_a: list = dataclasses.field(default_factory=list)
    icp_code: int = 2
    search_point_v: float = 0.52
    preset_ohm: float = 2e3

    # cancellation dac
    dac_unit_fraction: float = 1.0 / 256
    dac_pulse_periods: int = 4
    dac_delay_s: float = 0.0
    dac_source: str = "nominal structure"

    # filter, with the wiring on the pump node and the varactors and wiring on vctrl
    r1_ohm: float = 11.6e3
    c1_f: float = 29.7e-12
    c2_f: float = 0.3e-12
    r3_ohm: float = 1.0e3
    c3_f: float = 1.7e-12
    pump_node_load_f: float = 20e-15
    vctrl_load_f: float = 564e-15

    # oscillator: frequency of every band at common control voltages, code 0 the highest band
    osc_v: list = dataclasses.field(default_factory=list)
    osc_hz: list = dataclasses.field(default_factory=list)

    # divider
    div_release_moduli: list = dataclasses.field(default_factory=lambda: [16, 28])
    div_release_periods: list = dataclasses.field(default_factory=lambda: [19.5, 19.5])
    div_latency: int = 1
    div_delay_s: float = 1e-9
    comparator_low_v: float = 0.25
    comparator_high_v: float = 0.95

    def __post_init__(self):
        self.check()

    def check(self):
        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            if field.type is float:
                if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                    raise ParamsError(f"{field.name} must be a finite number, not {value!r}")
        for name in ("ref_hz", "pfd_reset_s", "lock_window_s", "preset_ohm", "dac_unit_fraction", "r1_ohm",
                     "c1_f", "c2_f", "r3_ohm", "c3_f"):
            if getattr(self, name) <= 0:
                raise ParamsError(f"{name} must be positive")
        for name in ("div_delay_s", "dac_delay_s", "pump_node_load_f", "vctrl_load_f"):
            if getattr(self, name) < 0:
                raise ParamsError(f"{name} must not be negative")
        if not isinstance(self.dac_pulse_periods, int) or self.dac_pulse_periods < 1:
            raise ParamsError("dac_pulse_periods must be a whole count of oscillator periods")
        if not isinstance(self.div_latency, int) or self.div_latency < 1:
            raise ParamsError("div_latency must be a whole count of division cycles, at least 1")
        if not isinstance(self.icp_code, int) or not 0 <= self.icp_code <= 15:
            raise ParamsError("icp_code must be 0 to 15")

        moduli = np.asarray(self.div_release_moduli, dtype=float)
        periods = np.asarray(self.div_release_periods, dtype=float)
        if moduli.ndim != 1 or moduli.size < 1 or periods.shape != moduli.shape:
            raise ParamsError("the divider needs a release delay for one or more moduli")
        if np.any(np.diff(moduli) <= 0) or not np.all(np.isfinite(periods)) or np.any(periods <= 0):
            raise ParamsError("release moduli must increase and their delays be positive")

        volts = np.asarray(self.pump_v, dtype=float)
        up = np.asarray(self.pump_up_a, dtype=float)
        down = np.asarray(self.pump_down_a, dtype=float)
        if volts.ndim != 1 or volts.size < 2 or up.shape != volts.shape or down.shape != volts.shape:
            raise ParamsError("the pump needs two or more output voltages with an up and a down current each")
        if np.any(np.diff(volts) <= 0) or not np.all(np.isfinite(up)) or not np.all(np.isfinite(down)):
            raise ParamsError("pump voltages must increase and its currents must be finite")
        if np.any(up < 0) or np.any(down < 0):
            raise ParamsError("pump currents are magnitudes and must not be negative")

        volts = np.asarray(self.osc_v, dtype=float)
        if volts.ndim != 1 or volts.size < LEAST_POINTS or np.any(np.diff(volts) <= 0):
            raise ParamsError(f"the oscillator needs {LEAST_POINTS} or more rising control voltages")
        if not isinstance(self.osc_hz, list) or len(self.osc_hz) != BANDS:
            raise ParamsError(f"the oscillator needs a curve, or null, for each of {BANDS} bands")
        measured = [band for band, curve in enumerate(self.osc_hz) if curve is not None]
        if not measured:
            raise ParamsError("no band of the oscillator is measured")
        for band in measured:
            freq = np.asarray(self.osc_hz[band], dtype=float)
            if freq.shape != volts.shape or not np.all(np.isfinite(freq)) or np.any(freq <= 0):
                raise ParamsError(f"band {band} needs {volts.size} positive frequencies")
            if np.any(np.diff(freq) <= 0):
                raise ParamsError(f"the frequency of band [{band}] does not rise with vctrl")

    @property
    def measured_bands(self):
        return [band for band, curve in enumerate(self.osc_hz) if curve is not None]

    def icp_a(self, code=None):
        """Mean of up and down at the search point, scaled to CODE; a leg of 100 uA is always on."""
        code = self.icp_code if code is None else code
        up = np.interp(self.search_point_v, self.pump_v, self.pump_up_a)
        down = np.interp(self.search_point_v, self.pump_v, self.pump_down_a)
        return 0.5 * (up + down) * (code + 1) / 3

    def icp_at(self, volts, code=None):
        """Mean of up and down at the pump's output voltage VOLTS, scaled to CODE."""
        code = self.icp_code if code is None else code
        up = np.interp(volts, self.pump_v, self.pump_up_a)
        down = np.interp(volts, self.pump_v, self.pump_down_a)
        return float(0.5 * (up + down) * (code + 1) / 3)

    def release_periods(self, modulus):
        """Oscillator periods from the divider's release to its first rising edge, linear in the modulus."""
        moduli, periods = self.div_release_moduli, self.div_release_periods
        if len(moduli) == 1:
            return float(periods[0])
        slope = (periods[-1] - periods[0]) / (moduli[-1] - moduli[0])
        return float(periods[0] + slope * (modulus - moduli[0]))

    def save(self, path, note=None):
        data = dataclasses.asdict(self)
        if note:
            data = {"note": note, **data}
        pathlib.Path(path).write_text(json.dumps(data, indent=1) + "\n")

    @classmethod
    def load(cls, path):
        path = pathlib.Path(path)
        if not path.is_file():
            raise ParamsError(f"missing {path}")
        try:
            data = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise ParamsError(f"{path}: {error}") from error
        if not isinstance(data, dict):
            raise ParamsError(f"{path}: not a table of parameters")
        data.pop("note", None)
        known = {field.name for field in dataclasses.fields(cls)}
        unknown = sorted(set(data) - known)
        if unknown:
            raise ParamsError(f"{path}: unknown keys {unknown}")
        missing = sorted(known - set(data))
        if missing:
            raise ParamsError(f"{path}: missing keys {missing}")
        for field in dataclasses.fields(cls):
            if field.type is float and isinstance(data[field.name], int) and not isinstance(data[field.name], bool):
                data[field.name] = float(data[field.name])
        try:
            return cls(**data)
        except TypeError as error:
            raise ParamsError(f"{path}: {error}") from error


def default_typ():
    """Typical-corner values taken from the architecture's figures, not from a fit.

    The band set spans 3.240 to 3.798 GHz with its width growing as f cubed, and each band has
    113 MHz/V over the middle of vctrl and 67 MHz/V over the outer 15% at each end, as the first
    loop's oscillator bench gave at the middle band.
    """
    volts = [0.1, 0.25, 0.355, 0.5, 0.65, 0.845, 0.95, 1.1]
    slopes = [45e6, 67e6, 113e6, 113e6, 113e6, 67e6, 45e6]
    shape = np.concatenate([[0.0], np.cumsum(np.diff(volts) * slopes)])
    shape -= np.interp(0.25, volts, shape)
    span = np.interp(0.95, volts, shape)

    middle = 3.52e9
    low_edge, high_edge = 3.240e9, 3.798e9
    scale = [(f / middle) ** 3 for f in np.linspace(low_edge, high_edge, BANDS)]
    # low edges evenly spaced so that the top band ends at the highest frequency
    step = (high_edge - span * scale[-1] - low_edge) / (BANDS - 1)
    curves = []
    for rank in range(BANDS):
        base = low_edge + rank * step
        curves.append([float(base + value * scale[rank]) for value in shape])
    curves.reverse()

    pump_v = [0.0, 0.1, 0.2, 0.3, 0.6, 0.9, 1.0, 1.1, 1.2]
    up = [300e-6, 300e-6, 300e-6, 300e-6, 300e-6, 298e-6, 290e-6, 200e-6, 0.0]
    down = [0.0, 150e-6, 290e-6, 298e-6, 300e-6, 300e-6, 300e-6, 300e-6, 300e-6]
    return Params(corner="typ", source="default_typ: the architecture's figures, not a fit",
                  pump_v=pump_v, pump_up_a=up, pump_down_a=down,
                  osc_v=volts, osc_hz=curves)


def typical():
    """The typical corner as fitted by python3 -m model.fit and committed in model/typ.json."""
    return Params.load(TYPICAL)
