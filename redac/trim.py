"""Trim bench: the searched word's calibration cycle on transistors"""

import os
import re
import sys

import numpy as np

from redac import arith, modelsim, pair, top
from redac import tau as taufit
from redac.top import PERIOD, READ_FOL, Frame, frame_start

NOMINAL_TAU = 193e-9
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


def tau_deck(environment, header):
    """The core alone, its driver held high after a reset, so that RCN relaxes with tau."""
    avdd = environment.avdd
    edge = top.EDGE
    start = 1000e-9
    switch = start - PERIOD / 2
    return "\n".join([
        "* core step for tau",
        f".include {header}",
        f".include {environment.netlist}",
        *top.supplies(environment),
        f"VCK CK_S 0 pulse(0 {avdd} {PERIOD:.4g} {edge} {edge} {PERIOD / 2 - edge:.4g} {PERIOD:.4g})",
        "RCK CK_S CK 1k",
        f"VEN EN_S 0 pwl(0 0 {top.RAMP:.4g} {avdd})",
        "REN EN_S EN 1k",
        f"VD D_S 0 pwl(0 0 {switch:.9g} 0 {switch + edge:.9g} {avdd})",
        "RD D_S D 1k",
        f"VCONNECT CONNECT_S 0 pwl(0 0 {switch:.9g} 0 {switch + edge:.9g} {avdd})",
        "RCONNECT CONNECT_S CONNECT 1k",
        f"VRST RST_S 0 pwl(0 0 {top.RAMP:.4g} {avdd} {switch:.9g} {avdd} {switch + edge:.9g} 0)",
        "RRST RST_S RST 1k",
        "RLOW LOW 0 1k",
        "XBIAS IB_FOL IB_BUF IB_CMP AVDD 0 redac_bias",
        "XPBUF IB_BUF IB_BUF AVDD AVDD sg13_hv_pmos w=4u l=2u",
        "XCORE EN D CONNECT CK RST LOW LOW LOW VREFH VREFL RCN HLD FOL IB_CMP OUT AVDD 0 redac_core",
        "XFOL RCN FOL FOL IB_FOL AVDD 0 redac_follower",
        f"VHOLD HOLD_S 0 pwl(0 0 {top.RAMP:.4g} {avdd})",
        "RHOLD HOLD_S HOLD 1k",
        "XHOLD FOL HLD HOLD HOLD AVDD 0 redac_hold",
        ".control",
        "set num_threads=1",
        f"option {top.OPTIONS}",
        f"tran 0.5n {start + 8 * NOMINAL_TAU:.4g} 0 2n uic",
        "wrdata tau.txt v(RCN)",
        ".endc",
        ".end",
    ]), start


def corner_word(environment):
    """tau of the nominal core (the corner's models with mismatch off) and the word nearest to exp(-T/tau).

    Every mismatch sample of a corner must be trimmed with one word, so the step is never run on the sample's own part.
    """
    try:
        header = nominal_header(environment.header.read_text())
    except (OSError, ValueError) as error:
        raise SystemExit(f"error: nominal header from {environment.header}: {error}") from None
    path = environment.folder / "nominal.spice"
    path.write_text(header)

    text, start = tau_deck(environment, path)
    top.run(environment, text, "tau")
    time, waves = top.columns(environment.folder / "tau.txt", ["rcn"])
    grid = np.linspace(start + 20e-9, start + 5 * NOMINAL_TAU, 400)
    try:
        tau = taufit.fit_exponential(grid, np.interp(grid, time, waves["rcn"]))[0]
    except taufit.MeasurementError as error:
        raise SystemExit(f"error: tau of the core: {error}") from None
    return tau, arith.word_from_tau(tau)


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
    """Block parameters of the corner's nominal part (measure drops the mismatch sections), written with noise and without."""
    print(f"measuring the blocks of the nominal part at {temperature:g} C, {environment.avdd:.2f} V", flush=True)
    parameters = measure(environment, temperature, environment.avdd, parts="rc")
    files = environment.folder / "trim.params", environment.folder / "trim_silent.params"
    write(files[0], parameters)
    write(files[1], modelsim.silent(parameters))
    print(f"tau_high_ns = {parameters['tau_high'] * 1e9:.4f}")
    print(f"tau_low_ns = {parameters['tau_low'] * 1e9:.4f}")
    return files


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
        word, words = model.search(files[0], SEED)
    except (modelsim.ModelError, ValueError, OSError) as error:
        raise SystemExit(f"error: {error}") from None
    print(f"note: the four passes found the words {', '.join(str(each) for each in words)}")
    print(f"word = {word}", flush=True)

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
