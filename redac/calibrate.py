"""Trim procedure: dichotomic radix search with chopping"""

import argparse
import functools
import math
import sys
from fractions import Fraction
from pathlib import Path

from redac import arith

BITS = 9
STATES = ((0, 0), (1, 0), (0, 1), (1, 1))
ROUNDS = 4
PASSES = STATES * ROUNDS

# Passes repeat the same trial words, and each code takes 32 conversions in both forms.
calibration_code = functools.lru_cache(maxsize=None)(arith.calibration_code)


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
        code = calibration_code(trial)
        tester.set_trim(trial)
        decision = tester.calibration(code, chop, order)
        keep = too_small(decision, order)
        report(f"trial chop {chop} order {order}: word {trial:3d} code {code:4d} decision {decision}"
               f" -> {'keep' if keep else 'clear'} bit {bit}")
        if keep:
            word = trial
    return word


def nearest(words):
    """The word to store from the floor words of the passes.

    Each pass ends on the floor of its null, so the mean of the floors lies half a step below the
    null where noise spreads them; half a step is added back and the sum rounded, halves going up.
    """
    if not words or any(not isinstance(word, int) or not 0 <= word < 1 << BITS for word in words):
        raise ValueError(f"floor words {words!r} are not {BITS}-bit words")
    centre = Fraction(sum(words), len(words)) + Fraction(1, 2)
    return min(math.floor(centre + Fraction(1, 2)), (1 << BITS) - 1)


def search(tester, report=print):
    """The word to store, and the floor words of the sixteen passes.

    The tester needs set_trim(word), which returns once READY shows the table built, and
    calibration(code, chop, order), which runs one calibration cycle and returns DECISION.
    """
    words = []
    for chop, order in PASSES:
        words.append(search_pass(tester, chop, order, report))
        report(f"pass {len(words)} chop {chop} order {order}: word {words[-1]}")
    return nearest(words), words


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
