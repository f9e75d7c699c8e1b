"""Loop phase margin and step settling."""

import argparse
import math
import os
import sys

import numpy as np

LSB = 1.0 / 1024
REFERENCE_SPAN = 20e-9
SAMPLE_LEAD = 1e-9


class LoopError(Exception):
    pass


def read_columns(path, names):
    if not os.path.isfile(path):
        raise LoopError(f"{path}: missing")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 3:
        raise LoopError(f"{path}: fewer than two data rows")
    header = lines[0]
    missing = [name for name in names if name not in header]
    if missing:
        raise LoopError(f"{path}: no column {', '.join(missing)}")
    rows = lines[1:]
    if any(len(row) != len(header) for row in rows):
        raise LoopError(f"{path}: ragged rows")
    try:
        table = np.array([[float(value) for value in row] for row in rows])
    except ValueError as error:
        raise LoopError(f"{path}: {error}") from None
    if not np.all(np.isfinite(table)):
        raise LoopError(f"{path}: values that are not finite")
    return {name: table[:, header.index(name)] for name in names}


def crossing(x, y, index, level):
    """Linear interpolation of x where y passes level between index and index + 1."""
    share = (level - y[index]) / (y[index + 1] - y[index])
    return x[index] + share * (x[index + 1] - x[index])


def phase_margin(frequency, loop):
    """Phase margin in degrees, crossover in Hz and low-frequency gain in dB.

    The loop gain is the return ratio, positive at low frequency for negative feedback.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if len(frequency) != len(loop) or len(frequency) < 2:
        raise LoopError("sweep too short or of unequal lengths")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise LoopError("frequency does not increase from above zero")

    # check the sign at the start of the sweep
    magnitude_db = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if abs(phase[0]) > 90:
        raise LoopError(f"loop phase starts at {phase[0]:.1f} degrees, so the feedback is positive")
    if magnitude_db[0] <= 0:
        raise LoopError(f"loop gain starts at {magnitude_db[0]:.1f} dB, below unity")

    # find the first unity-gain crossing
    below = np.nonzero(magnitude_db <= 0)[0]
    if len(below) == 0:
        raise LoopError("loop gain never falls to unity in the sweep")
    index = below[0] - 1
    log_frequency = np.log10(frequency)
    crossover = 10 ** crossing(log_frequency, magnitude_db, index, 0.0)
    share = (math.log10(crossover) - log_frequency[index]) / (
        log_frequency[index + 1] - log_frequency[index])
    phase_at_crossover = phase[index] + share * (phase[index + 1] - phase[index])

    # A lead above zero at crossover comes from a right-half-plane pole, so count it as lag.
    phase_at_crossover = (phase_at_crossover % 360.0) - 360.0
    return 180.0 + phase_at_crossover, crossover, magnitude_db[0]


def settle_time(time, value, reference, band, start, end):
    """Seconds from start until the value last leaves the band around reference."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if len(time) != len(value) or len(time) < 2:
        raise LoopError("waveform too short or of unequal lengths")
    if np.any(np.diff(time) <= 0):
        raise LoopError("time does not increase")
    if not band > 0:
        raise LoopError("band must be positive")
    if not time[0] <= start < end <= time[-1]:
        raise LoopError(f"window {start:.4g} s to {end:.4g} s is not inside the record")

    # reject a window that ends outside the band
    window = (time >= start) & (time <= end)
    indices = np.nonzero(window)[0]
    error = np.abs(value - reference) - band
    if error[indices[-1]] > 0:
        raise LoopError(
            f"value ends {abs(value[indices[-1]] - reference) * 1e3:.4g} mV from the"
            f" reference, outside the band of {band * 1e3:.4g} mV")

    # find the last exit from the band
    outside = indices[error[indices] > 0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    return crossing(time, error, last, 0.0) - start


def edges(time, signal, threshold):
    """Times where the signal rises and falls through threshold."""
    above = signal > threshold
    rising = np.nonzero(~above[:-1] & above[1:])[0]
    falling = np.nonzero(above[:-1] & ~above[1:])[0]
    return ([crossing(time, signal, index, threshold) for index in rising],
            [crossing(time, signal, index, threshold) for index in falling])


def frame_settling(time, output, hold, step, band):
    """Settling of the frame that the hold opening numbered step ends, and its reference.

    HOLD falls when the hold starts to track and rises when it opens. The step reaches the
    buffer's input when the hold starts to track, so the time counts from that fall, and the
    output of the frame lasts until the next fall. The reference is the output at the end of
    the following frame, which converts the same code again.
    """
    threshold = 0.5 * (np.max(hold) + np.min(hold))
    if np.max(hold) - np.min(hold) < 0.5:
        raise LoopError("HOLD never switches")
    opening, tracking = edges(time, hold, threshold)
    if step >= len(opening):
        raise LoopError(f"hold opening {step} is missing, only {len(opening)} in the record")
    start = [moment for moment in tracking if moment < opening[step]]
    if not start:
        raise LoopError(f"the hold never tracks before opening {step}")
    later = [moment for moment in tracking if moment > opening[step]]
    if len(later) < 2:
        raise LoopError(f"the frame after hold opening {step} is not complete in the record")
    end, reference_end = later[0], later[1]
    span = (time >= reference_end - REFERENCE_SPAN) & (time < reference_end)
    if not np.any(span):
        raise LoopError("no samples before the reference point")
    reference = float(np.mean(output[span]))
    return settle_time(time, output, reference, band, start[-1], end), reference


def follower_error(time, output, source, hold, step, final, held=None, lead=SAMPLE_LEAD):
    """Distance of the follower from its final level as the hold opens, in volts.

    The error is that of the output minus its input (FOL - RCN), so a drift of RCN drops out.
    It is sampled lead before HOLD passes half its swing at the opening numbered step, at least
    SAMPLE_LEAD, because the edges of the hold clock couple onto FOL just before the switch opens.
    The final level is the mean over the REFERENCE_SPAN that ends final seconds after the
    opening, while the hold stays open. Given held (HLD), the sample is HLD - RCN instead, so
    the figure is how far the held level is from the follower's final level.
    """
    time = np.asarray(time, dtype=float)
    hold = np.asarray(hold, dtype=float)
    if len(time) != len(hold) or len(time) < 2:
        raise LoopError("waveform too short or of unequal lengths")
    if np.max(hold) - np.min(hold) < 0.5:
        raise LoopError("HOLD never switches")
    opening, tracking = edges(time, hold, 0.5 * (np.max(hold) + np.min(hold)))
    if step >= len(opening):
        raise LoopError(f"hold opening {step} is missing, only {len(opening)} in the record")
    if not final > REFERENCE_SPAN:
        raise LoopError(f"final delay {final:.4g} s is not longer than the reference span")
    if not lead >= SAMPLE_LEAD:
        raise LoopError(f"sample lead {lead:.4g} s is shorter than {SAMPLE_LEAD:.4g} s")
    sample = opening[step] - lead
    if sample < time[0]:
        raise LoopError(f"the record starts after the sample of opening {step}")
    if opening[step] + final > time[-1]:
        raise LoopError(f"the record ends before the final level of hold opening {step}")
    if any(opening[step] < moment <= opening[step] + final for moment in tracking):
        raise LoopError(f"the hold tracks again before the final level of opening {step}")
    difference = np.asarray(output, dtype=float) - np.asarray(source, dtype=float)
    end = opening[step] + final
    span = (time >= end - REFERENCE_SPAN) & (time < end)
    if not np.any(span):
        raise LoopError("no samples before the end of the final level")
    final_level = float(np.mean(difference[span]))
    sampled = difference if held is None else np.asarray(held, dtype=float) - np.asarray(source, dtype=float)
    return float(np.interp(sample, time, sampled)) - final_level


def measure_margin(paths):
    worst = None
    lowest_gain = None
    for path in paths:
        columns = read_columns(path, ["frequency", "loop_re", "loop_im"])
        loop = columns["loop_re"] + 1j * columns["loop_im"]
        margin, crossover, gain = phase_margin(columns["frequency"], loop)
        print(f"{os.path.basename(path)}: {margin:.2f} degrees at {crossover / 1e6:.3f} MHz,"
              f" low-frequency loop gain {gain:.1f} dB", flush=True)
        worst = margin if worst is None else min(worst, margin)
        lowest_gain = gain if lowest_gain is None else min(lowest_gain, gain)
    return worst, lowest_gain


def measure_settling(path, steps, band):
    columns = read_columns(path, ["time", "vout", "hold"])
    worst = None
    for label, step in steps:
        seconds, reference = frame_settling(columns["time"], columns["vout"], columns["hold"],
                                            step, band)
        print(f"{label} step at hold opening {step}: reference {reference:.6f} V,"
              f" in band {seconds * 1e9:.2f} ns after the hold starts to track", flush=True)
        worst = seconds if worst is None else max(worst, seconds)
    return worst


def measure_follower(path, steps, final, early=None):
    """Worst FOL error at the openings, and with early, FOL that long before them and HLD at them."""
    names = ["time", "fol", "rcn", "hold"] + (["hld"] if early is not None else [])
    columns = read_columns(path, names)
    worst = {}

    # read each step at each point
    for label, step in steps:
        errors = {"follower_settle_mv": follower_error(columns["time"], columns["fol"], columns["rcn"],
                                                       columns["hold"], step, final)}
        if early is not None:
            errors["follower_early_mv"] = follower_error(columns["time"], columns["fol"], columns["rcn"],
                                                         columns["hold"], step, final, lead=early)
            errors["hold_settle_mv"] = follower_error(columns["time"], columns["fol"], columns["rcn"],
                                                      columns["hold"], step, final, held=columns["hld"])
        print(f"{label} step at hold opening {step}: FOL {errors['follower_settle_mv'] * 1e3:+.4f} mV"
              f" from its final level", flush=True)
        if early is not None:
            print(f"{label} step at hold opening {step}: FOL {errors['follower_early_mv'] * 1e3:+.4f} mV"
                  f" {early * 1e9:.0f} ns before it, HLD {errors['hold_settle_mv'] * 1e3:+.4f} mV at it",
                  flush=True)
        for name, error in errors.items():
            worst[name] = max(worst.get(name, 0.0), abs(error) * 1e3)
    return worst


def parse_step(text):
    label, _, number = text.partition("=")
    if not label or not number.isdigit():
        raise argparse.ArgumentTypeError(f"step '{text}' is not LABEL=INDEX")
    return label, int(number)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    margin = commands.add_parser("margin", help="phase margin from loop-gain sweeps")
    margin.add_argument("files", nargs="+", help="wrdata files with frequency, loop_re, loop_im")
    settle = commands.add_parser("settle", help="settling of VOUT after the hold opens")
    settle.add_argument("file", help="wrdata file with time, vout and hold")
    settle.add_argument("--step", type=parse_step, action="append", required=True,
                        help="LABEL=INDEX of the hold opening that follows a step")
    settle.add_argument("--band-lsb", type=float, default=0.5)
    follower = commands.add_parser("follower", help="FOL against its final level as the hold opens")
    follower.add_argument("file", help="wrdata file with time, fol, rcn and hold")
    follower.add_argument("--step", type=parse_step, action="append", required=True,
                          help="LABEL=INDEX of the hold opening that ends a step")
    follower.add_argument("--final-ns", type=float, default=900.0,
                          help="delay from the opening to the end of the final level")
    follower.add_argument("--early-ns", type=float,
                          help="also read FOL this long before each opening, and HLD at it (needs hld)")
    args = parser.parse_args(argv)

    # resolve names in the run folder
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        if args.command == "margin":
            worst, gain = measure_margin([os.path.join(folder, name) for name in args.files])
            figures = {"phase_margin_deg": worst, "loop_gain_db": gain}
        elif args.command == "settle":
            worst = measure_settling(os.path.join(folder, args.file), args.step,
                                     args.band_lsb * LSB)
            figures = {"settle_ns": worst * 1e9}
        else:
            figures = measure_follower(os.path.join(folder, args.file), args.step, args.final_ns * 1e-9,
                                       None if args.early_ns is None else args.early_ns * 1e-9)
    except LoopError as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    if not all(math.isfinite(value) for value in figures.values()):
        print("loop: figure is not finite", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
