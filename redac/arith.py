"""Radix conversion arithmetic, bit for bit as the logic does it."""

import math

FRACTION = 16
ONE = 1 << FRACTION
PERIOD = 100e-9
DIGITS = 16
FULL_SCALE = 1.0
LSB = FULL_SCALE / 1024


def ratio(word):
    """q = (4096 + 3w) / 8192 as the integer numerator."""
    check_word(word)
    return 4096 + 3 * word


def check_word(word):
    if not (isinstance(word, int) and 0 <= word <= 511):
        raise ValueError(f"trim word {word!r} is not an integer from 0 to 511")


def weights(word):
    """W0 to W15 in LSB, with FRACTION fraction bits, truncated as the table is built."""
    table = [0] * DIGITS
    table[15] = (512 << FRACTION) - ((3 * word) << (FRACTION - 3))
    for index in range(14, -1, -1):
        table[index] = (table[index + 1] * ratio(word)) >> 13
    return table


def load(code, word):
    """The converter's start value D = code (1 - 2^-9) + W0/2."""
    if not (isinstance(code, int) and 0 <= code <= 1023):
        raise ValueError(f"code {code!r} is not an integer from 0 to 1023")
    return (code << FRACTION) - (code << (FRACTION - 9)) + (weights(word)[0] >> 1)


def convert(code, word, withhold=False):
    """Digits d0 to d15 and the residue left, with digit 15 withheld in the first calibration form."""
    table, residue, digits = weights(word), load(code, word), [0] * DIGITS
    for index in range(15, -1, -1):
        if residue >= table[index] and not (withhold and index == 15):
            residue -= table[index]
            digits[index] = 1
    return digits, residue


def voltage(digits, q, low=0.25, high=1.25):
    """V(RCN) after the sixteen digits of an ideal RC network of ratio q, from a reset to low."""
    value = low
    for digit in digits:
        value = value * q + (high if digit else low) * (1 - q)
    return value


def word_from_tau(tau, period=PERIOD):
    """The trim word nearest to q = e^(-T/tau)."""
    if not (isinstance(tau, (int, float)) and math.isfinite(tau) and tau > 0):
        raise ValueError(f"tau {tau!r} is not a positive time")
    q = math.exp(-period / tau)
    return min(511, max(0, round((8192 * q - 4096) / 3)))


def first_code_with_top_digit(word):
    """B, the least code whose normal conversion uses digit 15."""
    for code in range(1024):
        if convert(code, word)[0][15]:
            return code
    raise ValueError(f"no code uses digit 15 at word {word}")


def calibration_code(word, candidates=32):
    """The code from B to B+31 whose two forms leave the closest residues."""
    start = first_code_with_top_digit(word)
    best = None
    for code in range(start, min(1024, start + candidates)):
        gap = abs(convert(code, word, withhold=True)[1] - convert(code, word)[1])
        if best is None or gap < best[0]:
            best = (gap, code)
    return best[1]
