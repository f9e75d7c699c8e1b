"""Datasheet curves from the benches' runs"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from redac import linearity

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("typical", "slow_cold", "fast_hot")
TRIM_POINT = "27c_3v3"
TEMPERATURES = (-40, 27, 105)
SUPPLIES = ("3v0", "3v3", "3v6")
SIZE = (6.0, 3.4)
RUN = "run at an unnamed commit"
TAU_LINE = re.compile(r"^(-?\d+) C: tau ([\d.]+) ns rising, ([\d.]+) ns falling$", re.MULTILINE)
FIGURE_LINE = re.compile(r"^(\w+) = ([-+\d.eE]+|inf|nan)$", re.MULTILINE)


class PlotError(ValueError):
    pass


def point_name(temperature, supply):
    return f"{'m' if temperature < 0 else ''}{abs(temperature)}c_{supply}"


def read_levels(path):
    """VOUT by code from a model run, two columns: code and volts."""
    if not path.is_file():
        raise PlotError(f"{path} is missing; run the model bench first")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise PlotError(f"{path} is garbled: {error}") from None
    if data.shape != (linearity.CODES, 2) or not np.array_equal(data[:, 0], np.arange(linearity.CODES)):
        raise PlotError(f"{path} does not hold one level for each code from 0 to 1023")
    return data[:, 1]


def read_figures(path):
    """Every 'name = number' line of a command's log."""
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    return {name: float(value) for name, value in FIGURE_LINE.findall(path.read_text(errors="replace"))}


def read_tau(path):
    """Temperatures and the rising and falling tau in ns from the rc bench's post log."""
    if not path.is_file():
        raise PlotError(f"{path} is missing; run the rc bench first")
    rows = [(int(temperature), float(rising), float(falling)) for temperature, rising, falling in TAU_LINE.findall(path.read_text())]
    if len(rows) < 3:
        raise PlotError(f"{path} holds fewer than three temperatures")
    return np.array(rows)


def save(figure, path, source):
    """Write a small PNG that names its generator, the run folder it was drawn from and that run's commit."""
    figure.tight_layout()
    source = Path(source).resolve()
    if source.is_relative_to(ROOT):
        source = source.relative_to(ROOT)
    figure.savefig(path, dpi=100, metadata={"Software": "python3 -m redac.plots (make datasheet)",
                                            "Source": f"{source}, {RUN}"})
    print(f"wrote {path.relative_to(ROOT)}", flush=True)


def transfer(pyplot, models, out):
    levels = read_levels(models / "typical" / f"levels_{TRIM_POINT}.txt")
    figure, axes = pyplot.subplots(figsize=SIZE)
    axes.plot(np.arange(linearity.CODES), levels, linewidth=1)
    axes.set_xlabel("code")
    axes.set_ylabel("VOUT (V)")
    axes.set_title("Transfer function, typical, 27 C, 3.3 V (model)")
    axes.grid(True, alpha=0.3)
    save(figure, out / "transfer.png", models / "typical")


def linearity_by_corner(pyplot, models, out):
    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=(SIZE[0], 5.0), sharex=True)
    for corner in CORNERS:
        errors, _ = linearity.endpoint_errors(read_levels(models / corner / f"levels_{TRIM_POINT}.txt"))
        upper.plot(np.arange(linearity.CODES), errors, linewidth=0.8, label=corner)
        lower.plot(np.arange(1, linearity.CODES), np.diff(errors), linewidth=0.8, label=corner)
    upper.set_ylabel("INL (LSB)")
    lower.set_ylabel("DNL (LSB)")
    lower.set_xlabel("code")
    upper.set_title("INL and DNL after trim, 27 C, 3.3 V (model)")
    for axes in (upper, lower):
        axes.grid(True, alpha=0.3)
    upper.legend(fontsize=8)
    save(figure, out / "linearity.png", models)


def inl_temperature(pyplot, models, out):
    figure, axes = pyplot.subplots(figsize=SIZE)
    for corner in CORNERS:
        figures = read_figures(models / corner / "command.log")
        if "word" not in figures:
            raise PlotError(f"{models / corner / 'command.log'} names no word")

        # the first seed's word, whose levels the other curves show too
        word = int(figures["word"])
        for supply, style in zip(SUPPLIES, (":", "-", "--")):
            names = [f"word_{word}_{point_name(temperature, supply)}_inl_lsb" for temperature in TEMPERATURES]
            if missing := [name for name in names if name not in figures]:
                raise PlotError(f"{models / corner / 'command.log'} has no {', '.join(missing)}")
            axes.plot(TEMPERATURES, [figures[name] for name in names], style, marker="o",
                      label=f"{corner}, {supply.replace('v', '.')} V")
    axes.axhline(3.0, color="red", linewidth=0.8)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("worst INL (LSB)")
    axes.set_title("INL with the 27 C word held, first seed's word (model)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=6, ncol=3)
    save(figure, out / "inl_temperature.png", models)


def spectrum(pyplot, models, out):
    path = models / "typical" / "sine.txt"
    if not path.is_file():
        raise PlotError(f"{path} is missing; run the model bench first")
    samples = np.loadtxt(path)
    if samples.shape != (linearity.SINE_SAMPLES,):
        raise PlotError(f"{path} does not hold {linearity.SINE_SAMPLES} samples")
    power = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    power[1:-1] *= 2
    decibels = 10 * np.log10(np.maximum(power / power.max(), 1e-20))
    frequency = np.arange(len(power)) * 500e3 / linearity.SINE_SAMPLES
    figure, axes = pyplot.subplots(figsize=SIZE)
    axes.plot(frequency / 1e3, decibels, linewidth=0.6)
    axes.set_ylim(-140, 5)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("power (dBc)")
    axes.set_title(f"5.0 kHz full-scale sine, 4096 samples, SNDR {linearity.sndr(samples):.1f} dB (model)")
    axes.grid(True, alpha=0.3)
    save(figure, out / "spectrum.png", path)


def tau_drift(pyplot, core, out):
    figure, axes = pyplot.subplots(figsize=SIZE)
    for corner in CORNERS:
        for supply in ("3.0", "3.6"):
            rows = read_tau(core / f"{corner}_vdd_{supply}" / "post.log")
            reference = rows[rows[:, 0] == 27]
            if len(reference) != 1:
                raise PlotError(f"{corner} at {supply} V has no 27 C point")
            drift = (rows[:, 1] / reference[0, 1] - 1) * 100
            axes.plot(rows[:, 0], drift, marker=".", label=f"{corner}, {supply} V")
    axes.axhline(0.8, color="red", linewidth=0.8)
    axes.axhline(-0.8, color="red", linewidth=0.8)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("tau change from 27 C (%)")
    axes.set_title("RC time constant, driver included (extracted core)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    save(figure, out / "tau_drift.png", core)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m redac.plots")
    parser.add_argument("--models", type=Path, default=ROOT / "build/signoff/redac/spec/model",
                        help="run folders of the model bench, one for each corner")
    parser.add_argument("--core", type=Path, default=ROOT / "build/signoff/redac_core/spec/rc",
                        help="run folders of the rc bench on the extracted core")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    parser.add_argument("--run", help="the run that left the folders, for example 'clean-clone run at commit"
                        " abc1234'; by default the checkout's own commit")
    args = parser.parse_args(argv)

    # name the run in every picture
    global RUN
    if args.run:
        RUN = args.run
    else:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              check=False).stdout.strip()
        RUN = f"run at commit {head or 'unknown'}"

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    try:
        transfer(pyplot, args.models, args.out)
        linearity_by_corner(pyplot, args.models, args.out)
        inl_temperature(pyplot, args.models, args.out)
        spectrum(pyplot, args.models, args.out)
        tau_drift(pyplot, args.core, args.out)
    except (PlotError, linearity.MeasurementError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
