"""Reach of the model agreement rows: the model against itself with its loop gain or C1 moved.

Each case must fail its row (error over 20%), or the row could not catch a model that far off.
"""

import sys

import numpy as np

from kasdeg import mash, step
from model.params import typical
from model.simulate import phase_step

CHANNEL = 28.2
PHASE_ERROR = 400e-12
RELEASE = 5e-9
DURATION = 3e-6
LIMIT_PCT = 20.0
CASES = (("gain_1.3", {"gain_scale": 1.3}, "settle_err_pct"),
         ("gain_0.7", {"gain_scale": 0.7}, "settle_err_pct"),
         ("c1_0.7", {"c1_scale": 0.7}, "peak_err_pct"))


def preset(params):
    """Band whose mid-rail frequency is nearest the channel, and the control voltage that reaches it."""
    target = CHANNEL * params.ref_hz
    middle = {band: np.interp(0.6, params.osc_v, params.osc_hz[band]) for band in params.measured_bands}
    band = min(middle, key=lambda code: abs(middle[code] - target))
    return band, float(np.interp(target, params.osc_hz[band], params.osc_v))


def figures(params, band, vstart, **scales):
    record = phase_step(params, mash.channel_word(CHANNEL), band, vstart, PHASE_ERROR, DURATION, RELEASE, **scales)
    return step.step_figures(record["t_s"], record["phase_s"], record["residue_s"], PHASE_ERROR)


def main():
    params = typical()
    band, vstart = preset(params)
    nominal = figures(params, band, vstart)
    print(f"model at typ ({params.source}), band {band}, vctrl {vstart:.4f} V")
    print(f"nominal: settle_ns = {nominal['settle_s'] * 1e9:.1f}  peak_ps = {nominal['peak_s'] * 1e12:.2f}  "
          f"zero_ns = {nominal['zero_s'] * 1e9:.1f}")
    missed = []
    for name, scales, row in CASES:
        moved = figures(params, band, vstart, **scales)
        errors = {"settle_err_pct": step.agreement_pct(moved["settle_s"], nominal["settle_s"]),
                  "peak_err_pct": step.agreement_pct(moved["peak_s"], nominal["peak_s"])}
        print(f"{name}: settle_ns = {moved['settle_s'] * 1e9:.1f}  peak_ps = {moved['peak_s'] * 1e12:.2f}  "
              f"zero_ns = {moved['zero_s'] * 1e9:.1f}  settle_err_pct = {errors['settle_err_pct']:.1f}  "
              f"peak_err_pct = {errors['peak_err_pct']:.1f}")
        if errors[row] <= LIMIT_PCT:
            missed.append(f"{name} reads {errors[row]:.1f}% on {row}, within the {LIMIT_PCT:g}% limit")
    for line in missed:
        print(f"reach not shown: {line}", file=sys.stderr)
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
