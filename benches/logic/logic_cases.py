"""Cases of the logic bench, run by cocotb on kasdeg_ctrl with the loop model as the plant."""

import heapq
import json
import os
import statistics

import cocotb
from cocotb.triggers import ReadOnly, Timer
from cocotb.utils import get_sim_time

from kasdeg import mash
from model.control import CLOSE, SEARCH, Control, PLANT_KEYS, register_resets
from model.loop import Loop
from model.params import TYPICAL, default_typ, typical

REF_PERIOD_S = 8e-9
OUTPUTS = ("reg_rdata", "lock", "lol", "err", "band", "bias_en", "preset", "pfd_en", "div_rst", "p", "dac", "icp",
           "dac_trim")
LOCK_WAIT = 4


def plant_params():
    """The model's committed typical fit, or its default figures where no fit is committed."""
    return typical() if TYPICAL.is_file() else default_typ()


def nearest_band(params, n):
    oscillator = Loop(params).oscillator
    return min(range(16), key=lambda band: abs(oscillator.frequency(band, params.search_point_v) - n * 125e6))


def record(case, misses, figures=None):
    with open(os.environ["LOGIC_RECORD"], "a") as out:
        out.write(json.dumps({"case": case, "misses": misses, "figures": figures or {}}) + "\n")


class DeadOscillator(Loop):
    """A plant whose oscillator never starts."""

    def set_controls(self, **controls):
        controls.pop("osc_enable", None)
        super().set_controls(osc_enable=False, **controls)


class Harness:
    def __init__(self, dut, n=28.2, params=None, plant_class=Loop, ref_phase_s=0.0, fdiv_skew_s=0.0, skew_from_s=11e-6,
                 release_delay_s=0.0):
        self.dut = dut
        self.params = params or plant_params()
        self.plant = plant_class(self.params, ref_phase_s=ref_phase_s, seed=1)
        self.copy = Control()
        self.n = n
        self.word = mash.channel_word(n)
        self.fdiv_skew_s = fdiv_skew_s
        self.skew_from_s = skew_from_s
        self.release_delay_s = release_delay_s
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
        await Timer(1, "ns")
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
        # the skew starts once the loop is closed, because the plant takes the logic's controls only
        # at its own events and a delayed release would move the loop's closing phase
        if self.plant.time_s < self.skew_from_s:
            return 0.0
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
        # a divider released late at loop close, as the model's cold locks hold it back
        plant.release_delay_s = self.release_delay_s if outputs["state"] in (CLOSE, LOCK_WAIT) else 0.0
        plant.set_controls(**{key: outputs[key] for key in PLANT_KEYS})
        self.outputs = outputs
        for watcher in self.watchers:
            watcher(time_s, kind, outputs)
        if kind == "ref_rise":
            self.samples.append((time_s, outputs["state"], outputs["band"], outputs["lock"], outputs["lol"],
                                 outputs["err"], plant.vctrl_v, plant.theta, plant.vc_lo or plant.vc_hi,
                                 plant.time_s))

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

    def frequency_error_ppm(self, start_s, stop_s, n=None):
        window = [sample for sample in self.samples if start_s <= sample[0] <= stop_s]
        if len(window) < 2:
            return float("nan")
        mean_hz = (window[-1][7] - window[0][7]) / (window[-1][9] - window[0][9])
        return (mean_hz / ((n or self.n) * 125e6) - 1) * 1e6

    def reaches(self, band, n=None):
        low = self.plant.oscillator.frequency(band, self.params.comparator_low_v)
        high = self.plant.oscillator.frequency(band, self.params.comparator_high_v)
        return low <= (n or self.n) * 125e6 <= high

    def copy_misses(self):
        if self.mismatches:
            return [f"RTL and Python copy differ at {self.mismatches} edges, first {self.first_mismatch}"]
        return []


STATE_COLUMN, LOCK_COLUMN, LOL_COLUMN, ERR_COLUMN = 1, 3, 4, 5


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


def unit_hz(units):
    return units * 125e6 / 256


def band_estimate(harness, band):
    """The search's latency-corrected 256-cycle estimate of BAND, in Hz, from the copy's stored counts."""
    copy = harness.copy
    slot = band - copy.base + 1
    if not 0 <= slot <= 2 or not copy.counted[slot]:
        return None
    return unit_hz(16 * copy.counts[slot] + copy.regs[0x5] - 8)


def predicted_estimate(params, band, latency=None):
    """The same estimate worked out from the plant's curve at the search point."""
    latency = register_resets()[0x5] if latency is None else latency
    oscillator = Loop(params).oscillator
    frequency = oscillator.frequency(band, params.search_point_v)
    delay_s = params.release_periods(16) / frequency
    count = int((256 * REF_PERIOD_S - delay_s) * frequency / 16) + 1
    return unit_hz(16 * count + latency - 8), frequency


async def hop_case(dut, name, start_n, hops, stop_s, expect, settle_check=True):
    """Cold lock at START_N, then hops (time, N); EXPECT lists the hop rule's decisions."""
    harness = Harness(dut, n=start_n)
    await harness.reset()
    harness.enable(0.0)
    for time_s, n in hops:
        harness.channel(time_s, n)
    await harness.run(stop_s)
    misses = cold_lock_misses(harness, limit_s=hops[0][0]) if hops else []
    decisions = [hop[0] for hop in harness.copy.hops]
    if decisions != expect:
        misses.append(f"hop decisions {decisions}, expected {expect}")
    last_s = hops[-1][0]
    dropped = harness.first(LOCK_COLUMN, False, after_s=last_s)
    relock = harness.first(LOCK_COLUMN, after_s=dropped) if dropped is not None else None
    if relock is None:
        misses.append("no lock after the last hop")
    trips = max_trip(harness, hops[0][0])
    if trips >= 128:
        misses.append(f"window comparator tripped for {trips} cycles after a hop")
    if harness.first(LOL_COLUMN) is not None:
        misses.append(f"lol raised at {harness.first(LOL_COLUMN) * 1e6:.2f} us")
    if not harness.reaches(harness.outputs["band"]):
        misses.append(f"band {harness.outputs['band']} cannot reach N = {harness.n}")
    error = harness.frequency_error_ppm(last_s + 2e-6, last_s + 2.5e-6, hops[-1][1])
    if settle_check and not abs(error) <= 10:
        misses.append(f"frequency error {error:.2f} ppm from 2 us to 2.5 us after the hop")
    figures = dict(relock_flag_us=round((relock - last_s) * 1e6, 3) if relock else -1,
                   band=harness.outputs["band"], trip_cycles=trips)
    if settle_check:
        figures["error_2us_ppm"] = round(error, 2)
    if not hops:
        misses += harness.copy_misses()
    return harness, misses, figures


def max_trip(harness, after_s):
    longest = run = 0
    for sample in harness.samples:
        if sample[0] < after_s:
            continue
        run = run + 1 if sample[8] else 0
        longest = max(longest, run)
    return longest


def n_of(frequency_hz):
    return frequency_hz / 125e6


@cocotb.test()
async def railed_band(dut):
    """DR-2: a band that cannot reach N = 28.2, forced on either side, never locks and raises lol within 2 us.

    A neighbour of the right band that reaches 3.525 GHz inside the comparators' window is no
    railed loop, so the nearest band on each side that cannot reach it is forced.
    """
    params = plant_params()
    probe = Harness(dut, n=28.2, params=params)
    right = nearest_band(params, 28.2)
    misses, figures = [], {}
    for side in (-1, 1):
        band = right + side
        while probe.reaches(band):
            band += side
        figures[f"steps_off_{'up' if side < 0 else 'down'}"] = abs(band - right)
        harness = Harness(dut, n=28.2, params=params)
        await harness.reset()
        harness.write(0.0, 0x2, 0x10 | band)
        harness.enable(0.05e-6)
        await harness.run(12e-6)
        closed = harness.first(STATE_COLUMN, LOCK_WAIT)
        lol = harness.first(LOL_COLUMN)
        if closed is None:
            misses.append(f"band {band}: the loop never closed")
            continue
        if harness.first(LOCK_COLUMN) is not None:
            misses.append(f"band {band}: lock declared at {harness.first(LOCK_COLUMN) * 1e6:.2f} us")
        if lol is None or lol - closed > 2e-6:
            misses.append(f"band {band}: lol at {lol} s, loop closed at {closed * 1e6:.3f} us")
        figures[f"band{band}_lol_after_close_us"] = round((lol - closed) * 1e6, 3) if lol else -1
        misses += harness.copy_misses()
    record("railed_band", misses, figures)


@cocotb.test()
async def right_band_no_lol(dut):
    """RV-14: after a cold lock in the right band, no lol over 100 us."""
    harness = await cold_lock(dut, 28.2, stop_s=115e-6)
    misses = cold_lock_misses(harness)
    unlocked = [sample[0] for sample in harness.samples if sample[0] > 15e-6 and not sample[LOCK_COLUMN]]
    if unlocked:
        misses.append(f"lock fell at {unlocked[0] * 1e6:.2f} us")
    record("right_band_no_lol", misses, dict(lock_us=round(harness.first(LOCK_COLUMN) * 1e6, 3),
                                             span_us=round((harness.samples[-1][0] - 15e-6) * 1e6, 1)))


@cocotb.test()
async def hops_about_mid_rail(dut):
    """DR-3: 20 MHz hops to both sides of the band's centre stay in the band."""
    params = plant_params()
    estimate, _ = predicted_estimate(params, nearest_band(params, 28.2))
    below, above = n_of(estimate - 10e6), n_of(estimate + 10e6)
    harness, misses, figures = await hop_case(dut, "hops_about_mid_rail", 28.2,
                                              [(13e-6, below), (17e-6, above), (21e-6, below)], 25e-6,
                                              ["stay", "stay", "stay"])
    for index, (time_s, n) in enumerate([(13e-6, below), (17e-6, above), (21e-6, below)]):
        figures[f"hop{index}_error_2us_ppm"] = round(harness.frequency_error_ppm(time_s + 2e-6, time_s + 2.5e-6, n), 2)
        if not abs(figures[f"hop{index}_error_2us_ppm"]) <= 10:
            misses.append(f"hop {index}: frequency error {figures[f'hop{index}_error_2us_ppm']} ppm at 2 us")
    record("hops_about_mid_rail", misses, figures)


def worst_rounding_bands(params):
    """Bands in the channel range whose count estimate lies furthest above and below their frequency."""
    rows = []
    for band in range(16):
        estimate, frequency = predicted_estimate(params, band)
        if 3.45e9 <= estimate <= 3.6e9:
            rows.append((estimate - frequency, band, estimate))
    return max(rows), min(rows)


@cocotb.test()
async def hops_to_window_edge(dut):
    """RV-16: hops to the hop window's edge, on the side where the count's rounding makes them longest."""
    params = plant_params()
    window_hz = unit_hz(register_resets()[0x1])
    high, low = worst_rounding_bands(params)
    misses, figures = [], {}
    for label, (rounding, band, estimate), sign in (("above", high, 1), ("below", low, -1)):
        start = n_of(estimate)
        target = n_of(estimate + sign * (window_hz - 0.01e6))
        harness, band_misses, band_figures = await hop_case(dut, label, start, [(13e-6, target)], 17e-6, ["stay"])
        if harness.copy.kept_band != band and not band_misses:
            band_misses.append(f"cold lock kept band {harness.copy.kept_band}, not {band}")
        # the hop is at the window's edge only if the logic's own count gives the same estimate
        if band_estimate(harness, band) != estimate:
            band_misses.append(f"band {band}: the logic's estimate {band_estimate(harness, band)} Hz, "
                               f"the bench's {estimate} Hz")
        misses += [f"{label}: {miss}" for miss in band_misses]
        figures.update({f"{label}_{key}": value for key, value in band_figures.items()})
        figures[f"{label}_rounding_mhz"] = round(rounding / 1e6, 2)
    record("hops_to_window_edge", misses, figures)


@cocotb.test()
async def hop_to_neighbour(dut):
    """Second review, case 4: a hop beyond the window steps to a neighbour counted in the latest search.

    The three-band compare counts the binary search's band and its two neighbours, so the band it
    keeps may sit at the edge of the three with one neighbour uncounted. Both neighbours of the kept
    band are hopped to, each in its own run: the counted one must be a step, the other a new search.
    """
    params = plant_params()
    probe = await cold_lock(dut, 28.2, stop_s=13e-6)
    misses = [f"probe: {miss}" for miss in cold_lock_misses(probe, limit_s=13e-6)]
    kept = probe.copy.kept_band
    counted = probe.copy.counted_bands()
    figures = {"kept_band": kept, "counted": counted}
    if kept not in counted:
        misses.append(f"the search kept band {kept}, which it did not count ({counted})")
    for neighbour in (kept - 1, kept + 1):
        if not 0 <= neighbour <= 15:
            continue
        estimate, _ = predicted_estimate(params, neighbour)
        expect = "step" if neighbour in counted else "search"
        harness, hop_misses, hop_figures = await hop_case(dut, f"to_{neighbour}", 28.2, [(13e-6, n_of(estimate))],
                                                          26e-6, [expect], settle_check=False)
        if not harness.copy.hops or harness.copy.hops[0][3] != counted:
            hop_misses.append(f"the hop was judged on other counts than the probe's {counted}: {harness.copy.hops}")
        if harness.outputs["band"] != neighbour:
            hop_misses.append(f"ended in band {harness.outputs['band']}, not {neighbour}")
        misses += [f"to band {neighbour}: {miss}" for miss in hop_misses]
        figures.update({f"to_{neighbour}_{key}": value for key, value in hop_figures.items()})
        figures[f"to_{neighbour}_expect"] = expect
    if not any(figures.get(f"to_{band}_expect") == "step" for band in (kept - 1, kept + 1)):
        misses.append(f"neither neighbour of band {kept} was counted ({counted}), so no step was exercised")
    record("hop_to_neighbour", misses, figures)


@cocotb.test()
async def two_hops_in_relock(dut):
    """DR-3: two 15 MHz hops during a relock are each judged against the band, not the last word.

    A probe cold lock gives the band the search keeps and the bands it counted. The first hop,
    8 MHz above that band's estimate, stays; the second, 23 MHz above, goes beyond the window, so
    it steps to the faster neighbour if the search counted it and its estimate holds the channel
    within the window, and starts a new search otherwise.
    """
    params = plant_params()
    start = n_of(predicted_estimate(params, nearest_band(params, 28.2))[0] - 7e6)
    probe = await cold_lock(dut, start, stop_s=13e-6)
    misses = [f"probe: {miss}" for miss in cold_lock_misses(probe, limit_s=13e-6)]
    band, counted = probe.copy.kept_band, probe.copy.counted_bands()
    estimate, _ = predicted_estimate(params, band)
    first, second = n_of(estimate + 8e6), n_of(estimate + 23e6)
    window_hz = unit_hz(register_resets()[0x1])
    neighbour, _ = predicted_estimate(params, band - 1) if band > 0 else (None, None)
    steps = neighbour is not None and band - 1 in counted and abs(neighbour - second * 125e6) <= window_hz
    expect = ["stay", "step" if steps else "search"]
    harness, hop_misses, figures = await hop_case(dut, "two_hops_in_relock", start,
                                                  [(13e-6, first), (13.5e-6, second)], 27e-6, expect,
                                                  settle_check=False)
    misses += hop_misses
    if not harness.copy.hops or harness.copy.hops[0][1] != band:
        misses.append(f"the first hop was judged in another band than the probe's {band}: {harness.copy.hops}")
    if steps and harness.outputs["band"] != band - 1:
        misses.append(f"ended in band {harness.outputs['band']}, not the neighbour {band - 1}")
    figures.update(kept_band=band, counted=counted, expect=expect)
    if neighbour is not None:
        figures["second_hop_from_neighbour_mhz"] = round((second * 125e6 - neighbour) / 1e6, 2)
    error = harness.frequency_error_ppm(25e-6, 27e-6, second)
    figures["error_ppm"] = round(error, 2)
    if not abs(error) <= 10:
        misses.append(f"frequency error {error:.2f} ppm at 25 to 27 us")
    record("two_hops_in_relock", misses, figures)


@cocotb.test()
async def midway_between_bands(dut):
    """Second review, case 3: a channel midway between two bands locks with lol clear."""
    params = plant_params()
    probe = Loop(params).oscillator
    band = nearest_band(params, 28.2)
    middle = 0.5 * (probe.frequency(band - 1, params.search_point_v) + probe.frequency(band, params.search_point_v))
    harness = await cold_lock(dut, n_of(middle), stop_s=45e-6)
    misses = cold_lock_misses(harness)
    low = min(sample[6] for sample in harness.samples if sample[0] > 15e-6)
    record("midway_between_bands", misses, dict(band=harness.outputs["band"], lowest_vctrl_v=round(low, 3)))


async def failed_calibration(dut, name, n, plant_class, expected):
    harness = Harness(dut, n=n, plant_class=plant_class)
    await harness.reset()
    harness.enable(0.0)
    harness.enable(30e-6, False)
    await harness.run(31e-6)
    misses = []
    outcomes = [entry[0] for entry in harness.copy.decisions if entry[0] in ("dead", "miss", "kept")]
    if outcomes != [expected, expected]:
        misses.append(f"search outcomes {outcomes}, expected two {expected}")
    raised = harness.first(ERR_COLUMN)
    if raised is None:
        misses.append("err never raised")
    else:
        held = [sample for sample in harness.samples if raised <= sample[0] < 30e-6]
        if not all(sample[ERR_COLUMN] for sample in held):
            misses.append("err fell before enable did")
    if harness.samples[-1][ERR_COLUMN]:
        misses.append("err still set after enable fell")
    record(name, misses + harness.copy_misses(), dict(err_us=round(raised * 1e6, 3) if raised else -1))


@cocotb.test()
async def dead_oscillator(dut):
    """A dead oscillator fails the first window twice and leaves err set until enable falls."""
    await failed_calibration(dut, "dead_oscillator", 28.2, DeadOscillator, "dead")


@cocotb.test()
async def unreachable_target(dut):
    """A target 60 MHz above the top band fails the reach test twice and leaves err set."""
    await failed_calibration(dut, "unreachable_target", 30.9, Loop, "miss")


@cocotb.test()
async def enable_dropped_mid_search(dut):
    harness = Harness(dut, n=28.2)
    await harness.reset()
    harness.enable(0.0)
    harness.enable(5e-6, False)
    harness.enable(6e-6, True)
    await harness.run(21.5e-6)
    misses = []
    off = [sample for sample in harness.samples if 5.1e-6 < sample[0] < 6e-6]
    if not off or any(sample[STATE_COLUMN] != 0 for sample in off):
        misses.append("the sequencer did not power down while enable was low")
    locked = harness.first(LOCK_COLUMN)
    if locked is None or locked > 21e-6:
        misses.append(f"no lock within 15 us of enable rising again (lock at {locked})")
    if harness.first(ERR_COLUMN) is not None or harness.first(LOL_COLUMN) is not None:
        misses.append("err or lol raised")
    record("enable_dropped_mid_search", misses + harness.copy_misses(),
           dict(lock_us=round(locked * 1e6, 3) if locked else -1))


@cocotb.test()
async def word_written_mid_search(dut):
    harness = Harness(dut, n=28.2)
    await harness.reset()
    harness.enable(0.0)
    harness.channel(5e-6, 28.6)
    await harness.run(21e-6)
    misses = cold_lock_misses(harness, limit_s=20e-6)
    record("word_written_mid_search", misses, dict(band=harness.outputs["band"]))


@cocotb.test()
async def lock_count_with_skew(dut):
    """Second review, case 6: the edge difference stays at zero with fdiv 2 ns late or early."""
    misses, figures = [], {}
    for skew in (2e-9, -2e-9):
        harness = await cold_lock(dut, 28.2, stop_s=30e-6, fdiv_skew_s=skew)
        label = "late" if skew > 0 else "early"
        misses += [f"fdiv {label}: {miss}" for miss in cold_lock_misses(harness)]
        unlocked = [sample[0] for sample in harness.samples if sample[0] > 15e-6 and not sample[LOCK_COLUMN]]
        if unlocked:
            misses.append(f"fdiv {label}: lock fell at {unlocked[0] * 1e6:.2f} us")
        figures[f"{label}_lock_us"] = round(harness.first(LOCK_COLUMN) * 1e6, 3) if harness.first(LOCK_COLUMN) else -1
    record("lock_count_with_skew", misses, figures)


@cocotb.test()
async def late_release(dut):
    """A divider released 3 or 7 ns late at loop close still locks, with one search and no flag.

    At 7 ns the loop settles with the divider's edges paired one reference edge late, so the edge
    difference stays at one while the phase is clean and must be taken as the count's baseline.
    """
    misses, figures = [], {}
    for delay in (3e-9, 7e-9):
        label = f"{delay * 1e9:g} ns"
        harness = await cold_lock(dut, 28.2, release_delay_s=delay)
        searches = sum(1 for before, after in zip(harness.samples, harness.samples[1:])
                       if after[STATE_COLUMN] == SEARCH and before[STATE_COLUMN] != SEARCH)
        misses += [f"{label}: {miss}" for miss in cold_lock_misses(harness)]
        if searches != 1:
            misses.append(f"{label}: {searches} searches")
        locked = harness.first(LOCK_COLUMN)
        figures[f"lock_us_{delay * 1e9:g}ns"] = round(locked * 1e6, 3) if locked else -1
        figures[f"offset_{delay * 1e9:g}ns"] = harness.copy.offset
    if figures["offset_7ns"] != 1:
        misses.append(f"7 ns: count baseline {figures['offset_7ns']}, not 1, so the case did not test it")
    record("late_release", misses, figures)


@cocotb.test()
async def handshake_hop_27_99_to_28_01(dut):
    """DR-8: the 27.99 to 28.01 hop crosses into the fdiv domain whole at any offset within 0.6 ns."""
    misses, figures = [], {}
    for skew in (-0.6e-9, -0.3e-9, 0.0, 0.3e-9, 0.6e-9):
        harness = Harness(dut, n=27.99, fdiv_skew_s=skew)
        await harness.reset()
        moduli = []
        harness.watchers.append(lambda time_s, kind, out: moduli.append(out["modulus"])
                                if kind == "fdiv_rise" and out["pfd_enable"] else None)
        harness.enable(0.0)
        harness.channel(13e-6, 28.01)
        await harness.run(16.5e-6)
        label = f"{skew * 1e9:+.1f}ns"
        bad = sorted(set(moduli) - set(range(26, 31)))
        if bad:
            misses.append(f"{label}: moduli {bad} outside 26 to 30")
        if [hop[0] for hop in harness.copy.hops] != ["stay"]:
            misses.append(f"{label}: hop decisions {harness.copy.hops}")
        dropped = harness.first(LOCK_COLUMN, False, after_s=13e-6)
        if dropped is None or harness.first(LOCK_COLUMN, after_s=dropped) is None:
            misses.append(f"{label}: no lock after the hop")
        if harness.first(LOL_COLUMN) is not None:
            misses.append(f"{label}: lol raised")
        misses += [f"{label}: {miss}" for miss in harness.copy_misses()]
        figures[f"{label}_error_ppm"] = round(harness.frequency_error_ppm(15.5e-6, 16.5e-6), 2)
    record("handshake_hop", misses, figures)


@cocotb.test()
async def detector_enable_order(dut):
    """DR-9 and second review, case 1: the PFD is enabled between the release edge and the next one."""
    harness = Harness(dut, n=28.2)
    await harness.reset()
    edges = {"ref": [], "fdiv": [], "pfd_on": None, "release": None}
    previous = {"pfd_enable": False, "div_reset": True}

    def watch(time_s, kind, out):
        if kind == "ref_rise":
            edges["ref"].append(time_s)
        if kind == "fdiv_rise":
            edges["fdiv"].append(time_s)
        if out["state"] == LOCK_WAIT or edges["pfd_on"] is not None:
            if out["pfd_enable"] and not previous["pfd_enable"] and edges["pfd_on"] is None:
                edges["pfd_on"] = time_s
            if not out["div_reset"] and previous["div_reset"] and edges["release"] is None and out["pfd_enable"]:
                edges["release"] = time_s
        previous.update(pfd_enable=out["pfd_enable"], div_reset=out["div_reset"])

    harness.watchers.append(watch)
    harness.enable(0.0)
    await harness.run(13e-6)
    misses, figures = [], {}
    on, release = edges["pfd_on"], edges["release"]
    if on is None or release is None:
        misses.append("loop close not seen")
    else:
        before = max(t for t in edges["ref"] if t < on)
        after = min(t for t in edges["ref"] if t > on)
        first_fdiv = min(t for t in edges["fdiv"] if t > release)
        if not before < on < after:
            misses.append("PFD enable not between two reference edges")
        if release < on:
            misses.append("divider released before the PFD was enabled")
        if not first_fdiv > on:
            misses.append("first divider edge before the PFD was enabled")
        figures = dict(enable_after_ref_ns=round((on - before) * 1e9, 3),
                       first_fdiv_after_next_ref_ns=round((first_fdiv - after) * 1e9, 3))
    record("detector_enable_order", misses + harness.copy_misses(), figures)


@cocotb.test()
async def cancellation_ripple(dut):
    """The cancellation word lowers the modulator's ripple on vctrl at N = 28.2."""
    ripple = {}
    misses = []
    for enabled in (1, 0):
        harness = Harness(dut, n=28.2)
        await harness.reset()
        harness.write(0.0, 0x0, 0x22 | enabled << 6)
        harness.enable(0.05e-6)
        await harness.run(16e-6)
        volts = [sample[6] for sample in harness.samples if sample[0] > 14e-6]
        ripple[enabled] = statistics.pstdev(volts) * 1e3
        misses += [f"cancellation {enabled}: {miss}" for miss in cold_lock_misses(harness, 15e-6)]
    if not ripple[1] < 0.5 * ripple[0]:
        misses.append(f"ripple {ripple[1]:.2f} mV rms with cancellation against {ripple[0]:.2f} mV without")
    record("cancellation_ripple", misses, dict(ripple_on_mv=round(ripple[1], 2), ripple_off_mv=round(ripple[0], 2)))


@cocotb.test()
async def registers(dut):
    """Register reset values, including icp code 2, write and read-back, and the lol clear."""
    harness = Harness(dut)
    await harness.reset()
    misses = []

    async def clock(cycles=1):
        for _ in range(cycles):
            dut.ref_clk.value = 1
            await Timer(4, "ns")
            dut.ref_clk.value = 0
            await Timer(4, "ns")

    async def read(address):
        dut.reg_addr.value = address
        await Timer(1, "ns")
        value = dut.reg_rdata.value
        return int(value) if value.is_resolvable else None

    resets = register_resets()
    for address, value in resets.items():
        got = await read(address)
        if got != value:
            misses.append(f"register {address:#x} resets to {got}, the source says {value:#x}")
    if not dut.icp.value.is_resolvable or int(dut.icp.value) != 2:
        misses.append(f"icp resets to {dut.icp.value}, not code 2")
    masks = {0x0: 0x7F, 0x1: 0xFF, 0x2: 0x1F, 0x3: 0x7F, 0x4: 0xFF, 0x5: 0x3F}
    for pattern in (0xA5, 0x5A):
        for address, mask in masks.items():
            dut.reg_addr.value = address
            dut.reg_wdata.value = pattern
            dut.reg_we.value = 1
            await clock()
            dut.reg_we.value = 0
            await clock()
            got = await read(address)
            if got != pattern & mask:
                misses.append(f"register {address:#x} reads {got} after writing {pattern:#x}")
    if int(dut.icp.value) != 0x5A & 0xF:
        misses.append("icp does not follow the ctrl register")
    record("registers", misses, dict(icp_reset=resets[0x0] & 0xF))
