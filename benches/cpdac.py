import numpy as np

from kasdeg.bench import BenchError
from kasdeg.dac import cycle_charges, gain_and_linearity
from kasdeg.measure import MeasureError, crossings, read_wrdata

PERIOD = 8e-9
OSCILLATOR_HZ = 3.525e9
# divider output high time in oscillator periods, from the divider bench at typ
WINDOW = 2.06
FIRST = 300e-9
DELAY = 0.3e-9
EDGE = 30e-12
CODES = [0] * 3 + list(range(1, 64)) + list(range(-1, -64, -1)) + [0] * 3

GAIN_LIMIT = 0.10
INL_LIMIT = 1.0
ZERO_LIMIT = 0.5


def sources(vdd):
    cycles = len(CODES) + 2
    rises = FIRST + PERIOD * np.arange(cycles)
    fdiv = [(0.0, 0.0)]
    for rise in rises:
        fall = rise + WINDOW / OSCILLATOR_HZ
        fdiv += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, vdd), (fall - EDGE / 2, vdd), (fall + EDGE / 2, 0.0)]
    lines = ["vfdiv fdiv_src 0 pwl(" + " ".join(f"{t * 1e9:.4f}n {v:.4g}" for t, v in fdiv) + ")"]
    words = [code if code >= 0 else 64 - code for code in CODES]
    for bit in range(7):
        # each bit is driven through a kit inverter, so its source is the complement
        level = [vdd * (1 - ((word >> bit) & 1)) for word in words]
        points = [(0.0, vdd)]
        previous = vdd
        for rise, value in zip(rises, level):
            change = rise + DELAY
            points += [(change - EDGE / 2, previous), (change + EDGE / 2, value)]
            previous = value
        body = " ".join(f"{t * 1e9:.4f}n {v:.4g}" for t, v in points)
        lines.append(f"vbit{bit} bit{bit}_src 0 pwl({body})")
        lines.append(f"rbit{bit} bit{bit}_src bit{bit}_in 100")
        lines.append(f"xbit{bit} dac{bit} bit{bit}_in vdd 0 sg13g2_inv_1")
    return "\n".join(lines) + "\n", rises


def main(run):
    text, rises = sources(run.vdd)
    (run.folder / "cpdac_word.inc").write_text(text)
    stop = rises[-1] + PERIOD
    run.simulate("cpdac.sp", params={"tstop": f"{stop * 1e9:.1f}n"})

    try:
        time, (dac, pump, fdiv, _, _) = read_wrdata(run.folder / "cpdac_waves.dat", 5)
        # the pump's own current, steered up and then down
        up = -np.mean(pump[(time > 180e-9) & (time < 199e-9)])
        down = np.mean(pump[(time > 280e-9) & (time < 299e-9)])
        icp = 0.5 * (up + down)
        lsb = icp / OSCILLATOR_HZ / 64

        seen = crossings(time, fdiv, run.vdd / 2, "rise")
        if seen.size < len(CODES) + 1 or np.max(np.abs(seen[:len(CODES) + 1] - rises[:len(CODES) + 1])) > 0.2e-9:
            raise BenchError("the divider edges are not where the word was timed")

        # a word set after rise k is taken at fall k and delivered in window k + 1
        starts = rises[1:len(CODES) + 1] - 1e-9
        charge = -cycle_charges(time, dac, starts, PERIOD)
        codes = np.array(CODES, dtype=float)
        nonzero = codes != 0
        gain_positive, gain_negative, offset, inl = gain_and_linearity(codes[nonzero], charge[nonzero], lsb)
        zero = np.mean(charge[~nonzero]) / lsb
    except MeasureError as error:
        raise BenchError(str(error)) from error

    errors = (int(abs(gain_positive - 1) > GAIN_LIMIT) + int(abs(gain_negative - 1) > GAIN_LIMIT)
              + int(inl > INL_LIMIT) + int(abs(zero) > ZERO_LIMIT))
    return {
        "icp_ua": icp * 1e6,
        "lsb_fc": lsb * 1e15,
        "full_scale_fc": 64 * lsb * 1e15,
        "charge_plus63_fc": charge[CODES.index(63)] * 1e15,
        "charge_minus63_fc": charge[CODES.index(-63)] * 1e15,
        "gain_positive_err_pct": (gain_positive - 1) * 100,
        "gain_negative_err_pct": (gain_negative - 1) * 100,
        "offset_lsb": offset,
        "inl_lsb": inl,
        "zero_code_lsb": zero,
        "zero_code_fc": zero * lsb * 1e15,
        "errors": float(errors),
        "cpu_s": run.cpu_seconds["cpdac"],
    }
