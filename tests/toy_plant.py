"""Edge generator for the logic tests: ideal bands at the preset and a loop that locks at once."""

import heapq

REF_PERIOD_S = 8e-9
KINDS = ("ref_rise", "ref_fall", "fdiv_rise", "fdiv_fall")


class ToyPlant:
    def __init__(self, band_hz, release_delay_s=5.3e-9, lock_offset_s=0.3e-9, dead=False):
        self.band_hz = band_hz
        self.release_delay_s = release_delay_s
        self.lock_offset_s = lock_offset_s
        self.dead = dead
        self.time_s = 0.0
        self.controls = dict(osc_enable=False, band=0, preset=False, pfd_enable=False, div_reset=True,
                             modulus=16, dac_word=0, icp_code=2)
        self.fdiv = False
        self.pe_wide = self.vc_lo = self.vc_hi = False
        self.ref_count = 0
        self.next_fdiv = None
        self.generation = 0
        self.queue = []
        self._push(REF_PERIOD_S, "ref_rise")

    def _push(self, time_s, kind, generation=None):
        heapq.heappush(self.queue, (time_s, KINDS.index(kind), kind, self.generation if generation is None
                                    else generation))

    def set_controls(self, **controls):
        released = self.controls["div_reset"] and not controls.get("div_reset", True)
        held = controls.get("div_reset", False) and not self.controls["div_reset"]
        self.controls.update(controls)
        if held:
            self.generation += 1
            self.fdiv = False
        if released and self.controls["osc_enable"] and not self.dead:
            self.generation += 1
            self._push(self.time_s + self.release_delay_s, "fdiv_rise")

    def _period(self):
        if self.controls["pfd_enable"]:
            return REF_PERIOD_S
        return self.controls["modulus"] / self.band_hz[self.controls["band"]]

    def advance(self):
        while True:
            time_s, _, kind, generation = heapq.heappop(self.queue)
            if kind.startswith("fdiv") and generation != self.generation:
                continue
            break
        self.time_s = time_s
        if kind == "ref_rise":
            self._push(time_s + REF_PERIOD_S / 2, "ref_fall")
        elif kind == "ref_fall":
            self._push(time_s + REF_PERIOD_S / 2, "ref_rise")
        elif kind == "fdiv_rise":
            self.fdiv = True
            period = self._period()
            if self.controls["pfd_enable"]:
                # the ideal loop puts the next divider edge just after the next reference edge
                cycles = int(time_s // REF_PERIOD_S) + 1
                upcoming = cycles * REF_PERIOD_S + self.lock_offset_s
                self._push(upcoming, "fdiv_rise")
                self._push(time_s + 1e-9, "fdiv_fall")
            else:
                self._push(time_s + period, "fdiv_rise")
                self._push(time_s + period / 2, "fdiv_fall")
        else:
            self.fdiv = False
        return time_s, kind


def run(control, plant, stop_s, actions=(), record=None):
    """Drive control and plant together; actions are (time_s, callable(control)) in order."""
    pending = list(actions)
    keys = ("osc_enable", "band", "preset", "pfd_enable", "div_reset", "modulus", "dac_word", "icp_code")
    while plant.time_s < stop_s:
        while pending and pending[0][0] <= plant.time_s:
            pending.pop(0)[1](control)
        t, kind = plant.advance()
        control.set_inputs(pe_wide=plant.pe_wide, vc_lo=plant.vc_lo, vc_hi=plant.vc_hi)
        if record is not None:
            record.append((KINDS.index(kind), int(control.enable), control.chan_word, int(control.pe_wide),
                           int(control.vc_lo), int(control.vc_hi), int(control.reg_we), control.reg_addr,
                           control.reg_wdata))
        control.clock(kind)
        outputs = control.outputs()
        plant.set_controls(**{key: outputs[key] for key in keys})
        if record is not None:
            record[-1] = record[-1] + (outputs,)
