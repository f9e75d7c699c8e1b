"""INL, DNL and SNDR of the converter"""

import math

import numpy as np

CODES = 1024
SINE_SAMPLES = 4096
SINE_CYCLES = 41


class MeasurementError(ValueError):
    pass


def levels_of(levels, count=CODES):
    """The levels as a finite array of the expected length."""
    try:
        array = np.asarray(levels, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"levels are not numbers: {error}") from None
    if array.ndim != 1 or len(array) != count:
        raise MeasurementError(f"{array.size} levels given, {count} expected")
    if not np.all(np.isfinite(array)):
        raise MeasurementError("levels hold a value that is not finite")
    return array


def endpoint_errors(levels):
    """Each code's distance in LSB from the line through the first and last code, and that LSB in volts."""
    array = levels_of(levels)
    step = (array[-1] - array[0]) / (len(array) - 1)
    if not step > 0:
        raise MeasurementError(f"the last level ({array[-1]:.6g}) does not lie above the first ({array[0]:.6g})")
    return (array - array[0]) / step - np.arange(len(array)), step


def inl(levels):
    """Worst INL in LSB, endpoint fit, and the code where it falls."""
    errors, _ = endpoint_errors(levels)
    worst = int(np.argmax(np.abs(errors)))
    return float(abs(errors[worst])), worst


def dnl(levels):
    """Worst DNL in LSB of the endpoint LSB, and the upper code of that step."""
    errors, _ = endpoint_errors(levels)
    steps = np.diff(errors)
    worst = int(np.argmax(np.abs(steps)))
    return float(abs(steps[worst])), worst + 1


def sndr(samples, cycles=SINE_CYCLES):
    """SNDR in dB of a sine of the given whole number of cycles, with no window.

    Everything outside DC and the tone's own bin counts as noise and distortion, so a tone
    that is not coherent leaks into the other bins and reads lower.
    """
    try:
        array = np.asarray(samples, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"samples are not numbers: {error}") from None
    if array.ndim != 1 or len(array) < 64 or len(array) % 2:
        raise MeasurementError(f"{array.size} samples given, an even number of at least 64 expected")
    if not np.all(np.isfinite(array)):
        raise MeasurementError("samples hold a value that is not finite")
    if not (isinstance(cycles, int) and 0 < cycles < len(array) // 2 and math.gcd(cycles, len(array)) == 1):
        raise MeasurementError(f"{cycles!r} cycles in {len(array)} samples is not a coherent tone")

    # fold the one-sided spectrum: every bin but the Nyquist one stands for two
    power = np.abs(np.fft.rfft(array)) ** 2
    power[1:-1] *= 2
    signal = power[cycles]
    rest = power[1:].sum() - signal
    if not signal > 0:
        raise MeasurementError("the tone's bin is empty")
    if not rest > 0:
        return math.inf
    return float(10 * math.log10(signal / rest))


def worst(figures, key=abs):
    """The entry of a {point: figure} dict whose figure is largest by key, as (point, figure)."""
    if not figures:
        raise MeasurementError("no figures to take the worst of")
    for point, figure in figures.items():
        if not (isinstance(figure, (int, float)) and math.isfinite(figure)):
            raise MeasurementError(f"figure {figure!r} at {point} is not a number")
    point = max(figures, key=lambda each: key(figures[each]))
    return point, figures[point]
