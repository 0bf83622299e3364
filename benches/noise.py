import json
import math
import pickle

import numpy as np

from kasdeg import mash
from model import noise
from model.linear import filter_impedance, loop_delay_s
from model.params import default_typ

CHANNEL = 28.2


def corner_loop(params, kvco, icp, n):
    """Open-loop gain with the model's filter and delay, and the oscillator gain and pump current
    measured at this corner's lock point."""

    def gain(freq):
        s = 2j * np.pi * np.asarray(freq, dtype=float)
        return icp * kvco * filter_impedance(params, s) / (s * n) * np.exp(-s * loop_delay_s(params))

    return gain


def main(run):
    params = default_typ()
    word = mash.channel_word(CHANNEL)
    measured = noise.measure_sources(run, params, word)
    with open(run.folder / "measured.pickle", "wb") as handle:
        pickle.dump(measured, handle)
    oscillator, pump = measured["oscillator"], measured["pump"]
    icp = 0.5 * (pump["icp_up_a"] + pump["icp_dn_a"])
    loop = corner_loop(params, oscillator["kvco_hz_per_v"], icp, word / (1 << mash.FRACTION_BITS))
    result = noise.combine(measured, loop)
    without = noise.combine(measured, loop, gain_error=-1.0)

    plot = result.pop("plot")
    record = {
        "run": str(run.folder),
        "corner": run.corner,
        "source": "schematic",
        "frequency_hz": plot["frequency_hz"].tolist(),
        "density": {name: values.tolist() for name, values in plot["density"].items()},
        "total": plot["total"].tolist(),
        "figures": result,
    }
    (run.folder / "noise.json").write_text(json.dumps(record, indent=1))

    at_offset = int(np.argmin(np.abs(plot["frequency_hz"] - 1e6)))
    result["out_l1mhz_dbc"] = 10 * math.log10(plot["total"][at_offset] / 2)
    result["kvco_mhz_per_v"] = oscillator["kvco_hz_per_v"] / 1e6
    result["icp_up_ua"] = 1e6 * pump["icp_up_a"]
    result["icp_dn_ua"] = 1e6 * pump["icp_dn_a"]
    result["varactor_load_ff"] = 1e15 * oscillator["varactor_f"]

    # the same sources with the DAC removed, which the jitter row must fail
    result["jitter_without_dac_ps"] = without["jitter_ps"]
    return result
