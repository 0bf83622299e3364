"""Start-up time of the bias generator's output currents."""

import numpy as np

from kasdeg.measure import MeasureError, settling_time


def start_time(time, currents, ramp_end, tolerance=0.05, flat=0.005):
    """Time from RAMP_END until every current stays within TOLERANCE of its own final value.

    The final value is the last sample, so the run must end settled: the last tenth of the
    window after RAMP_END may move by at most FLAT of that value, or the figure would be wrong.
    """
    time = np.asarray(time, dtype=float)
    if not currents:
        raise MeasureError("no current to measure")
    if not time[0] <= ramp_end < time[-1]:
        raise MeasureError("the ramp does not end inside the waveform")
    tail = time >= time[-1] - 0.1 * (time[-1] - ramp_end)
    worst = 0.0
    for index, current in enumerate(currents):
        current = np.asarray(current, dtype=float)
        if current.shape != time.shape:
            raise MeasureError(f"current {index} does not match the time axis")
        final = current[-1]
        if not final > 0:
            raise MeasureError(f"current {index} ends at {final:.3g} A, not a sourced current")
        if np.ptp(current[tail]) > flat * final:
            raise MeasureError(f"current {index} is still moving at the end of the run")
        settled = settling_time(time, current, final, tolerance * final, start=ramp_end)
        if settled is None:
            raise MeasureError(f"current {index} never settles")
        worst = max(worst, settled)
    return worst
