"""Trim procedure: dichotomic radix search with chopping"""

import argparse
import sys
from pathlib import Path

from redac import arith

BITS = 9
PASSES = ((0, 0), (1, 0), (0, 1), (1, 1))


def too_small(decision, order):
    """DECISION is 1 when the held form is higher, and ORDER 0 holds the withheld form (V_A).

    V_A above V_B means that the lower digits carry too much, so the word is too small.
    """
    if decision not in (0, 1) or order not in (0, 1):
        raise ValueError(f"decision {decision!r} or order {order!r} is not a bit")
    return bool(decision) if order == 0 else not decision


def search_pass(tester, chop, order, report=print):
    """The nine bits of the word, MSB first, at one CHOP and ORDER."""
    word = 0
    for bit in range(BITS - 1, -1, -1):
        trial = word | 1 << bit
        code = arith.calibration_code(trial)
        tester.set_trim(trial)
        decision = tester.calibration(code, chop, order)
        keep = too_small(decision, order)
        report(f"trial chop {chop} order {order}: word {trial:3d} code {code:4d} decision {decision}"
               f" -> {'keep' if keep else 'clear'} bit {bit}")
        if keep:
            word = trial
    return word


def search(tester, report=print):
    """The word to store, the rounded mean of the four passes, and the four words.

    The tester needs set_trim(word), which returns once READY shows the table built, and
    calibration(code, chop, order), which runs one calibration cycle and returns DECISION.
    """
    words = []
    for chop, order in PASSES:
        words.append(search_pass(tester, chop, order, report))
        report(f"pass chop {chop} order {order}: word {words[-1]}")
    return (sum(words) + len(words) // 2) // len(words), words


def main(argv=None):
    parser = argparse.ArgumentParser(description="Search the trim word on the real-number model.")
    parser.add_argument("--parameters", required=True, type=Path, help="model parameter file")
    parser.add_argument("--seed", type=int, default=1, help="noise seed of the model")
    parser.add_argument("--folder", type=Path, default=Path("build/calibrate"), help="build and run folder")
    arguments = parser.parse_args(argv)

    from redac import modelsim
    if not arguments.parameters.is_file():
        raise SystemExit(f"error: {arguments.parameters} is missing")
    model = modelsim.Model(arguments.folder)
    word, _ = model.search(arguments.parameters, arguments.seed)
    print(f"word = {word}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
