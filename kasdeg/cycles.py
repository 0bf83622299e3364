"""Checks of the ten-cycle runs of the whole transistor deck."""

import math

from kasdeg.measure import MeasureError

PRESET_TOLERANCE_V = 0.010


def check_start(vctrl_v, preset_v, tolerance_v=PRESET_TOLERANCE_V):
    """Raise unless vctrl at the first reference edge is within TOLERANCE_V of its preset."""
    if not (math.isfinite(vctrl_v) and math.isfinite(preset_v)):
        raise MeasureError("vctrl or its preset is not finite")
    if abs(vctrl_v - preset_v) > tolerance_v:
        raise MeasureError(f"vctrl is {vctrl_v:.4f} V at the first reference edge, "
                           f"{(vctrl_v - preset_v) * 1e3:+.1f} mV from its preset, so the run did not start in lock")


def sign_errors(early_v, late_v):
    """Runs whose correction on C1 has the wrong sign.

    EARLY_V is the change of the C1 node over the run with the reference ahead of the divider,
    which must pump up, and LATE_V that of the run with the reference behind, which must pump down.
    A change of exactly zero is no correction and counts as wrong.
    """
    for name, value in (("early", early_v), ("late", late_v)):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError(f"the {name} run's correction is not a finite number: {value!r}")
    return int(not early_v > 0) + int(not late_v < 0)
