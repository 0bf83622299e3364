"""Trip points of a comparator output against a slowly swept input."""

import numpy as np

from kasdeg.measure import MeasureError, _check, crossings


def trip_points(time, sweep, output, level):
    """Input value at every output transition, as (edge, value) pairs in time order."""
    time, sweep = _check(time, sweep)
    time, output = _check(time, output)
    events = [(t, "rise") for t in crossings(time, output, level, "rise")]
    events += [(t, "fall") for t in crossings(time, output, level, "fall")]
    events.sort()
    return [(edge, float(np.interp(t, time, sweep))) for t, edge in events]


def one_trip(points, edge):
    """The single input value at which the output made EDGE; any other count is an error."""
    found = [value for kind, value in points if kind == edge]
    if len(found) != 1:
        raise MeasureError(f"{len(found)} {edge} edges where exactly one was expected")
    return found[0]
