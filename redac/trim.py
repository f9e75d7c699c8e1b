"""Trim bench: the searched word's calibration cycle on transistors"""

import os
import re
import sys

import numpy as np

from redac import arith, modelsim, pair, top
from redac.top import Frame

SEED = 1
MISMATCH_SECTION = re.compile(r"^(\.lib\s+\S+\s+)(\w+?)_mismatch\s*$", re.IGNORECASE)
STATISTICAL = re.compile(r"_mismatch|_stat\b|_mm\b|mc_(mm|pr)_switch", re.IGNORECASE)


def nominal_header(text):
    """The corner's header with every mismatch section of the kit swapped for its plain one."""
    lines = []
    for line in text.splitlines():
        line = MISMATCH_SECTION.sub(r"\1\2", line.strip())
        if not line.startswith("*") and STATISTICAL.search(line):
            raise ValueError(f"the header line '{line}' draws statistics that only a mismatch section should")
        lines.append(line)
    if not any(line.lower().startswith(".lib ") for line in lines):
        raise ValueError("the header loads no model library")
    return "\n".join(lines) + "\n"


def schedule(word):
    """A dummy frame while the table is built, then one calibration cycle, withheld form first."""
    code = arith.calibration_code(word)
    return code, [Frame(0), Frame(code, calibrate=1, order=0), Frame(code)]


def va_vb(fol):
    """|V_A - V_B| in mV, read at FOL at the end of the frames that drove the two forms."""
    first, second = fol(2), fol(3)
    return first, second, abs(first - second) * 1e3


def is_sample(text):
    """A mismatch sample's header loads the kit's mismatch sections."""
    return any(MISMATCH_SECTION.match(line.strip()) for line in text.splitlines())


def model_error(model_levels, transistor_levels):
    """Worst distance in LSB between the model's and the transistors' FOL of the two forms."""
    pairs = list(zip(model_levels, transistor_levels, strict=True))
    if len(pairs) != 2 or not all(np.isfinite(pair).all() for pair in pairs):
        raise ValueError(f"FOL of both forms is needed from both, not {model_levels!r} and {transistor_levels!r}")
    return max(abs(model - transistor) for model, transistor in pairs) / arith.LSB


def corner_parameters(environment, measure, write, temperature):
    """Every block parameter of the corner's nominal part (measure drops the mismatch sections), written with noise and without.

    The comparator's offset and noise and the follower's and buffer's noise are measured too, so that this
    search is the one that the model bench runs.
    """
    print(f"measuring the blocks of the nominal part at {temperature:g} C, {environment.avdd:.2f} V", flush=True)
    parameters = measure(environment, temperature, environment.avdd)
    files = environment.folder / "trim.params", environment.folder / "trim_silent.params"
    write(files[0], parameters)
    write(files[1], modelsim.silent(parameters))
    for name in ("tau_high", "tau_low"):
        print(f"{name}_ns = {parameters[name] * 1e9:.4f}")
    for name in ("comparator_offset", "noise_follower", "noise_buffer", "noise_comparator"):
        print(f"{name}_mv = {parameters[name] * 1e3:.4f}")
    return files


def searched_word(model, path, seed=SEED):
    """The word that the search stores on the model, with the floor words of its passes printed."""
    word, floors = model.search(path, seed)
    print(f"note: the {len(floors)} passes ended on {', '.join(str(each) for each in floors)}")
    print(f"word = {word}", flush=True)
    return word


def main():
    start = modelsim.cpu_seconds()
    environment = top.Environment.from_signoff()

    # redac.parameters takes nominal_header from this module, so it is imported only here
    from redac import parameters
    try:
        temperature = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        raise SystemExit(f"error: SIGNOFF_TEMP does not give the corner's temperature: {error!r}") from None
    sample = is_sample(environment.header.read_text())

    # Search the corner's word on the model with the nominal part's parameters. The blocks are measured at the
    # corner's own temperature, where the transistors below convert the calibration code, so that the word and
    # the model are judged at the point where they were found.
    model = modelsim.Model(environment.folder)
    try:
        files = corner_parameters(environment, parameters.measure, parameters.write, temperature)
        word = searched_word(model, files[0])
    except (modelsim.ModelError, ValueError, OSError) as error:
        raise SystemExit(f"error: {error}") from None

    # Convert both forms on the core. The logic's part is exact arithmetic, and the whole macro with
    # its logic in d_cosim took four times as long for FOL levels within 0.07 mV of these.
    code = arith.calibration_code(word)
    print(f"calibration_code = {code}")
    try:
        first, second = pair.convert(environment, environment.header, code, word)
    except ValueError as error:
        raise SystemExit(f"error: {error}") from None
    difference = abs(first - second) * 1e3
    print(f"fol: code {code} withheld at {first:.6f} V, normal at {second:.6f} V")
    print(f"va_vb_mv = {difference:.4f}")

    # The transistors make no noise in a transient, so the model is compared with its noise off.
    if not sample:
        try:
            _, model_first, model_second = model.cycle(files[1], word, code, chop=0, order=0, seed=SEED)
            error = model_error((model_first, model_second), (first, second))
        except (modelsim.ModelError, ValueError) as failure:
            raise SystemExit(f"error: {failure}") from None
        print(f"model fol: code {code} withheld at {model_first:.6f} V, normal at {model_second:.6f} V")
        print(f"model_error_lsb = {error:.4f}")
    print(f"cpu_s = {modelsim.cpu_seconds() - start:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
