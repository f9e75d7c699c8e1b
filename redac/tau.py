"""RC time constant, drift and last-digit timing"""

import argparse
import math
import os
import re
import sys

import numpy as np

REFERENCE_TEMP = 27.0
SOURCE_OHM = 50.0


class MeasurementError(ValueError):
    pass


def hierarchical(name):
    """The schematic's name of a node that the extracted, flat core names xcore.xrc_r16."""
    return re.sub(r"^v\(xcore\.(x[a-z]+)_", r"v(xcore.\1.", name)


def read_table(path, columns, scale="time"):
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: missing")
    with open(path) as handle:
        header = [hierarchical(name) for name in handle.readline().split()]
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasurementError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasurementError(f"{path}:{number}: not a number") from None
    if not header or header[0] != scale:
        raise MeasurementError(f"{path}: no header starting with {scale}")
    missing = [name for name in columns if name not in header]
    if missing:
        raise MeasurementError(f"{path}: no column {', '.join(missing)}")
    data = np.array(rows)
    if len(rows) < 100:
        raise MeasurementError(f"{path}: only {len(rows)} rows")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: values that are not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasurementError(f"{path}: {scale} does not increase")
    return {name: data[:, header.index(name)] for name in [scale] + list(columns)}


def crossings(time, signal, level, rising):
    above = signal > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if rising:
        index = index[above[index + 1]]
    else:
        index = index[~above[index + 1]]
    start, stop = signal[index], signal[index + 1]
    return time[index] + (level - start) * (time[index + 1] - time[index]) / (stop - start)


def fit_exponential(time, voltage):
    """Fit v = a + b exp(-(t - t0) / tau) and return tau, a and b."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if len(time) < 10 or len(time) != len(voltage):
        raise MeasurementError("too few points to fit")
    span = time[-1] - time[0]
    if span <= 0:
        raise MeasurementError("empty fit window")
    offset = time - time[0]

    # residual of the best a and b for one tau
    def solve(log_tau):
        basis = np.column_stack([np.ones_like(offset), np.exp(-offset / math.exp(log_tau))])
        coefficients, _, _, _ = np.linalg.lstsq(basis, voltage, rcond=None)
        residual = voltage - basis @ coefficients
        return float(residual @ residual), coefficients

    # golden-section search over log tau
    low, high = math.log(span / 200), math.log(span * 200)
    ratio = (math.sqrt(5) - 1) / 2
    inner_low = high - ratio * (high - low)
    inner_high = low + ratio * (high - low)
    cost_low, cost_high = solve(inner_low)[0], solve(inner_high)[0]
    for _ in range(200):
        if cost_low < cost_high:
            high, inner_high, cost_high = inner_high, inner_low, cost_low
            inner_low = high - ratio * (high - low)
            cost_low = solve(inner_low)[0]
        else:
            low, inner_low, cost_low = inner_low, inner_high, cost_high
            inner_high = low + ratio * (high - low)
            cost_high = solve(inner_high)[0]
        if high - low < 1e-12:
            break
    log_tau = (low + high) / 2
    cost, (asymptote, amplitude) = solve(log_tau)
    bound = min(abs(log_tau - math.log(span / 200)), abs(log_tau - math.log(span * 200)))
    if bound < 1e-3:
        raise MeasurementError("no decaying exponential in the window")
    swing = float(np.ptp(voltage))
    if swing <= 0 or math.sqrt(cost / len(voltage)) > 1e-3 * swing:
        raise MeasurementError("the window is not a single exponential")
    return math.exp(log_tau), float(asymptote), float(amplitude)


def window_fit(table, start, stop, points=400):
    if start < table["time"][0] or stop > table["time"][-1] or stop <= start:
        raise MeasurementError("fit window outside the record")
    grid = np.linspace(start, stop, points)
    return fit_exponential(grid, np.interp(grid, table["time"], table["v(rcn)"]))


def switch_edges(table):
    end = table["v(xcore.end)"]
    level = 0.5 * float(np.max(end))
    closes = crossings(table["time"], end, level, rising=True)
    opens = crossings(table["time"], end, level, rising=False)
    if len(closes) < 1 or len(opens) < 1:
        raise MeasurementError("no end switch edges")
    return closes, opens


def frame_taus(table):
    """Rising and falling tau of a frame with digits 0 to 7 high and 8 to 15 low.

    Each window leaves out the first digits after a change of direction, while the
    follower is still slewing, and the falling one ends before the hold starts to
    track in the middle of the last digit.
    """
    closes, opens = switch_edges(table)
    close = closes[0]
    later = opens[opens > close]
    if len(later) == 0:
        raise MeasurementError("the end switch never opens")
    period = (later[0] - close) / 16
    rise = window_fit(table, close + 3 * period, close + 7.95 * period)[0]
    fall = window_fit(table, close + 11 * period, close + 15.45 * period)[0]
    return rise, fall, close, period


def on_resistance(table, close, period):
    """Driver and end switch resistance from the reference currents."""

    def at(name, moment):
        return float(np.interp(moment, table["time"], table[name]))

    rising = close + 1.2 * period
    current = (at("v(vrh_src)", rising) - at("v(vrefh)", rising)) / SOURCE_OHM
    if current <= 0:
        raise MeasurementError("no current from VREFH in a high digit")
    high = (at("v(vrefh)", rising) - at("v(xcore.drv)", rising)) / current
    end_low = (at("v(xcore.xrc.r16)", rising) - at("v(rcn)", rising)) / current

    falling = close + 8.2 * period
    current = (at("v(vrefl)", falling) - at("v(vrl_src)", falling)) / SOURCE_OHM
    if current <= 0:
        raise MeasurementError("no current into VREFL in a low digit")
    low = (at("v(xcore.drv)", falling) - at("v(vrefl)", falling)) / current
    end_high = (at("v(rcn)", falling) - at("v(xcore.xrc.r16)", falling)) / current
    return high, low, max(end_low, end_high)


def drift_pct(taus, reference=REFERENCE_TEMP):
    """Largest |tau(T) / tau(reference) - 1| in percent, and where it occurs."""
    if reference not in taus:
        raise MeasurementError(f"no tau at {reference} C")
    base = taus[reference]
    if not base > 0:
        raise MeasurementError("tau at the reference is not positive")
    worst_temp = max(taus, key=lambda temp: abs(taus[temp] / base - 1))
    return 100 * abs(taus[worst_temp] / base - 1), worst_temp


def last_digit_error(base, digit13, digit14, digit15, period):
    """Error of the last digit's length from frames with one high digit each.

    The arguments are V(RCN) after the end switch opens in a frame with every digit
    low and in frames with only digit 13, 14 or 15 high. The ratio of the digit 13
    and 14 weights gives q = exp(-T / tau), and the digit 15 weight then gives the
    effective length L of the last digit: exp(L / tau) = 1 + (1 - q) W15 / W14.
    """
    weights = [digit13 - base, digit14 - base, digit15 - base]
    if not all(weight > 0 for weight in weights):
        raise MeasurementError("a single high digit did not raise RCN")
    w13, w14, w15 = weights
    q = w13 / w14
    if not 0 < q < 1:
        raise MeasurementError(f"digit 13 and 14 weights give q = {q:.4f}")
    length = period * math.log(1 + (1 - q) * w15 / w14) / -math.log(q)
    return length - period


def frame_readout(table, settle):
    """V(RCN) a fixed time after each opening of the end switch, with V(RCN) at the opening."""
    _, opens = switch_edges(table)
    values = []
    for moment in opens:
        if moment + settle > table["time"][-1]:
            raise MeasurementError("record ends before the readout")
        values.append(float(np.interp(moment + settle, table["time"], table["v(rcn)"])))
    return opens, values


def run_rc(directory, temps):
    columns = ["v(rcn)", "v(xcore.drv)", "v(xcore.end)", "v(vrefh)", "v(vrh_src)",
               "v(vrefl)", "v(vrl_src)", "v(xcore.xrc.r16)"]
    rises, falls, resistances = {}, {}, []
    for temp in temps:
        table = read_table(os.path.join(directory, f"tau_{temp:g}.dat"), columns)
        rise, fall, close, period = frame_taus(table)
        rises[temp], falls[temp] = rise, fall
        resistances.append(on_resistance(table, close, period))
        print(f"{temp:g} C: tau {rise * 1e9:.3f} ns rising, {fall * 1e9:.3f} ns falling", flush=True)
    rise_drift, rise_temp = drift_pct(rises)
    fall_drift, fall_temp = drift_pct(falls)
    print(f"worst rising drift at {rise_temp:g} C, falling at {fall_temp:g} C")
    high, low, end = (max(values) for values in zip(*resistances))
    tau = (rises[REFERENCE_TEMP] + falls[REFERENCE_TEMP]) / 2
    print(f"tau_ns = {tau * 1e9:.4f}")
    print(f"tau_drift_pct = {max(rise_drift, fall_drift):.4f}")
    print(f"ron_high_ohm = {high:.2f}")
    print(f"ron_low_ohm = {low:.2f}")
    print(f"ron_end_ohm = {end:.2f}")


def run_frames(directory, period):
    """Frames in order: last digit high, last digit low, all low, digit 13, 14, 15 alone."""
    table = read_table(os.path.join(directory, "frames.dat"), ["v(rcn)", "v(xcore.end)"])
    opens, settled = frame_readout(table, 300e-9)
    if len(opens) != 6:
        raise MeasurementError(f"{len(opens)} end switch openings, expected 6")
    _, early = frame_readout(table, 5e-9)
    _, weights = frame_readout(table, 20e-9)
    steps = [late - first for late, first in zip(settled, early)]
    print(f"RCN moves {steps[0] * 1e3:.4f} mV after a high last digit, {steps[1] * 1e3:.4f} mV after a low one")
    charge = abs(steps[0] - steps[1]) * 1e3
    error = last_digit_error(weights[2], weights[3], weights[4], weights[5], period)
    print(f"last digit is {error * 1e12:+.1f} ps off its length")
    print(f"end_charge_mv = {charge:.4f}")
    print(f"last_digit_ps = {abs(error) * 1e12:.2f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m redac.tau")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    sub = parser.add_subparsers(dest="command", required=True)
    rc = sub.add_parser("rc")
    rc.add_argument("--temps", required=True)
    frames = sub.add_parser("frames")
    frames.add_argument("--period", type=float, default=100e-9)
    args = parser.parse_args(argv)
    try:
        if args.command == "rc":
            temps = [float(temp) for temp in args.temps.split(",")]
            run_rc(args.dir, temps)
        else:
            run_frames(args.dir, args.period)
    except MeasurementError as error:
        print(f"redac.tau: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
