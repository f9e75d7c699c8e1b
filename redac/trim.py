"""Trim bench: the whole macro on transistors converts codes and compares the calibration forms."""

import sys

import numpy as np

from redac import arith, top
from redac import tau as taufit
from redac.top import FRAME, PERIOD, Frame, frame_start

PAIR_LOW = 300
PAIR_STEP = 8
READ_FOL = 19.4 * PERIOD
READ_VOUT = 10.5 * PERIOD


def tau_deck(environment):
    """The core alone, its driver held high after a reset, so that RCN relaxes with tau."""
    avdd = environment.avdd
    edge = top.EDGE
    start = 1000e-9
    switch = start - PERIOD / 2
    return "\n".join([
        "* core step for tau",
        f".include {environment.header}",
        f".include {environment.netlist}",
        f".include {top.ROOT / 'cells' / 'redac_core.sp'}",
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
        f"tran 0.5n {start + 8 * 193e-9:.4g} 0 2n uic",
        "wrdata tau.txt v(RCN)",
        ".endc",
        ".end",
    ]), start


def measure_tau(environment):
    text, start = tau_deck(environment)
    top.run(environment, text, "tau")
    time, waves = top.columns(environment.folder / "tau.txt", ["rcn"])
    grid = np.linspace(start + 20e-9, start + 5 * 193e-9, 400)
    try:
        return taufit.fit_exponential(grid, np.interp(grid, time, waves["rcn"]))[0]
    except taufit.MeasurementError as error:
        raise SystemExit(f"error: tau of the core: {error}") from None


def schedule(word):
    """SAR frames: a dummy while the table is built, the calibration code, the pair in both CHOP states, then normal codes.

    VOUT is read only after output frames that a normal frame follows. In a compare frame the comparator's
    input pair couples the moving FOL onto the held node, so VOUT there is no conversion result.
    """
    code = arith.calibration_code(word)
    high, low = PAIR_LOW + PAIR_STEP, PAIR_LOW
    return code, [
        Frame(0),
        Frame(code, calibrate=1, order=0),
        Frame(code),
        Frame(high, calibrate=1, order=0),
        Frame(low),
        Frame(low, calibrate=1, order=0),
        Frame(high),
        Frame(0, chop=1),
        Frame(1023, chop=1),
        Frame(low, chop=1),
        Frame(0, chop=1),
        Frame(0, chop=1),
    ]


def readings(time, waves):
    """Converted levels by the frame that drove them: FOL at the end of that frame, VOUT 1.05 us after its hold opened."""
    fol = lambda frame: top.sample(time, waves["fol"], frame_start(frame) + READ_FOL)
    vout = lambda frame: top.sample(time, waves["vout"], frame_start(frame + 1) + READ_VOUT)
    return fol, vout


def line_error(points):
    """Worst distance in LSB of (code, volts) points from the line through codes 0 and 1023."""
    levels = dict()
    for code, volts in points:
        if not (isinstance(code, int) and 0 <= code <= 1023 and np.isfinite(volts)):
            raise ValueError(f"reading ({code!r}, {volts!r}) is not a code and a level")
        levels.setdefault(code, []).append(volts)
    if 0 not in levels or 1023 not in levels:
        raise ValueError("codes 0 and 1023 are both needed for the endpoint line")
    zero, full = levels[0][0], levels[1023][0]
    step = (full - zero) / 1023
    if not step > 0:
        raise ValueError(f"code 1023 ({full:.6g} V) does not lie above code 0 ({zero:.6g} V)")
    return max(abs((volts - zero) / step - code) for code, volts in points)


def main():
    environment = top.Environment.from_signoff()
    tau = measure_tau(environment)
    word = arith.word_from_tau(tau)
    print(f"tau_ns = {tau * 1e9:.3f}")
    print(f"word = {word}")
    print("note: the word is the nearest to exp(-T/tau) from the core's step response, not yet the word of the radix search on the model")

    code, frames = schedule(word)
    print(f"calibration_code = {code}")
    stop = frame_start(len(frames) - 1) + READ_VOUT + PERIOD
    saves = ["v(xtop.fol)", "v(VOUT)", "v(DECISION)", "v(DONE)", "v(READY)"]
    log, data = top.run(environment, top.deck(environment, frames, word, stop, saves))
    time, waves = top.columns(data, ["fol", "vout", "decision", "done", "ready"])
    if top.sample(time, waves["ready"], frame_start(1)) < environment.dvdd / 2:
        raise SystemExit("error: READY is still low when the first code is sampled")
    fol, vout = readings(time, waves)

    # a SAR frame's digits are driven in the next frame
    high, low = PAIR_LOW + PAIR_STEP, PAIR_LOW
    values_fol = [(code, fol(2)), (code, fol(3)), (high, fol(4)), (low, fol(5)), (low, fol(6)), (high, fol(7)),
                  (0, fol(8)), (1023, fol(9))]
    values_vout = [(0, vout(8)), (1023, vout(9)), (low, vout(10))]
    values_fol.append((low, fol(10)))
    for name, values in (("fol", values_fol), ("vout", values_vout)):
        print(f"{name}: " + ", ".join(f"code {level_code} at {volts:.6f} V" for level_code, volts in values))
    fol_error = line_error(values_fol)
    vout_error = line_error(values_vout)
    va_vb = abs(fol(2) - fol(3)) * 1e3

    # pair compares in drive frames 5 (CHOP 0, held code higher) and 7 (CHOP 1, held code lower)
    errors = 0
    for frame, want in ((6, 1), (8, 0)):
        at = frame_start(frame) + PERIOD
        done = top.sample(time, waves["done"], at) > environment.dvdd / 2
        got = int(top.sample(time, waves["decision"], at) > environment.dvdd / 2)
        print(f"pair compare ending at frame {frame}: done {int(done)}, decision {got}, expected {want}")
        errors += (not done) + (got != want)

    print(f"fol_error_lsb = {fol_error:.4f}")
    print(f"vout_error_lsb = {vout_error:.4f}")
    print(f"code_error_lsb = {max(fol_error, vout_error):.4f}")
    print(f"va_vb_mv = {va_vb:.4f}")
    print(f"decision_errors = {errors}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
