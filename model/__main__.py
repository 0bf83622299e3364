import argparse
import pathlib
import sys

from kasdeg import mash
from model.params import Params, ParamsError
from model.simulate import LOCKED, WINDOW_CYCLES, Case

STOP_S = 40e-6
HOP_S = 6e-6
WORD_LIMIT = 1 << 29


class CaseFileError(ValueError):
    pass


def read_words(path, sequences):
    """Channel words of a file, one a line, or one hop sequence a line when SEQUENCES."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise CaseFileError(f"missing {path}")
    cases = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.split("#", 1)[0].split()
        if not text:
            continue
        if not sequences and len(text) != 1:
            raise CaseFileError(f"{path}:{number}: one channel word a line")
        try:
            words = [int(word, 0) for word in text]
        except ValueError:
            raise CaseFileError(f"{path}:{number}: not a channel word: {line.strip()}") from None
        for word in words:
            if not 16 << mash.FRACTION_BITS <= word < WORD_LIMIT:
                raise CaseFileError(f"{path}:{number}: {word} is outside N = 16 to 32")
        cases.append(words)
    if not cases:
        raise CaseFileError(f"{path} holds no channel word")
    return cases


def error_ppm(case):
    theta = case.theta
    return ((theta[-1] - theta[-1 - WINDOW_CYCLES]) / (WINDOW_CYCLES * case.n_div) - 1.0) * 1e6


def microseconds(value):
    return "never" if value is None else f"{value * 1e6:.3f}"


def run_sequence(params, words, seed):
    """Cold lock on the first word, then each hop in turn."""
    case = Case(params, words[0], seed=seed)
    case.run(STOP_S, locked_cycles=32)
    rows = [(words[0], case.band[-1], case.settle(0.0), error_ppm(case), case.state[-1] == LOCKED)]
    for word in words[1:]:
        # the logic can show lock again before a hop settles, so a hop runs for a fixed time
        start = case.plant.time_s
        case.hop(word)
        case.run(start + HOP_S)
        rows.append((word, case.band[-1], case.settle(start), error_ppm(case), case.state[-1] == LOCKED))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model",
                                     description="Cold locks and hops of the loop model at one corner.")
    parser.add_argument("--params", required=True, help="fitted parameters (JSON, from model.fit)")
    cases = parser.add_mutually_exclusive_group(required=True)
    cases.add_argument("--channels", help="channel words (N in 5.24 fixed point), one a line")
    cases.add_argument("--hops", help="hop sequences, one a line: the cold-lock word, then each hop "
                                      f"after {HOP_S * 1e6:g} us")
    args = parser.parse_args(argv)
    try:
        params = Params.load(args.params)
        if args.channels:
            sequences = [[word] for [word] in read_words(args.channels, sequences=False)]
        else:
            sequences = read_words(args.hops, sequences=True)
    except (ParamsError, CaseFileError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 2

    print(f"# {params.source}")
    print("# case  word  N  band  lock_us  error_ppm  locked")
    for number, words in enumerate(sequences, 1):
        for word, band, settled, error, locked in run_sequence(params, words, seed=number):
            print(f"{number} {word} {word / (1 << mash.FRACTION_BITS):.6f} {band} {microseconds(settled)} "
                  f"{error:+.3f} {'yes' if locked else 'no'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
