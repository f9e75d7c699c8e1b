"""Trim bench: the calibration cycle on transistors at the corner's word."""

import re
import sys

import numpy as np

from redac import arith, top
from redac import tau as taufit
from redac.top import PERIOD, READ_FOL, Frame, frame_start

NOMINAL_TAU = 193e-9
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
        "XHOLD FOL HLD HOLD AVDD 0 redac_hold",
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


def main():
    environment = top.Environment.from_signoff()
    tau, word = corner_word(environment)
    print(f"tau_ns = {tau * 1e9:.3f}")
    print(f"word = {word}")
    print("note: the word is the nearest to exp(-T/tau) of the nominal core, not yet the word of the radix search on the model")

    # run to the end of the frame that drives the second form
    code, frames = schedule(word)
    print(f"calibration_code = {code}")
    stop = frame_start(3) + READ_FOL + PERIOD / 2
    log, data = top.run(environment, top.deck(environment, frames, word, stop, ["v(xtop.fol)", "v(READY)"]))
    time, waves = top.columns(data, ["fol", "ready"])
    if top.sample(time, waves["ready"], frame_start(1)) < environment.dvdd / 2:
        raise SystemExit("error: READY is still low when the first code is sampled")

    fol, _ = top.readings(time, waves)
    first, second, difference = va_vb(fol)
    print(f"fol: code {code} withheld at {first:.6f} V, normal at {second:.6f} V")
    print(f"va_vb_mv = {difference:.4f}")
    print(f"cpu_s = {top.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
