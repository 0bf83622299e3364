"""Divider measurements: counted periods, modulus sampling margin and restart after reset."""

import numpy as np

from kasdeg.measure import MeasureError, crossings

VALID_MODULI = (16, 26, 27, 28, 29, 30)

# The divider benches drive the divider from a sine standing in for the oscillator's followers. Its
# frequency is the highest band's top at the corner (vco_bands, schematic, clean-clone sign-off run
# of 85ffd98) raised by DRIVE_MARGIN. Its swing (differential, peak to peak) is the smallest that
# the level loop holds at the followers over every band and both control voltages in vco_bands'
# deck, 1.028, 1.003 and 1.071 Vpp in band 15 at 0.25 V (typ, slow, fast), less about 5%, and
# vco_bands fails when the cell falls below it. The common mode is the followers' mean in those
# runs. The source resistance is the followers' differential output resistance at 3.9 GHz from an AC
# run of the oscillator at its operating point, 32, 40 and 25 ohm, against 17, 23 and 13 ohm for
# 1/gm at their 1.5 mA.
DRIVE_MARGIN = 1.03
DRIVE = {
    "typ": {"top_hz": 3.804e9, "vpp": 0.98, "common_v": 1.30, "ohm": 32},
    "slow": {"top_hz": 3.647e9, "vpp": 0.95, "common_v": 1.17, "ohm": 40},
    "fast": {"top_hz": 3.964e9, "vpp": 1.02, "common_v": 1.40, "ohm": 25},
}


def drive_frequency(corner):
    """The divider's input frequency at CORNER."""
    if corner not in DRIVE:
        raise MeasureError(f"no divider drive for corner {corner}")
    return DRIVE[corner]["top_hz"] * DRIVE_MARGIN


def check_drive(swing_vpp, corner):
    """The divider's drive at CORNER; raises when the followers' smallest swing SWING_VPP falls below it."""
    if corner not in DRIVE:
        raise MeasureError(f"no divider drive for corner {corner}")
    drive = DRIVE[corner]["vpp"]
    if not swing_vpp >= drive:
        raise MeasureError(f"the followers' smallest swing, {swing_vpp:.3f} Vpp, is below the divider "
                           f"bench's drive of {drive:.3f} Vpp")
    return drive


def input_swing(time, wave, start, least_cycles=10):
    """Smallest peak-to-peak swing of any whole cycle of WAVE after START, cycles cut at its rising zero crossings."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    edges = crossings(time, wave, 0.0)
    edges = edges[edges >= start]
    if edges.size < least_cycles + 1:
        raise MeasureError(f"only {max(edges.size - 1, 0)} whole cycles after {start * 1e9:g} ns, "
                           f"fewer than {least_cycles}")
    index = np.searchsorted(time, edges)
    return float(min(np.ptp(wave[a:b + 1]) for a, b in zip(index[:-1], index[1:])))


def modulus(bits, vdd):
    """Modulus 16 + 8 p3 + 4 p2 + 2 p1 + p0 from the voltages of p0 to p3; None if a bit is mid-rail."""
    value = 16
    for weight, volts in zip((1, 2, 4, 8), bits):
        if volts > 0.75 * vdd:
            value += weight
        elif volts > 0.25 * vdd:
            return None
    return value


def period_counts(clock_edges, fdiv_edges):
    """Oscillator rising edges in each interval (edge k, edge k+1] of the divider output."""
    clock_edges = np.asarray(clock_edges, dtype=float)
    fdiv_edges = np.asarray(fdiv_edges, dtype=float)
    if fdiv_edges.size < 2:
        raise MeasureError("fewer than two divider edges")
    if np.any(np.diff(fdiv_edges) <= 0) or np.any(np.diff(clock_edges) <= 0):
        raise MeasureError("edge times do not increase")
    if clock_edges.size == 0 or clock_edges[0] > fdiv_edges[0] or clock_edges[-1] < fdiv_edges[-1]:
        raise MeasureError("the oscillator edges do not span the divider edges")
    index = np.searchsorted(clock_edges, fdiv_edges, side="right")
    return np.diff(index)


def count_errors(counts, expected, highs, min_high, moduli=VALID_MODULI):
    """Wrong periods and periods checked.

    EXPECTED holds the modulus asked for in each period, or None where the bits could not be read;
    HIGHS the width of the pulse that opens each period. A period with an unreadable modulus or a
    pulse narrower than MIN_HIGH counts as wrong. Periods asking for a modulus outside MODULI are
    not checked.
    """
    if not (len(counts) == len(expected) == len(highs)):
        raise MeasureError("counts, expected moduli and pulse widths differ in length")
    errors = checked = 0
    for count, asked, high in zip(counts, expected, highs):
        if asked is not None and asked not in moduli:
            continue
        checked += 1
        if asked is None or high is None or high < min_high or count != asked:
            errors += 1
    return errors, checked


def pulse_highs(time, value, level, rises):
    """Width of the high pulse that starts at each rising edge; None where it does not end."""
    falls = crossings(time, value, level, "fall")
    highs = []
    for rise in rises:
        later = falls[falls > rise]
        highs.append(float(later[0] - rise) if later.size else None)
    return highs


def sampling_margin(fdiv_edges, bit_crossings, sample_edges):
    """Least time from a modulus bit settling after a divider edge to the cell sampling it.

    BIT_CROSSINGS[i] holds the times bit i crosses its threshold at the cell's input and
    SAMPLE_EDGES[i] the clock edges at which cell i samples its bit. Each crossing is charged to
    the first sampling edge of its cell after it, and must lie after the divider edge that
    launched it. Returns the least margin, or raises when no bit changed.
    """
    if len(bit_crossings) != len(sample_edges):
        raise MeasureError("one list of sampling edges is needed for each bit")
    fdiv_edges = np.asarray(fdiv_edges, dtype=float)
    margins = []
    for cross, samples in zip(bit_crossings, sample_edges):
        samples = np.asarray(samples, dtype=float)
        for time in np.asarray(cross, dtype=float):
            launched = fdiv_edges[fdiv_edges < time]
            if launched.size == 0:
                continue
            after = samples[samples > launched[-1]]
            if after.size == 0:
                continue
            margins.append(after[0] - time)
    if not margins:
        raise MeasureError("no modulus bit changed after a divider edge")
    return float(min(margins))


def sample_edges(clock_edges, modout_rises):
    """The clock edge that launched each rise of a cell's modulus output: the last one before it."""
    clock_edges = np.asarray(clock_edges, dtype=float)
    found = []
    for rise in np.asarray(modout_rises, dtype=float):
        before = clock_edges[clock_edges < rise]
        if before.size:
            found.append(before[-1])
    return np.array(found)


def restart_periods(release, first_rise, frequency):
    """Oscillator periods from the reset's falling edge to the first cell's first rising output."""
    if frequency <= 0:
        raise MeasureError("frequency must be positive")
    if first_rise <= release:
        raise MeasureError("the first cell rose before the reset was released")
    return (first_rise - release) * frequency


def oscillator_start(time, wave, share=0.9, settled_cycles=20):
    """Start of the oscillator's rising crossing in the first cycle whose swing reaches SHARE of the final.

    The final swing is the median of the last SETTLED_CYCLES cycles.
    """
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    edges = crossings(time, wave, 0.0)
    if edges.size < settled_cycles + 2:
        raise MeasureError(f"only {edges.size} oscillator cycles, fewer than {settled_cycles + 2}")
    index = np.searchsorted(time, edges)
    swings = np.array([np.ptp(wave[a:b + 1]) for a, b in zip(index[:-1], index[1:])])
    final = np.median(swings[-settled_cycles:])
    if not final > 0:
        raise MeasureError("the oscillator has no swing")
    grown = np.nonzero(swings >= share * final)[0]
    return float(edges[grown[0]])


def release_delay(release, fdiv_rises):
    """Time from the reset's falling edge to the divider's first rising output after it."""
    rises = np.asarray(fdiv_rises, dtype=float)
    rises = rises[rises > release]
    if rises.size == 0:
        raise MeasureError("the divider gave no edge after its release")
    return float(rises[0] - release)
