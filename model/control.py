"""Python copy of the control logic in rtl/, flop for flop, driven by the plant's edges."""

import pathlib
import re

from kasdeg.mash import Mash

ROOT = pathlib.Path(__file__).resolve().parent.parent
REGISTER_SOURCE = ROOT / "rtl" / "kasdeg_regs.sv"

REF_PERIOD_S = 8e-9
# the RTL releases the divider and enables the detector on the falling reference edge
RELEASE_DELAY_S = REF_PERIOD_S / 2

OFF, BIAS, SEARCH, CLOSE, LOCK_WAIT, LOCKED, HOP, ERROR = range(8)
STATE_NAMES = ("off", "bias", "search", "close", "lock_wait", "locked", "hop", "error")
IDLE, SETTLE, RUN, SYNC, DECIDE = range(5)

BIAS_CYCLES = 128
CLOSE_CYCLES = 32
SETTLE_CYCLES = 4
SYNC_CYCLES = 3
LOCK_CYCLES = 256
BLANK_CYCLES = 127
COMPARATOR_CYCLES = 128
WIDE_OF_16 = 8

ADDRESSES = {"CTRL": 0x0, "HOP": 0x1, "BAND": 0x2, "LOCKCFG": 0x3, "DACGAIN": 0x4, "LATENCY": 0x5,
             "STATUS": 0x8, "BANDRD": 0x9, "STATE": 0xA}
WRITE_MASKS = {0x0: 0xFF, 0x1: 0xFF, 0x2: 0x1F, 0x3: 0x7F, 0x4: 0xFF, 0x5: 0x3F}
PLANT_KEYS = ("osc_enable", "band", "preset", "pfd_enable", "div_reset", "modulus", "dac_word", "icp_code")


def register_resets(path=REGISTER_SOURCE):
    """Reset value of every writable register, read from the RTL: {address: value}."""
    text = pathlib.Path(path).read_text()
    values = {}
    for name, base, digits in re.findall(r"localparam\s+logic\s*\[7:0\]\s+RESET_(\w+)\s*=\s*8'([bhd])([0-9a-fA-F_]+)\s*;",
                                         text):
        if name not in ADDRESSES:
            raise ValueError(f"{path}: RESET_{name} names no register")
        values[ADDRESSES[name]] = int(digits.replace("_", ""), {"b": 2, "h": 16, "d": 10}[base])
    missing = set(WRITE_MASKS) - set(values)
    if missing:
        raise ValueError(f"{path}: no reset value for register(s) {sorted(missing)}")
    return values


def pump_code(path=REGISTER_SOURCE):
    """The icp code that the RTL resets to."""
    return register_resets(path)[ADDRESSES["CTRL"]] & 0xF


def frequency_units(word):
    """Channel word in the search's frequency unit, 2^16 steps (0.488 MHz)."""
    return (word >> 16) & 0x1FFF


class Control:
    def __init__(self, registers=None):
        self.resets = register_resets()
        self.enable = False
        self.chan_word = 0
        self.pe_wide = self.vc_lo = self.vc_hi = False
        self.reg_we = False
        self.reg_addr = 0
        self.reg_wdata = 0
        self._reset()
        for address, value in (registers or {}).items():
            self.regs[address] = value & WRITE_MASKS[address]

    def _reset(self):
        # inputs and acknowledge synchronisers
        self.sync_first = [0, 0, 0, 0]
        self.sync = [0, 0, 0, 0]
        self.ack_first = self.ack_sync = 0
        # registers
        self.regs = dict(self.resets)
        self.lol = 0
        # sequencer
        self.state = OFF
        self.timer = 0
        self.kept_band = 0
        self.word = 0
        self.request = 0
        self.hop_second = 0
        self.hop_lower = 0
        self.retried = 0
        self.search_start = 0
        self.lock_restart = 0
        # band search
        self.phase = IDLE
        self.step = 0
        self.search_timer = 0
        self.code = 0
        self.base = 0
        self.counts = [0, 0, 0]
        self.counted = [0, 0, 0]
        self.best_band = 0
        self.best_error = 0
        self.have_best = 0
        self.search_done = 0
        self.search_fail = 0
        # lock detector
        self.clear_run = 0
        self.offset = 0
        self.rebased = 0
        self.tripped = 0
        self.history = 0
        # falling-edge flops
        self.div_rst = 1
        self.pfd_en = 0
        self.preset = 0
        self.count_clear = 1
        self.search_mode = 0
        self.modulator_hold = 1
        self.gray_first = self.gray_sync = 0
        self.released_late = 0
        self.ref_count = 0
        # fdiv domain
        self.div_binary = self.div_gray = 0
        self.fdiv_first = [0, 0, 0]
        self.fdiv_sync = [0, 0, 0]
        self.word_loaded = 0
        self.word_fdiv = 0
        self.acknowledge = 0
        self.mash = Mash()
        self.dac = 0
        self.saturations = 0
        # search and hop trace for tests
        self.decisions = []
        self.hops = []

    # inputs
    def set_inputs(self, enable=None, chan_word=None, pe_wide=None, vc_lo=None, vc_hi=None):
        if enable is not None:
            self.enable = bool(enable)
        if chan_word is not None:
            self.chan_word = int(chan_word) & ((1 << 29) - 1)
        if pe_wide is not None:
            self.pe_wide = bool(pe_wide)
        if vc_lo is not None:
            self.vc_lo = bool(vc_lo)
        if vc_hi is not None:
            self.vc_hi = bool(vc_hi)

    def write(self, address, value):
        """Present a register write, taken at the next rising reference edge."""
        self.reg_we = True
        self.reg_addr = address & 0xF
        self.reg_wdata = value & 0xFF

    def read(self, address):
        regs = self.regs
        if address in WRITE_MASKS:
            return regs[address]
        if address == ADDRESSES["STATUS"]:
            return (self.state == LOCKED) | self.lol << 1 | (self.state == ERROR) << 2 | self.retried << 3 \
                | self.sync[2] << 4 | self.sync[3] << 5
        if address == ADDRESSES["BANDRD"]:
            return self._band()
        if address == ADDRESSES["STATE"]:
            return self.state
        return 0

    # register fields
    def _field(self, address, shift, width):
        return (self.regs[address] >> shift) & ((1 << width) - 1)

    @property
    def icp(self):
        return self._field(0x0, 0, 4)

    def _closed(self):
        return self.state in (LOCK_WAIT, LOCKED, HOP)

    # band search datapath
    def _search_band(self):
        if self.phase == IDLE:
            return self.best_band
        if self.step < 4:
            return self.code | (8 >> self.step)
        return (self.code + (self.step - 4) - 1) & 0xF

    def _band(self):
        if self._field(0x2, 4, 1):
            return self._field(0x2, 0, 4)
        return self._search_band() if self.state == SEARCH else self.kept_band

    def _div_count(self):
        value = 0
        for index in range(10):
            value |= (bin(self.gray_sync >> index).count("1") & 1) << index
        return value

    def _judge_band(self):
        if not self.hop_second:
            return self.kept_band
        return (self.kept_band + 1 if self.hop_lower else self.kept_band - 1) & 0xF

    def counted_bands(self):
        """Bands the latest search counted, whose stored counts the hop rule may judge against."""
        return sorted((self.base - 1 + slot) & 0xF for slot in range(3) if self.counted[slot])

    def _judge_slot(self):
        relative = (self._judge_band() - self.base + 1) & 0x1F
        slot = relative & 3
        return slot, int(relative < 3 and bool(self.counted[slot]))

    def _estimate(self):
        """Delta and saturated error of the selected count, as the RTL's error unit."""
        judge = self.state == HOP
        slot = self._judge_slot()[0]
        count = self._div_count() if not judge else 0 if slot == 3 else self.counts[slot]
        target = frequency_units(self.word)
        coarse = not judge and self.step < 4
        goal = target >> 2 if coarse else target
        delta = 16 * count + self._field(0x5, 0, 6) - (1 if coarse else 8) - goal
        return delta, min(abs(delta), 511), target

    def _edge_difference(self):
        return (self.ref_count - self._div_count()) & 0x3FF

    def _lockdet(self):
        wide = bin(self.history).count("1")
        blanked = self.timer != 0
        difference = (self._edge_difference() - self.offset) & 0x3FF
        zero = difference == 0
        large = not zero and difference not in (1, 0x3FF)
        active = self._closed()
        lock_ok = active and self.clear_run == LOCK_CYCLES and zero
        lol_event = active and (large or (not blanked and (wide >= WIDE_OF_16 or self.tripped == COMPARATOR_CYCLES)))
        return lock_ok, lol_event

    def _count_clear(self):
        if self.state == SEARCH:
            return self.phase in (SETTLE, IDLE)
        return not self._closed()

    def _run(self):
        return self._closed() or (self.state == SEARCH and self.phase == RUN)

    # clock edges
    def clock(self, kind):
        if kind == "ref_rise":
            self._ref_rise()
        elif kind == "ref_fall":
            self._ref_fall()
        elif kind == "fdiv_rise":
            self._fdiv_rise()
        elif kind != "fdiv_fall":
            raise ValueError(f"unknown edge {kind!r}")

    def _ref_rise(self):
        enable_sync, pe_sync, lo_sync, hi_sync = self.sync
        lock_ok, lol_event = self._lockdet()
        delta, error, target = self._estimate()
        judge_valid = self._judge_slot()[1]
        judge_within = error <= self._field(0x1, 0, 8)
        judge_above = delta > 0
        search_band = self._search_band()
        overriding = self._field(0x2, 4, 1)
        word_changed = self.chan_word != self.word
        handshake_idle = self.request == self.ack_sync
        force_search = self._field(0x0, 7, 1)
        auto_relock = self._field(0x0, 4, 1)
        state = self.state
        active = self._closed()

        # registers
        regs = dict(self.regs)
        regs[0x0] &= 0x7F
        if self.reg_we and self.reg_addr in WRITE_MASKS:
            regs[self.reg_addr] = self.reg_wdata & WRITE_MASKS[self.reg_addr]
        if lol_event:
            lol = 1
        elif self.reg_we and self.reg_addr == ADDRESSES["STATUS"] and self.reg_wdata & 2:
            lol = 0
        else:
            lol = self.lol

        # sequencer
        nxt = dict(state=state, timer=self.timer, kept_band=self.kept_band, word=self.word,
                   request=self.request, hop_second=self.hop_second,
                   hop_lower=self.hop_lower, retried=self.retried, search_start=0, lock_restart=0)

        def to_close():
            nxt.update(state=CLOSE, timer=CLOSE_CYCLES - 1)

        def to_search():
            nxt.update(state=SEARCH, search_start=1)

        if not enable_sync:
            nxt.update(state=OFF, retried=0, word=self.chan_word)
        elif state == OFF:
            nxt.update(state=BIAS, timer=BIAS_CYCLES - 1, word=self.chan_word)
        elif state == BIAS:
            nxt["word"] = self.chan_word
            if self.timer != 0:
                nxt["timer"] = self.timer - 1
            elif overriding:
                to_close()
            else:
                to_search()
        elif state == SEARCH:
            if word_changed:
                nxt.update(word=self.chan_word, search_start=1)
            elif self.search_done:
                nxt["kept_band"] = search_band
                to_close()
            elif self.search_fail:
                if self.retried:
                    nxt["state"] = ERROR
                else:
                    nxt.update(retried=1, search_start=1)
        elif state == CLOSE:
            if self.timer != 0:
                nxt["timer"] = self.timer - 1
            else:
                nxt.update(state=LOCK_WAIT, timer=BLANK_CYCLES)
        elif state in (LOCK_WAIT, LOCKED):
            if self.timer != 0:
                nxt["timer"] = self.timer - 1
            if force_search or (lol_event and auto_relock):
                to_close() if overriding else to_search()
            elif word_changed and handshake_idle:
                nxt.update(state=HOP, word=self.chan_word, hop_second=0)
            elif lol_event:
                nxt["state"] = LOCK_WAIT
            elif state == LOCK_WAIT and lock_ok and not self.lock_restart:
                nxt["state"] = LOCKED
        elif state == HOP:
            if self.timer != 0:
                nxt["timer"] = self.timer - 1
            if not self.hop_second:
                if overriding or judge_within:
                    nxt.update(request=1 - self.request, lock_restart=1, state=LOCK_WAIT)
                    self.hops.append(("stay", self.kept_band, self.word, self.counted_bands()))
                elif (self.kept_band == 15) if judge_above else (self.kept_band == 0):
                    to_search()
                    self.hops.append(("search", self.kept_band, self.word, self.counted_bands()))
                else:
                    nxt.update(hop_second=1, hop_lower=int(judge_above))
            else:
                if judge_valid and judge_within:
                    nxt["kept_band"] = self._judge_band()
                    to_close()
                    self.hops.append(("step", self._judge_band(), self.word, self.counted_bands()))
                else:
                    to_search()
                    self.hops.append(("search", self.kept_band, self.word, self.counted_bands()))

        # band search
        search = dict(phase=self.phase, step=self.step, search_timer=self.search_timer, code=self.code,
                      base=self.base, counts=list(self.counts), counted=list(self.counted),
                      best_band=self.best_band, best_error=self.best_error, have_best=self.have_best,
                      search_done=0, search_fail=0)
        if self.search_start:
            search.update(phase=SETTLE, step=0, search_timer=SETTLE_CYCLES - 1, code=0, counted=[0, 0, 0],
                          have_best=0)
        elif self.phase == SETTLE:
            if self.search_timer == 0:
                search.update(phase=RUN, search_timer=63 if self.step < 4 else 255)
            else:
                search["search_timer"] = self.search_timer - 1
        elif self.phase == RUN:
            if self.search_timer == 0:
                search.update(phase=SYNC, search_timer=SYNC_CYCLES - 1)
            else:
                search["search_timer"] = self.search_timer - 1
        elif self.phase == SYNC:
            if self.search_timer == 0:
                search["phase"] = DECIDE
            else:
                search["search_timer"] = self.search_timer - 1
        elif self.phase == DECIDE:
            short = self.step < 4
            faster = delta >= 0
            next_code = search_band if faster else self.code
            better = not self.have_best or error < self.best_error
            final_error = error if better else self.best_error
            final_band = search_band if better else self.best_band
            next_step = self.step + 1
            if short and next_step == 4 and next_code == 0:
                next_step = 5
            if not short and next_step == 6 and self.code == 15:
                next_step = 7
            search.update(phase=SETTLE, search_timer=SETTLE_CYCLES - 1, step=next_step)
            count = self._div_count()
            if short:
                search["code"] = next_code
                if self.step == 3:
                    search["base"] = next_code
                self.decisions.append(("decide", search_band, count, int(faster)))
            else:
                slot = self.step - 4
                search["counts"][slot] = count
                search["counted"][slot] = 1
                search.update(have_best=1, best_error=final_error, best_band=final_band)
                self.decisions.append(("count", search_band, count, error))
            if self.step == 0 and count < target >> 7:
                search.update(phase=IDLE, search_fail=1)
                self.decisions.append(("dead", search_band, count, 0))
            if next_step == 7:
                search["phase"] = IDLE
                if final_error > self._field(0x3, 0, 7):
                    search["search_fail"] = 1
                    self.decisions.append(("miss", final_band, 0, final_error))
                else:
                    search["search_done"] = 1
                    self.decisions.append(("kept", final_band, 0, final_error))

        # lock detector
        if not active:
            detector = dict(clear_run=0, tripped=0, history=0, offset=0, rebased=0)
        else:
            offset, rebased = self.offset, self.rebased
            if self.clear_run == LOCK_CYCLES and (self._edge_difference() - offset) & 0x3FF and not rebased:
                offset, rebased = self._edge_difference(), 1
            clear_run = self.clear_run
            if pe_sync or self.lock_restart:
                clear_run = 0
            elif clear_run != LOCK_CYCLES:
                clear_run += 1
            if not (lo_sync or hi_sync):
                tripped = 0
            elif self.tripped != COMPARATOR_CYCLES:
                tripped = self.tripped + 1
            else:
                tripped = self.tripped
            detector = dict(clear_run=clear_run, tripped=tripped, offset=offset, rebased=rebased,
                            history=((self.history << 1) | pe_sync) & 0xFFFF)

        # synchronisers
        self.sync = list(self.sync_first)
        self.sync_first = [int(self.enable), int(self.pe_wide), int(self.vc_lo), int(self.vc_hi)]
        self.ack_sync, self.ack_first = self.ack_first, self.acknowledge

        # commit
        self.regs = regs
        self.lol = lol
        for key, value in nxt.items():
            setattr(self, key, value)
        for key, value in search.items():
            setattr(self, key, value)
        for key, value in detector.items():
            setattr(self, key, value)
        self.reg_we = False

    def _ref_fall(self):
        run = self._run()
        pfd_request = self._closed()
        preset_request = self.state in (BIAS, SEARCH, CLOSE, ERROR)
        self.ref_count = (self.ref_count + 1) & 0x3FF if self.released_late else 0
        self.released_late = 0 if self.div_rst else 1
        self.gray_sync, self.gray_first = self.gray_first, self.div_gray
        count_clear = self._count_clear()
        self.search_mode = int(self.state == SEARCH)
        self.modulator_hold = int(not run or self.state == SEARCH)
        self.div_rst = 0 if run else 1
        self.pfd_en = int(pfd_request)
        self.preset = int(preset_request)
        self.count_clear = int(count_clear)
        if self.div_rst:
            self._reset_handshake()
        if self.modulator_hold:
            self.mash.reset()
            self.dac = 0
        if self.count_clear:
            self.div_binary = self.div_gray = 0

    def _reset_handshake(self):
        self.fdiv_first[0] = self.fdiv_sync[0] = 0
        self.word_loaded = 0
        self.word_fdiv = 0
        self.acknowledge = 0

    def _word_mash(self):
        integer = self.word_fdiv if self.word_loaded else self.word
        return (integer & ~0xFFFFFF) | (self.word_fdiv & 0xFFFFFF)

    def _fdiv_rise(self):
        if not self.count_clear:
            self.div_binary = (self.div_binary + 1) & 0x3FF
            self.div_gray = self.div_binary ^ (self.div_binary >> 1)
        request_sync, dither_sync, cancel_sync = self.fdiv_sync
        residue = self.mash.residue
        word_mash = self._word_mash()
        if not self.div_rst:
            if not self.word_loaded or request_sync != self.acknowledge:
                self.word_loaded = 1
                self.word_fdiv = self.word
                self.acknowledge = request_sync
            self.fdiv_sync[0], self.fdiv_first[0] = self.fdiv_first[0], self.request
        self.fdiv_sync[1:], self.fdiv_first[1:] = self.fdiv_first[1:], [self._field(0x0, 5, 1), self._field(0x0, 6, 1)]
        if self.modulator_hold:
            return
        if residue <= -64:
            self.saturations += 1
        self.mash.clock(word_mash, bool(dither_sync))
        self.dac = (64 if residue > 0 else 0) | (abs(residue) & 0x3F) if cancel_sync else 0

    # outputs
    def p_bits(self):
        return 0 if self.search_mode else self.mash.modulus_bits(self._word_mash())

    def dac_word(self):
        magnitude = self.dac & 0x3F
        return -magnitude if self.dac & 64 else magnitude

    def outputs(self):
        return dict(osc_enable=self.state != OFF, band=self._band(), preset=bool(self.preset),
                    pfd_enable=bool(self.pfd_en), div_reset=bool(self.div_rst), modulus=16 + self.p_bits(),
                    dac_word=self.dac_word(), icp_code=self.icp, lock=self.state == LOCKED,
                    lol=bool(self.lol), err=self.state == ERROR, state=self.state)
