"""Convert bench: the whole macro on transistors converts codes and compares a pair."""

import os
import sys

import numpy as np

from redac import arith, modelsim, top, trim
from redac.top import PERIOD, READ_VOUT, Frame, frame_start

PAIR_LOW = 300
PAIR_STEP = 8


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
    ]


def levels(fol, vout, code):
    """(code, volts) pairs by the frame that drove them; a SAR frame's digits are driven in the next frame."""
    high, low = PAIR_LOW + PAIR_STEP, PAIR_LOW
    at_fol = [(code, fol(2)), (code, fol(3)), (high, fol(4)), (low, fol(5)), (low, fol(6)), (high, fol(7)),
              (0, fol(8)), (1023, fol(9)), (low, fol(10))]
    at_vout = [(0, vout(8)), (1023, vout(9)), (low, vout(10))]
    return at_fol, at_vout


def line_error(points):
    """Worst distance in LSB of (code, volts) points from the line through codes 0 and 1023."""
    readings = dict()
    for code, volts in points:
        if not (isinstance(code, int) and 0 <= code <= 1023 and np.isfinite(volts)):
            raise ValueError(f"reading ({code!r}, {volts!r}) is not a code and a level")
        readings.setdefault(code, []).append(volts)
    if 0 not in readings or 1023 not in readings:
        raise ValueError("codes 0 and 1023 are both needed for the endpoint line")
    zero, full = readings[0][0], readings[1023][0]
    step = (full - zero) / 1023
    if not step > 0:
        raise ValueError(f"code 1023 ({full:.6g} V) does not lie above code 0 ({zero:.6g} V)")
    return max(abs((volts - zero) / step - code) for code, volts in points)


def decisions(time, waves, dvdd):
    """The pair's compares, in drive frames 5 (CHOP 0, held code higher) and 7 (CHOP 1, held code lower).

    DONE and DECISION are read one clock after the rising edge that ends the compare frame.
    Returns (frame, done, decision, expected) for each.
    """
    found = []
    for frame, expected in ((6, 1), (8, 0)):
        at = frame_start(frame) + PERIOD
        done = int(top.sample(time, waves["done"], at) > dvdd / 2)
        decision = int(top.sample(time, waves["decision"], at) > dvdd / 2)
        found.append((frame, done, decision, expected))
    return found


def decision_errors(found):
    """A compare counts once for a missing DONE and once for a wrong DECISION."""
    return sum((not done) + (decision != expected) for _, done, decision, expected in found)


def model_vout_error(model_levels, transistor_levels):
    """Worst |VOUT of the model - VOUT of the transistors| in LSB over (code, volts) readings, and its code."""
    model_levels, transistor_levels = list(model_levels), list(transistor_levels)
    if not transistor_levels or [code for code, _ in model_levels] != [code for code, _ in transistor_levels]:
        raise ValueError(f"the model's codes {model_levels!r} do not match the transistors' {transistor_levels!r}")
    errors = {}
    for (code, model), (_, transistor) in zip(model_levels, transistor_levels):
        if not (np.isfinite(model) and np.isfinite(transistor)):
            raise ValueError(f"code {code} has no level from both ({model!r}, {transistor!r})")
        errors[code] = max(errors.get(code, 0.0), abs(model - transistor) / arith.LSB)
    worst = max(errors, key=errors.get)
    return errors[worst], worst


def main():
    start = modelsim.cpu_seconds()
    environment = top.Environment.from_signoff()

    # redac.parameters takes nominal_header from the trim bench, so it is imported only here
    from redac import parameters
    try:
        temperature = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        raise SystemExit(f"error: SIGNOFF_TEMP does not give the corner's temperature: {error!r}") from None

    # search the corner's word on the model, from this run's own block parameters
    model = modelsim.Model(environment.folder)
    try:
        files = trim.corner_parameters(environment, parameters.measure, parameters.write, temperature)
        word = trim.searched_word(model, files[0])
    except (modelsim.ModelError, ValueError, OSError) as error:
        raise SystemExit(f"error: {error}") from None

    # run until VOUT of the last normal code is read
    code, frames = schedule(word)
    print(f"calibration_code = {code}")
    stop = frame_start(len(frames)) + READ_VOUT + PERIOD
    saves = ["v(xtop.fol)", "v(VOUT)", "v(DECISION)", "v(DONE)", "v(READY)"]
    log, data = top.run(environment, top.deck(environment, frames, word, stop, saves))
    time, waves = top.columns(data, ["fol", "vout", "decision", "done", "ready"])
    if top.sample(time, waves["ready"], frame_start(1)) < environment.dvdd / 2:
        raise SystemExit("error: READY is still low when the first code is sampled")

    # converted levels
    fol, vout = top.readings(time, waves)
    at_fol, at_vout = levels(fol, vout, code)
    for name, values in (("fol", at_fol), ("vout", at_vout)):
        print(f"{name}: " + ", ".join(f"code {level_code} at {volts:.6f} V" for level_code, volts in values))
    fol_error = line_error(at_fol)
    vout_error = line_error(at_vout)

    # pair compares
    found = decisions(time, waves, environment.dvdd)
    for frame, done, decision, expected in found:
        print(f"pair compare ending at frame {frame}: done {done}, decision {decision}, expected {expected}")

    # Convert the same codes on the model at the same word. The transistors make no noise in a transient,
    # so the model runs with its noise off.
    try:
        codes = [level_code for level_code, _ in at_vout]
        model_levels = list(zip(codes, model.transfer(files[1], word, codes)))
        vout_model_error, worst_code = model_vout_error(model_levels, at_vout)
    except (modelsim.ModelError, ValueError) as error:
        raise SystemExit(f"error: {error}") from None
    print("model vout: " + ", ".join(f"code {level_code} at {volts:.6f} V" for level_code, volts in model_levels))

    print(f"fol_error_lsb = {fol_error:.4f}")
    print(f"vout_error_lsb = {vout_error:.4f}")
    print(f"code_error_lsb = {max(fol_error, vout_error):.4f}")
    print(f"decision_errors = {decision_errors(found)}")
    print(f"note: the model's VOUT is furthest from the transistors' at code {worst_code}")
    print(f"model_vout_error_lsb = {vout_model_error:.4f}")
    print(f"cpu_s = {modelsim.cpu_seconds() - start:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
