"""Lock-window flag against the detector's phase error, cycle by cycle."""

import numpy as np

from kasdeg.measure import MeasureError


def flags_at(time, value, instants, level):
    """Logic level of VALUE at each of INSTANTS (True above LEVEL)."""
    time = np.asarray(time, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if instants.size == 0:
        raise MeasureError("no sampling instant")
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise MeasureError("a sampling instant lies outside the waveform")
    return np.interp(instants, time, np.asarray(value, dtype=float)) > level


def window_edges(offsets, flags):
    """Phase errors where the flag sets on each side, as (reference leading, divider leading).

    OFFSETS are the divider edge's delay after the reference edge (positive: the reference
    leads). On each side the edge is the midpoint between the largest offset left clear and the
    smallest one flagged, and every offset beyond it must be flagged and every one inside clear.
    """
    offsets = np.asarray(offsets, dtype=float)
    flags = np.asarray(flags, dtype=bool)
    if offsets.shape != flags.shape or offsets.size < 4:
        raise MeasureError("offsets and flags must be equal arrays of four or more")
    edges = []
    for side in (offsets > 0, offsets < 0):
        size = np.abs(offsets[side])
        flagged = flags[side]
        order = np.argsort(size)
        size, flagged = size[order], flagged[order]
        if not flagged.any() or flagged.all():
            raise MeasureError("one side of the sweep is flagged everywhere or nowhere")
        first = int(np.argmax(flagged))
        if not flagged[first:].all():
            raise MeasureError(f"the flag is not monotonic beyond {size[first]:.3g} s")
        edges.append(0.5 * (size[first - 1] + size[first]))
    return tuple(edges)


def misjudged(offsets, flags, clear_within, flagged_beyond):
    """Cycles flagged with |offset| at most CLEAR_WITHIN, or left clear at FLAGGED_BEYOND or more."""
    offsets = np.abs(np.asarray(offsets, dtype=float))
    flags = np.asarray(flags, dtype=bool)
    if offsets.shape != flags.shape:
        raise MeasureError("offsets and flags differ in length")
    if not clear_within < flagged_beyond:
        raise MeasureError("the clear range must lie inside the flagged range")
    return int(np.count_nonzero((offsets <= clear_within) & flags)
               + np.count_nonzero((offsets >= flagged_beyond) & ~flags))
