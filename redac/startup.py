"""Bias start-up time from AVDD ramp waveforms."""

import argparse
import math
import os
import sys

import numpy as np

BAND = 0.10
LIVE_MIN_A = 1e-6
RUNS = (("10 us ramp", "startup_fast.txt"), ("1 ms ramp", "startup_slow.txt"),
        ("zero state held at full AVDD", "startup_held.txt"))
OPERATING_POINT = "startup_op.txt"


class StartupError(Exception):
    pass


def read_columns(path, names):
    if not os.path.isfile(path):
        raise StartupError(f"{path}: missing")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 2:
        raise StartupError(f"{path}: no data rows")
    header = lines[0]
    missing = [name for name in names if name not in header]
    if missing:
        raise StartupError(f"{path}: no column {', '.join(missing)}")
    rows = lines[1:]
    if any(len(row) != len(header) for row in rows):
        raise StartupError(f"{path}: ragged rows")
    try:
        table = np.array([[float(value) for value in row] for row in rows])
    except ValueError as error:
        raise StartupError(f"{path}: {error}") from None
    if not np.all(np.isfinite(table)):
        raise StartupError(f"{path}: values that are not finite")
    return {name: table[:, header.index(name)] for name in names}


def intended_current(path):
    current = read_columns(path, ["bias_current"])["bias_current"][0]
    if not current >= LIVE_MIN_A:
        raise StartupError(
            f"intended current {current * 1e6:.4g} uA is not a live bias"
            f" (at least {LIVE_MIN_A * 1e6:g} uA)")
    return current


def supply_time(time, supply, fraction=0.9):
    """First time the supply reaches a fraction of its final value."""
    target = fraction * supply[-1]
    if supply[-1] <= 0:
        raise StartupError("supply never rises")
    index = int(np.argmax(supply >= target))
    if index == 0:
        return time[0]
    before, after = supply[index - 1], supply[index]
    share = (target - before) / (after - before)
    return time[index - 1] + share * (time[index] - time[index - 1])


def start_time(time, current, supply, intended, band=BAND):
    """Seconds from AVDD at 90% to the current's last entry into the band."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    supply = np.asarray(supply, dtype=float)
    if not (len(time) == len(current) == len(supply)) or len(time) < 2:
        raise StartupError("waveform too short or of unequal lengths")
    if np.any(np.diff(time) <= 0):
        raise StartupError("time does not increase")
    if not intended > 0:
        raise StartupError("intended current must be positive")

    # reject a run that ends outside the band
    error = np.abs(current - intended) - band * intended
    if error[-1] > 0:
        raise StartupError(
            f"current ends at {current[-1] * 1e6:.4g} uA, outside"
            f" {band:.0%} of the intended {intended * 1e6:.4g} uA")

    # find the last entry into the band
    outside = np.nonzero(error > 0)[0]
    ready = supply_time(time, supply)
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    share = error[last] / (error[last] - error[last + 1])
    entry = time[last] + share * (time[last + 1] - time[last])
    return max(0.0, entry - ready)


def measure(folder):
    intended = intended_current(os.path.join(folder, OPERATING_POINT))
    print(f"intended bias current {intended * 1e6:.4f} uA", flush=True)
    figures = []
    for label, name in RUNS:
        wave = read_columns(os.path.join(folder, name), ["time", "ib", "v(avdd)"])
        seconds = start_time(wave["time"], wave["ib"], wave["v(avdd)"], intended)
        print(f"{label}: in band {seconds * 1e6:.4f} us after AVDD reaches 90%",
              flush=True)
        figures.append(seconds)
    return max(figures)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder holding the deck's wrdata files")
    args = parser.parse_args(argv)
    if not args.folder:
        print("startup: no run folder given and SIGNOFF_DIR unset", file=sys.stderr)
        return 2
    try:
        worst = measure(args.folder)
    except StartupError as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    if not math.isfinite(worst):
        print("startup: figure is not finite", file=sys.stderr)
        return 1
    print(f"start_us = {worst * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
