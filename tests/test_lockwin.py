import numpy as np
import pytest

from kasdeg.lockwin import flags_at, misjudged, window_edges
from kasdeg.measure import MeasureError

OFFSETS = np.round(np.arange(-1.6e-9, 1.6e-9 + 1e-12, 0.05e-9), 14)


def flagged(lead, lag):
    return (OFFSETS > lead) | (OFFSETS < -lag)


def test_window_edges_known_answer():
    lead, lag = window_edges(OFFSETS, flagged(0.675e-9, 0.625e-9))
    assert lead == pytest.approx(0.675e-9, abs=1e-12)
    assert lag == pytest.approx(0.625e-9, abs=1e-12)


def test_window_edges_keep_their_sides():
    # unequal windows in both orders, so a swapped sign shows
    lead, lag = window_edges(OFFSETS, flagged(1.025e-9, 0.425e-9))
    assert (lead, lag) == pytest.approx((1.025e-9, 0.425e-9), abs=1e-12)
    lead, lag = window_edges(OFFSETS, flagged(0.425e-9, 1.025e-9))
    assert (lead, lag) == pytest.approx((0.425e-9, 1.025e-9), abs=1e-12)


def test_window_edges_reject_a_hole():
    flags = flagged(0.675e-9, 0.625e-9)
    flags[np.argmin(np.abs(OFFSETS - 1.2e-9))] = False
    with pytest.raises(MeasureError):
        window_edges(OFFSETS, flags)


def test_window_edges_reject_a_side_never_flagged():
    flags = OFFSETS > 0.675e-9
    with pytest.raises(MeasureError):
        window_edges(OFFSETS, flags)


def test_window_edges_reject_unequal_arrays():
    with pytest.raises(MeasureError):
        window_edges(OFFSETS, flagged(0.5e-9, 0.5e-9)[:-1])


def test_misjudged_counts_both_kinds():
    flags = flagged(0.675e-9, 0.625e-9)
    assert misjudged(OFFSETS, flags, 0.35e-9, 1.0e-9) == 0
    # a window of 0.3 ns flags the locked cycles from 0.35 down to 0.3 ns, both sides
    assert misjudged(OFFSETS, flagged(0.3e-9, 0.3e-9), 0.35e-9, 1.0e-9) == 2
    # a window of 1.2 ns misses 1.0 to 1.2 ns on the leading side only
    assert misjudged(OFFSETS, flagged(1.2e-9, 0.6e-9), 0.35e-9, 1.0e-9) == 5


def test_misjudged_rejects_crossed_limits():
    with pytest.raises(MeasureError):
        misjudged(OFFSETS, flagged(0.6e-9, 0.6e-9), 1.0e-9, 0.35e-9)


def test_flags_at_reads_levels():
    time = np.linspace(0, 10e-9, 101)
    value = np.where(time > 5e-9, 1.2, 0.0)
    assert list(flags_at(time, value, [2e-9, 8e-9], 0.6)) == [False, True]
    with pytest.raises(MeasureError):
        flags_at(time, value, [11e-9], 0.6)
