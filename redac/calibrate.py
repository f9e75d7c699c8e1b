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
CHOPS = (0, 1)

# offset measurement: a sign search of the live code over -32 to +31 LSB, about 31 mV
SHIFT_BITS = 6
SHIFT_SPAN = 1 << (SHIFT_BITS - 1)
FIRST_WORD = 1 << (BITS - 1)
FIRST_SEARCHES = 1
SECOND_SEARCHES = 8
SHORT_ROUNDS = 1
WINDOW_BITS = 3

# Passes repeat the same trial words, and each code takes 32 conversions in both forms.
calibration_code = functools.lru_cache(maxsize=None)(arith.calibration_code)
first_code_with_top_digit = functools.lru_cache(maxsize=None)(arith.first_code_with_top_digit)


@functools.lru_cache(maxsize=None)
def residue(code, word, withhold=False):
    return arith.convert(code, word, withhold)[1]


def live_step(word, code, shift, withhold=False):
    """V(code + shift) - V(code) in LSB of one form, as the logic converts them at the word."""
    codes = shift * (arith.ONE - (arith.ONE >> 9))
    return (codes - residue(code + shift, word, withhold) + residue(code, word, withhold)) / arith.ONE


@functools.lru_cache(maxsize=None)
def trial_codes(word, offset=0.0):
    """The held code and the live code of a trial whose live code carries an offset given in LSB.

    The live code is shifted by the nearest whole number of codes, the same at every word so that
    V_A - V_B stays monotonic in the word, and the held code is the one of 32 whose residues leave both
    forms' live steps nearest the offset and its own two forms nearest each other. A live code below B
    in the normal form would lose digit 15, and with it the comparison, so the held code starts at
    B - shift when the shift is negative.
    """
    shift = math.floor(offset + 0.5)
    start = first_code_with_top_digit(word) + max(0, -shift)
    best = None
    for code in range(start, min(1024 - max(0, shift), start + 32)):
        gap = abs(residue(code, word, True) - residue(code, word)) / arith.ONE
        steps = [live_step(word, code, shift, withhold) for withhold in (False, True)]
        cost = gap + abs(steps[0] - steps[1]) / 2 + max(abs(offset - step) for step in steps)
        if best is None or cost < best[0]:
            best = (cost, code, code + shift)
    return best[1:]


def too_small(decision, order):
    """DECISION is 1 when the held form is higher, and ORDER 0 holds the withheld form (V_A).

    V_A above V_B means that the lower digits carry too much, so the word is too small.
    """
    if decision not in (0, 1) or order not in (0, 1):
        raise ValueError(f"decision {decision!r} or order {order!r} is not a bit")
    return bool(decision) if order == 0 else not decision


def check_shift(shift):
    if not isinstance(shift, float) or not -SHIFT_SPAN <= shift <= SHIFT_SPAN - 1:
        raise ValueError(f"shift {shift!r} is not a number of codes from {-SHIFT_SPAN} to {SHIFT_SPAN - 1}")


def search_pass(tester, chop, order, shift=0.0, report=print):
    """The nine bits of the word, MSB first, at one CHOP and ORDER, with the live code shifted."""
    check_shift(shift)
    word = 0
    for bit in range(BITS - 1, -1, -1):
        trial = word | 1 << bit
        code, live = trial_codes(trial, shift)
        tester.set_trim(trial)
        decision = tester.calibration(code, chop, order, live)
        keep = too_small(decision, order)
        report(f"trial chop {chop} order {order}: word {trial:3d} code {code:4d} live {live:4d}"
               f" decision {decision} -> {'keep' if keep else 'clear'} bit {bit}")
        if keep:
            word = trial
    return word


def offset_search(tester, word, chop, low=-SHIFT_SPAN, bits=SHIFT_BITS, report=print):
    """The largest live step, in codes from low up, that the held code still lies above in this CHOP state.

    Below B both forms of a code are the same conversion, so the held code B - 32 against the live
    codes B - 64 to B - 1 sees only the comparator's offset and the hold pedestal.
    """
    held = first_code_with_top_digit(word) - SHIFT_SPAN
    step = low
    for bit in range(bits - 1, -1, -1):
        trial = step + (1 << bit)
        decision = tester.calibration(held, chop, 0, held + trial)
        if decision not in (0, 1):
            raise ValueError(f"decision {decision!r} is not a bit")
        report(f"offset chop {chop}: word {word:3d} held {held:4d} live {held + trial:4d}"
               f" decision {decision}")
        if decision:
            step = trial
    return step


def shifts(tester, word, searches, strict=True, report=print):
    """The offset in LSB for each CHOP state, measured at a held word.

    Each sign search ends on the floor of the offset, between the live steps of the floor and the next
    code, and the offset is the mean of the middles of those steps. The noise spreads the floors of
    repeated searches by about a code, so only the first searches the whole span and the others the
    four codes around its floor.
    """
    tester.set_trim(word)
    held = first_code_with_top_digit(word) - SHIFT_SPAN
    found = {}
    for chop in CHOPS:
        floors = [offset_search(tester, word, chop, report=report)]
        low = min(max(floors[0] + 1 - (1 << (WINDOW_BITS - 1)), -SHIFT_SPAN), SHIFT_SPAN - (1 << WINDOW_BITS))
        floors += [offset_search(tester, word, chop, low, WINDOW_BITS, report) for _ in range(searches - 1)]
        if strict and not all(-SHIFT_SPAN < floor < SHIFT_SPAN - 1 for floor in floors):
            raise ValueError(f"the offset in chop {chop} at word {word} lies beyond {SHIFT_SPAN - 1} codes")
        floors = [min(max(floor, 1 - SHIFT_SPAN), SHIFT_SPAN - 2) for floor in floors]
        middles = [(live_step(word, held, floor) + live_step(word, held, floor + 1)) / 2 for floor in floors]
        found[chop] = round(min(max(sum(middles) / len(middles), -SHIFT_SPAN), SHIFT_SPAN - 1), 3)
        report(f"shift chop {chop} at word {word}: floors {floors} -> {found[chop]:+.3f} LSB")
    return found


def nearest(words):
    """The word to store from the floor words of the passes.

    Each pass ends on the floor of its null, so the mean of the floors lies half a step below the
    null where noise spreads them; half a step is added back and the sum rounded, halves going up.
    """
    if not words or any(not isinstance(word, int) or not 0 <= word < 1 << BITS for word in words):
        raise ValueError(f"floor words {words!r} are not {BITS}-bit words")
    centre = Fraction(sum(words), len(words)) + Fraction(1, 2)
    return min(math.floor(centre + Fraction(1, 2)), (1 << BITS) - 1)


def run_passes(tester, passes, shift, report=print):
    words = []
    for chop, order in passes:
        words.append(search_pass(tester, chop, order, shift[chop], report))
        report(f"pass {len(words)} chop {chop} order {order} shift {shift[chop]:+.3f}: word {words[-1]}")
    return words


def search(tester, report=print):
    """The word to store, the floor words of the sixteen passes and the shift of each CHOP state.

    The tester needs set_trim(word), which returns once READY shows the table built, and
    calibration(code, chop, order, live), which runs one calibration cycle with the code held and
    the live code converted in the other form, and returns DECISION.
    """
    # The comparator's offset would put each CHOP state's null tens of steps away, where V_A - V_B is
    # neither straight nor monotonic in the word, so it is measured in LSB and taken off the live code
    # first. A live code step scales with (q_true / q_trial)^n away from the true word, so the offset
    # measured at midscale only brings one short round near the word, where it is measured again.
    # The two measurements and the short round add 102 cycles to the 144 of the passes.
    shift = shifts(tester, FIRST_WORD, FIRST_SEARCHES, False, report)
    for round in range(SHORT_ROUNDS):
        rough = nearest(run_passes(tester, STATES, shift, report))
        report(f"short round {round + 1}: word {rough}")
        last = round == SHORT_ROUNDS - 1
        shift = shifts(tester, rough, SECOND_SEARCHES if last else FIRST_SEARCHES, last, report)
    words = run_passes(tester, PASSES, shift, report)
    return nearest(words), words, shift


def cycles():
    """Calibration cycles of one search."""
    measured = SHIFT_BITS * (SHORT_ROUNDS + 1) + WINDOW_BITS * (FIRST_SEARCHES * SHORT_ROUNDS + SECOND_SEARCHES
                                                                  - SHORT_ROUNDS - 1)
    return 2 * measured + BITS * (len(STATES) * SHORT_ROUNDS + len(PASSES))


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
