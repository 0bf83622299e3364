"""Cases of the logic bench, run by cocotb on kasdeg_ctrl with the loop model as the plant."""

import heapq
import json
import os

import cocotb
from cocotb.triggers import ReadOnly, Timer
from cocotb.utils import get_sim_time

from kasdeg import mash
from model.control import Control, PLANT_KEYS, register_resets
from model.loop import Loop
from model.params import default_typ

REF_PERIOD_S = 8e-9
OUTPUTS = ("reg_rdata", "lock", "lol", "err", "band", "bias_en", "preset", "pfd_en", "div_rst", "p", "dac", "icp",
           "dac_trim")
SEARCHING, LOCK_WAIT, LOCKED, ERROR = 2, 4, 5, 7


def typical():
    return default_typ()


def record(case, misses, figures=None):
    with open(os.environ["LOGIC_RECORD"], "a") as out:
        out.write(json.dumps({"case": case, "misses": misses, "figures": figures or {}}) + "\n")


class DeadOscillator(Loop):
    """A plant whose oscillator never starts."""

    def set_controls(self, **controls):
        controls.pop("osc_enable", None)
        super().set_controls(osc_enable=False, **controls)


class Harness:
    def __init__(self, dut, n=28.2, params=None, plant_class=Loop, ref_phase_s=0.0, fdiv_skew_s=0.0):
        self.dut = dut
        self.params = params or typical()
        self.plant = plant_class(self.params, ref_phase_s=ref_phase_s, seed=1)
        self.copy = Control()
        self.n = n
        self.word = mash.channel_word(n)
        self.fdiv_skew_s = fdiv_skew_s
        self.origin_ps = None
        self.last_ps = 0
        self.actions = []
        self.pending = []
        self.order = 0
        self.write_pending = False
        self.mismatches = 0
        self.first_mismatch = None
        self.samples = []
        self.outputs = {}
        self.watchers = []
        self.events = 0

    # set-up
    async def reset(self):
        dut = self.dut
        dut.ref_clk.value = 0
        dut.fdiv.value = 0
        dut.enable.value = 0
        dut.chan_word.value = self.word
        dut.pe_wide.value = 0
        dut.vc_lo.value = 0
        dut.vc_hi.value = 0
        dut.reg_we.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        dut.rst_n.value = 1
        await Timer(2, "ns")
        dut.rst_n.value = 0
        await Timer(2, "ns")
        dut.rst_n.value = 1
        await Timer(2, "ns")
        now = get_sim_time("ps")
        self.origin_ps = now + 1000
        self.last_ps = now
        self.copy.set_inputs(chan_word=self.word)

    def at(self, time_s, action):
        self.actions.append((time_s, action))
        self.actions.sort(key=lambda item: item[0])

    def enable(self, time_s, level=True):
        self.at(time_s, lambda: self._drive(enable=level))

    def channel(self, time_s, n):
        self.at(time_s, lambda: self._drive(chan_word=mash.channel_word(n)))

    def write(self, time_s, address, value):
        self.at(time_s, lambda: self._write(address, value))

    def _drive(self, enable=None, chan_word=None):
        if enable is not None:
            self.dut.enable.value = int(enable)
        if chan_word is not None:
            self.dut.chan_word.value = chan_word
            self.n = chan_word / (1 << 24)
        self.copy.set_inputs(enable=enable, chan_word=chan_word)

    def _write(self, address, value):
        self.dut.reg_we.value = 1
        self.dut.reg_addr.value = address
        self.dut.reg_wdata.value = value
        self.copy.write(address, value)
        self.write_pending = True

    # running
    def _delay(self, kind):
        if kind.startswith("fdiv"):
            return max(self.fdiv_skew_s, 0.0)
        return max(-self.fdiv_skew_s, 0.0)

    async def run(self, stop_s):
        plant = self.plant
        while plant.time_s < stop_s:
            t, kind = plant.advance()
            self.events += 1
            heapq.heappush(self.pending, (t + self._delay(kind), self.order, kind))
            self.order += 1
            while self.pending and self.pending[0][0] <= t:
                pin_time, _, pin_kind = heapq.heappop(self.pending)
                await self._edge(pin_time, pin_kind)

    async def _edge(self, time_s, kind):
        dut = self.dut
        target = max(self.origin_ps + round(time_s * 1e12), self.last_ps + 2)
        wait = target - 1 - get_sim_time("ps")
        if wait > 0:
            await Timer(wait, "ps")

        # inputs one picosecond ahead of the edge
        if self.write_pending and not self.copy.reg_we:
            dut.reg_we.value = 0
            self.write_pending = False
        while self.actions and self.actions[0][0] <= time_s:
            self.actions.pop(0)[1]()
        plant = self.plant
        dut.pe_wide.value = int(plant.pe_wide)
        dut.vc_lo.value = int(plant.vc_lo)
        dut.vc_hi.value = int(plant.vc_hi)
        if kind == "fdiv_rise" and int(dut.fdiv.value) == 1:
            dut.fdiv.value = 0
        await Timer(1, "ps")
        if kind == "ref_rise":
            dut.ref_clk.value = 1
        elif kind == "ref_fall":
            dut.ref_clk.value = 0
        elif kind == "fdiv_rise":
            dut.fdiv.value = 1
        else:
            dut.fdiv.value = 0
        await ReadOnly()
        self.last_ps = target

        outputs = self.read_outputs()
        self.copy.set_inputs(pe_wide=plant.pe_wide, vc_lo=plant.vc_lo, vc_hi=plant.vc_hi)
        self.copy.clock(kind)
        expected = self.copy.outputs()
        if any(expected[key] != outputs[key] for key in outputs):
            self.mismatches += 1
            if self.first_mismatch is None:
                self.first_mismatch = (time_s, kind, {key: (outputs[key], expected[key]) for key in outputs
                                                      if expected[key] != outputs[key]})
        plant.set_controls(**{key: outputs[key] for key in PLANT_KEYS})
        self.outputs = outputs
        for watcher in self.watchers:
            watcher(time_s, kind, outputs)
        if kind == "ref_rise":
            self.samples.append((time_s, outputs["state"], outputs["band"], outputs["lock"], outputs["lol"],
                                 outputs["err"], plant.vctrl_v, plant.theta, plant.vc_lo or plant.vc_hi))

    def read_outputs(self):
        dut = self.dut
        dac = int(dut.dac.value)
        magnitude = dac & 0x3F
        return dict(osc_enable=bool(int(dut.bias_en.value)), band=int(dut.band.value),
                    preset=bool(int(dut.preset.value)), pfd_enable=bool(int(dut.pfd_en.value)),
                    div_reset=bool(int(dut.div_rst.value)), modulus=16 + int(dut.p.value),
                    dac_word=-magnitude if dac & 64 else magnitude, icp_code=int(dut.icp.value),
                    lock=bool(int(dut.lock.value)), lol=bool(int(dut.lol.value)), err=bool(int(dut.err.value)),
                    state=int(dut.state.value))

    # measurements
    def first(self, column, value=True, after_s=0.0):
        for sample in self.samples:
            if sample[0] >= after_s and sample[column] == value:
                return sample[0]
        return None

    def frequency_error_ppm(self, start_s, stop_s):
        window = [sample for sample in self.samples if start_s <= sample[0] <= stop_s]
        if len(window) < 2:
            return float("nan")
        mean_hz = (window[-1][7] - window[0][7]) / (window[-1][0] - window[0][0])
        return (mean_hz / (self.n * 125e6) - 1) * 1e6

    def reaches(self, band, n=None):
        low = self.plant.oscillator.frequency(band, self.params.comparator_low_v)
        high = self.plant.oscillator.frequency(band, self.params.comparator_high_v)
        return low <= (n or self.n) * 125e6 <= high

    def copy_misses(self):
        if self.mismatches:
            return [f"RTL and Python copy differ at {self.mismatches} edges, first {self.first_mismatch}"]
        return []


LOCK_COLUMN, LOL_COLUMN, ERR_COLUMN, STATE_COLUMN, BAND_COLUMN = 3, 4, 5, 1, 2


async def cold_lock(dut, n, ref_phase_s=0.0, stop_s=15.2e-6, **options):
    harness = Harness(dut, n=n, ref_phase_s=ref_phase_s, **options)
    await harness.reset()
    harness.enable(0.0)
    await harness.run(stop_s)
    return harness


def cold_lock_misses(harness, limit_s=15e-6):
    misses = []
    locked = harness.first(LOCK_COLUMN)
    band = harness.outputs["band"]
    if locked is None or locked > limit_s:
        misses.append(f"no lock by {limit_s * 1e6:.1f} us (lock at {locked})")
    if harness.first(LOL_COLUMN) is not None:
        misses.append(f"lol raised at {harness.first(LOL_COLUMN) * 1e6:.2f} us")
    if harness.first(ERR_COLUMN) is not None:
        misses.append("err raised")
    if not harness.reaches(band):
        misses.append(f"kept band {band} cannot reach N = {harness.n}")
    return misses + harness.copy_misses()


# cases

async def cold_lock_case(dut, name, n, ref_phase_s=0.0):
    harness = await cold_lock(dut, n, ref_phase_s)
    misses = cold_lock_misses(harness)
    locked = harness.first(LOCK_COLUMN)
    figures = dict(lock_us=round(locked * 1e6, 3) if locked else -1, band=harness.outputs["band"],
                   error_ppm=round(harness.frequency_error_ppm(14.2e-6, 15.2e-6), 2))
    if not abs(figures["error_ppm"]) <= 10:
        misses.append(f"frequency error {figures['error_ppm']} ppm over 14.2 to 15.2 us")
    record(name, misses, figures)


@cocotb.test()
async def reset(dut):
    """Outputs after reset, every register address read back."""
    harness = Harness(dut)
    await harness.reset()
    await Timer(1, "ns")
    unknowns = []
    for address in range(16):
        dut.reg_addr.value = address
        await Timer(1, "ns")
        if not dut.reg_rdata.value.is_resolvable:
            unknowns.append(f"reg_rdata at {address:#x}")
    for name in OUTPUTS[1:]:
        if not getattr(dut, name).value.is_resolvable:
            unknowns.append(name)
    record("reset", [f"unknown after reset: {', '.join(unknowns)}"] if unknowns else [],
           dict(unknowns=len(unknowns)))


@cocotb.test()
async def cold_lock_28_2_early_window(dut):
    """DR-1: the search's count windows open on a reference edge whatever the start phase."""
    await cold_lock_case(dut, "cold_lock_28.2", 28.2, ref_phase_s=-6.5e-9)


@cocotb.test()
async def cold_lock_27_63(dut):
    await cold_lock_case(dut, "cold_lock_27.63", 27.63)


@cocotb.test()
async def cold_lock_28_01(dut):
    await cold_lock_case(dut, "cold_lock_28.01", 28.01, ref_phase_s=-1.3e-9)


@cocotb.test()
async def cold_lock_28_77(dut):
    await cold_lock_case(dut, "cold_lock_28.77", 28.77, ref_phase_s=-3.1e-9)
