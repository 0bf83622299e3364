"""Edge-by-edge plant: detector, pump, DAC, filter, oscillator and divider of one corner."""

import bisect
import math
import random
import typing

import numpy as np
from scipy.interpolate import PchipInterpolator

CONTROLS = ("osc_enable", "band", "preset", "pfd_enable", "div_reset", "modulus", "dac_word", "icp_code")
EXTERNAL = ("ref_rise", "ref_fall", "fdiv_rise", "fdiv_fall")

# Gauss-Legendre nodes and weights on [0, 1], as plain floats, because a numpy scalar here would
# carry into the phase and every time of the edge loop at several times the cost
_nodes, _weights = np.polynomial.legendre.leggauss(5)
GAUSS = [(float(0.5 * (node + 1.0)), float(0.5 * weight)) for node, weight in zip(_nodes, _weights)]

PHASE_CHUNK_S = 2e-9
PUMP_STEP_S = 50e-12
DIV_HIGH_PERIODS = 8
# under the preset alone the filter drifts a few ulps about the search point, which is taken as rest
REST_V = 1e-14


def interpolate(x, xs, ys):
    """np.interp at one point, to its last bit, without numpy's cost for a scalar."""
    if x < xs[0]:
        return ys[0]
    if x >= xs[-1]:
        return ys[-1]
    k = bisect.bisect_right(xs, x) - 1
    if xs[k] == x:
        return ys[k]
    slope = (ys[k + 1] - ys[k]) / (xs[k + 1] - xs[k])
    return slope * (x - xs[k]) + ys[k]


class Curve(typing.NamedTuple):
    coefficients: list
    ends: tuple
    slopes: tuple


class Oscillator:
    """Frequency against band and vctrl, PCHIP inside the measured points and linear beyond."""

    def __init__(self, volts, freq):
        self.volts = [float(v) for v in volts]
        self.bands = []
        for curve in freq:
            if curve is None:
                self.bands.append(None)
                continue
            shape = PchipInterpolator(self.volts, curve)
            slope = shape.derivative()
            self.bands.append(Curve(
                coefficients=[tuple(float(c) for c in shape.c[:, k]) for k in range(len(self.volts) - 1)],
                ends=(float(curve[0]), float(curve[-1])),
                slopes=(float(slope(self.volts[0])), float(slope(self.volts[-1])))))

    def curve(self, band):
        curve = self.bands[band]
        if curve is None:
            raise ValueError(f"band {band} was not measured")
        return curve

    def frequency(self, band, vctrl):
        curve = self.bands[band] or self.curve(band)
        volts = self.volts
        if vctrl <= volts[0]:
            return curve.ends[0] + curve.slopes[0] * (vctrl - volts[0])
        if vctrl >= volts[-1]:
            return curve.ends[1] + curve.slopes[1] * (vctrl - volts[-1])
        k = bisect.bisect_right(volts, vctrl) - 1
        a, b, c, d = curve.coefficients[k]
        x = vctrl - volts[k]
        return ((a * x + b) * x + c) * x + d

    def slope(self, band, vctrl):
        curve = self.curve(band)
        if vctrl <= self.volts[0]:
            return curve.slopes[0]
        if vctrl >= self.volts[-1]:
            return curve.slopes[1]
        k = bisect.bisect_right(self.volts, vctrl) - 1
        a, b, c, _ = curve.coefficients[k]
        x = vctrl - self.volts[k]
        return (3 * a * x + 2 * b) * x + c


class Filter:
    """Third-order filter as node voltages (pump node, C1, vctrl), solved in its own modes."""

    def __init__(self, params):
        c_in = params.c2_f + params.pump_node_load_f
        c_ctrl = params.c3_f + params.vctrl_load_f
        self.caps = (c_in, params.c1_f, c_ctrl)
        self.modes = {}
        for preset in (False, True):
            g1, g3 = 1.0 / params.r1_ohm, 1.0 / params.r3_ohm
            gp = 1.0 / params.preset_ohm if preset else 0.0
            conductance = np.array([[g1 + g3 + gp, -g1, -g3], [-g1, g1, 0.0], [-g3, 0.0, g3]])
            matrix = -conductance / np.array(self.caps)[:, None]
            values, vectors = np.linalg.eig(matrix)
            values, vectors = values.real, vectors.real
            inverse = np.linalg.inv(vectors)
            self.modes[preset] = {
                "lambda": [float(v) for v in values],
                "vectors": vectors.tolist(),
                "inverse": inverse.tolist(),
                "input": [float(v) for v in inverse[:, 0] / c_in],
                "vctrl": [float(v) for v in vectors[2]],
            }

    @staticmethod
    def _phi(rate, dt):
        product = rate * dt
        if abs(product) < 1e-9:
            return dt * (1.0 + 0.5 * product)
        return math.expm1(product) / rate

    def start(self, preset, state, current):
        """Modal start of a piece with the constant input CURRENT into the pump node."""
        return Piece(self.modes[preset], state, current)

    def vctrl(self, piece, dt):
        return piece.vctrl(dt)

    def state(self, piece, dt):
        moved = [z * math.exp(rate * dt) + b * self._phi(rate, dt)
                 for z, b, rate in zip(piece.modal, piece.drive, piece.mode["lambda"])]
        return [sum(row[k] * moved[k] for k in range(3)) for row in piece.mode["vectors"]]


class Piece:
    """The filter's modes from a start state under a constant current into the pump node."""

    def __init__(self, mode, state, current):
        self.mode = mode
        self.modal = [row[0] * state[0] + row[1] * state[1] + row[2] * state[2] for row in mode["inverse"]]
        self.drive = [value * current for value in mode["input"]]
        self.terms = tuple(zip(mode["vctrl"], self.modal, self.drive, mode["lambda"]))

    def vctrl(self, dt):
        # Filter._phi written out, because the phase reads vctrl at every quadrature node
        volts = 0.0
        for out, z, b, rate in self.terms:
            product = rate * dt
            if abs(product) < 1e-9:
                phi = dt * (1.0 + 0.5 * product)
            else:
                phi = math.expm1(product) / rate
            volts += out * (z * math.exp(product) + b * phi)
        return volts


class Loop:
    """The plant, stepped from one event to the next.

    SHORTCUTS runs the preset's rest at the search point at one frequency and takes a DAC pulse as
    one filter piece. Both change the phase only at its rounding, which the lock times cannot see,
    but a least-squares frequency over a short window moves in its eighth digit, so runs that give
    such figures go without them.
    """

    def __init__(self, params, ref_phase_s=0.0, seed=1, shortcuts=True):
        self.params = params
        self.shortcuts = shortcuts
        self.ref_phase_s = float(ref_phase_s)
        self.random = random.Random(seed)
        self.oscillator = Oscillator(params.osc_v, params.osc_hz)
        self.filter = Filter(params)
        self.pump_v = [float(v) for v in params.pump_v]
        self.pump_up = [float(i) for i in params.pump_up_a]
        self.pump_down = [float(i) for i in params.pump_down_a]
        self.dac_unit_a = float(params.dac_unit_fraction * params.icp_a(2) / 3.0)
        self.release_delay_s = 0.0

        self.time_s = 0.0
        self.state = [params.search_point_v] * 3
        self.theta = self.random.random()
        self.controls = dict(osc_enable=False, band=7, preset=True, pfd_enable=False, div_reset=True,
                             modulus=16, dac_word=0, icp_code=params.icp_code)

        # reference
        # the reference starts at ref_phase_s, or runs from time zero when the phase is negative
        half = 0.5 / params.ref_hz
        self.ref_half = max(0, math.ceil(-ref_phase_s / half - 1e-9)) - 1

        # detector
        self.up = self.down = False
        self.reset_end = None
        self.samples = []
        self.wide_now = False
        self.pe_wide = False

        # dac
        self.dac_current = 0.0
        self.dac_events = []

        # divider
        self.fdiv = False
        self.release_at = None
        self.next_theta = None
        self.next_kind = None
        self.rise_theta = None
        self.moduli = []
        self.cycle_modulus = 16
        self.dac_word_latched = 0

    # controls and outputs

    def set_controls(self, **controls):
        unknown = set(controls) - set(CONTROLS)
        if unknown:
            raise KeyError(f"unknown controls {sorted(unknown)}")
        old = dict(self.controls)
        self.controls.update(controls)
        now = self.controls
        if not 0 <= now["band"] <= 15:
            raise ValueError(f"band {now['band']} is outside 0 to 15")
        if not 16 <= now["modulus"] <= 31:
            raise ValueError(f"modulus {now['modulus']} is outside 16 to 31")
        if not -64 <= now["dac_word"] <= 64:
            raise ValueError(f"dac word {now['dac_word']} is outside -64 to 64")

        if old["pfd_enable"] and not now["pfd_enable"]:
            self.up = self.down = False
            self.reset_end = None
        if now["div_reset"] and not old["div_reset"]:
            self.fdiv = False
            self.next_theta = self.next_kind = self.release_at = None
            self.moduli = []
        elif old["div_reset"] and not now["div_reset"]:
            self.release_at = self.time_s + self.release_delay_s
            if self.release_delay_s == 0.0:
                self._release()

    @property
    def vctrl_v(self):
        return self.state[2]

    @property
    def vc_lo(self):
        return self.state[2] < self.params.comparator_low_v

    @property
    def vc_hi(self):
        return self.state[2] > self.params.comparator_high_v

    def frequency_hz(self):
        if not self.controls["osc_enable"]:
            return 0.0
        return self.oscillator.frequency(self.controls["band"], self.state[2])

    # events

    def next_event(self):
        saved = self._save()
        try:
            return self.advance()
        finally:
            self._restore(saved)

    def advance(self):
        while True:
            kind = self._step()
            if kind in EXTERNAL:
                return self.time_s, kind

    def _save(self):
        fields = dict(self.__dict__)
        fields["state"] = list(self.state)
        fields["controls"] = dict(self.controls)
        fields["samples"] = list(self.samples)
        fields["dac_events"] = list(self.dac_events)
        fields["moduli"] = list(self.moduli)
        fields["random_state"] = self.random.getstate()
        return fields

    def _restore(self, fields):
        self.random.setstate(fields.pop("random_state"))
        self.__dict__.update(fields)

    def _timed_events(self):
        period = 1.0 / self.params.ref_hz
        events = [(self.ref_phase_s + (self.ref_half + 1) * 0.5 * period,
                   "ref_rise" if (self.ref_half + 1) % 2 == 0 else "ref_fall")]
        if self.reset_end is not None:
            events.append((self.reset_end, "reset_end"))
        if self.release_at is not None and self.next_theta is None:
            events.append((self.release_at, "release"))
        events += self.samples
        events += self.dac_events
        return min(events)

    def _step(self):
        limit, kind = self._timed_events()
        limit = max(limit, self.time_s)
        current, preset = self._input()
        if self._stepped(current, preset):
            stop = min(limit, self.time_s + PUMP_STEP_S)
        else:
            stop = limit
        crossing = self._move(stop, current, preset)
        if crossing:
            return self._divider_edge()
        if stop < limit:
            return "pump_step"
        return self._timed(kind)

    def _stepped(self, current, preset):
        """Whether the piece ends after a pump step: while the pump conducts, because its current
        follows its output voltage, and without the shortcuts while the DAC alone drives as well."""
        if self.shortcuts:
            return not preset and (self.up or self.down)
        return current != 0.0 and not preset

    def _input(self):
        """Current into the pump node, and whether the preset switch drives it."""
        preset = self.controls["preset"]
        current = self.dac_current
        if not preset and (self.up or self.down):
            volts = self.state[0]
            scale = (self.controls["icp_code"] + 1) / 3.0
            if self.up:
                current += scale * interpolate(volts, self.pump_v, self.pump_up)
            if self.down:
                current -= scale * interpolate(volts, self.pump_v, self.pump_down)
        if preset:
            current += self.params.search_point_v / self.params.preset_ohm
        return current, preset

    def _at_rest(self, preset):
        """Whether the preset alone drives the filter and every node sits at the search point."""
        if not preset or self.dac_current != 0.0:
            return False
        rest = self.params.search_point_v
        pump, c1, vctrl = self.state
        return abs(pump - rest) <= REST_V and abs(c1 - rest) <= REST_V and abs(vctrl - rest) <= REST_V

    def _move(self, stop, current, preset):
        """Move to STOP, or to the next divider edge if it comes first; True at an edge."""
        if self.shortcuts and self._at_rest(preset):
            return self._move_at_rest(stop)
        piece = self.filter.start(preset, self.state, current)
        start = self.time_s
        band = self.controls["band"]
        running = self.controls["osc_enable"]
        target = self.next_theta if running else None
        theta = self.theta
        offset = 0.0
        # a DAC pulse taken as one piece still has its phase read in pump steps
        dac_alone = self.shortcuts and current != 0.0 and not preset and not (self.up or self.down)
        length = PUMP_STEP_S if dac_alone else PHASE_CHUNK_S
        while offset < stop - start:
            chunk = min(length, stop - start - offset)
            gain = self._phase(piece, band, offset, chunk) if running else 0.0
            if target is not None and theta + gain >= target:
                offset = self._solve(piece, band, offset, theta, target, chunk)
                self.state = self.filter.state(piece, offset)
                self.time_s = start + offset
                self.theta = target
                return True
            theta += gain
            offset += chunk
        self.state = self.filter.state(piece, stop - start)
        self.time_s = stop
        self.theta = theta
        return False

    def _move_at_rest(self, stop):
        """_move with vctrl held, so that the phase grows at one frequency and the state stays."""
        freq = self.frequency_hz()
        target = self.next_theta if self.controls["osc_enable"] else None
        if target is not None and self.theta + freq * (stop - self.time_s) >= target:
            self.time_s += (target - self.theta) / freq
            self.theta = target
            return True
        self.theta += freq * (stop - self.time_s)
        self.time_s = stop
        return False

    def _phase(self, piece, band, offset, chunk):
        total = 0.0
        for node, weight in GAUSS:
            total += weight * self.oscillator.frequency(band, piece.vctrl(offset + node * chunk))
        return total * chunk

    def _solve(self, piece, band, offset, theta, target, chunk):
        """Time within the chunk at which the phase reaches TARGET, by Newton steps."""
        low, high = 0.0, chunk
        guess = (target - theta) / self.oscillator.frequency(band, self.filter.vctrl(piece, offset))
        guess = min(max(guess, 0.0), chunk)
        for _ in range(30):
            error = theta + self._phase(piece, band, offset, guess) - target
            if error > 0:
                high = guess
            else:
                low = guess
            step = error / self.oscillator.frequency(band, self.filter.vctrl(piece, offset + guess))
            following = guess - step
            if not low <= following <= high:
                following = 0.5 * (low + high)
            if abs(following - guess) < 1e-16:
                guess = following
                break
            guess = following
        return offset + guess

    def _timed(self, kind):
        if kind in ("ref_rise", "ref_fall"):
            self.ref_half += 1
            if kind == "ref_rise":
                self.pe_wide = self.wide_now
                self.wide_now = False
                self._detector_edge("up")
            return kind
        if kind == "reset_end":
            self.up = self.down = False
            self.reset_end = None
            return kind
        if kind == "release":
            self._release()
            return kind
        if kind in ("up_sample", "down_sample"):
            self.samples.remove((self.time_s, kind))
            if (self.up if kind == "up_sample" else self.down) and self.controls["pfd_enable"]:
                self.wide_now = True
            return kind
        if kind == "dac_start":
            self.dac_events.remove((self.time_s, kind))
            self._dac_on()
            return kind
        if kind == "dac_end":
            self.dac_events.remove((self.time_s, kind))
            self.dac_current = 0.0
            return kind
        raise RuntimeError(f"unknown event {kind}")

    def _detector_edge(self, side):
        if not self.controls["pfd_enable"] or self.reset_end is not None:
            return
        if side == "up":
            self.up = True
        else:
            self.down = True
        self.samples.append((self.time_s + self.params.lock_window_s, f"{side}_sample"))
        if self.up and self.down:
            self.reset_end = self.time_s + self.params.pfd_reset_s

    def _release(self):
        self.release_at = None
        modulus = self.controls["modulus"]
        self.moduli = [modulus] * (self.params.div_latency - 1)
        self.next_theta = self.theta + self.params.release_periods(modulus)
        self.next_kind = "fdiv_rise"

    def _divider_edge(self):
        kind = self.next_kind
        if kind == "fdiv_rise":
            self.fdiv = True
            self.rise_theta = self.theta
            self.moduli.append(self.controls["modulus"])
            self.cycle_modulus = self.moduli.pop(0)
            self.next_theta = self.theta + DIV_HIGH_PERIODS
            self.next_kind = "fdiv_fall"
            self._detector_edge("down")
            self._dac_latch()
        else:
            self.fdiv = False
            self.next_theta = self.rise_theta + self.cycle_modulus
            self.next_kind = "fdiv_rise"
        return kind

    def _dac_latch(self):
        self.dac_word_latched = self.controls["dac_word"]
        if self.dac_word_latched == 0:
            return
        if self.params.dac_delay_s > 0:
            self.dac_events.append((self.time_s + self.params.dac_delay_s, "dac_start"))
        else:
            self._dac_on()

    def _dac_on(self):
        word = self.dac_word_latched
        scale = self.controls["icp_code"] + 1
        self.dac_current = word * self.dac_unit_a * scale
        width = self.params.dac_pulse_periods / self.frequency_hz()
        self.dac_events.append((self.time_s + width, "dac_end"))
