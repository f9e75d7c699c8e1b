"""Whole-macro transient runs: deck, stimulus and readings."""

import os
import re
import resource
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
STDCELLS = Path(os.environ.get("PDK_ROOT", "PDK_ROOT-is-not-set")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
PERIOD = 100e-9
FRAME = 20 * PERIOD
FIRST_EDGE = 50e-9
RELEASE = 120e-9
START = 150e-9
EDGE = 0.5e-9
RAMP = 100e-9
VREFL = 0.25
VREFH = 1.25

# KLU and trapezoidal steps ran the whole macro 1.5 times faster than Sparse and Gear, to within 0.02 mV on FOL
OPTIONS = "method=trap reltol=1e-4 rshunt=1e12 klu"

# The bridges and d_cosim make ngspice force trtol to 1 for the whole circuit, and only this
# control variable lifts it. The read-outs were checked against trtol 1 on the same deck.
XTRTOL = 7
READ_FOL = 19.4 * PERIOD
READ_VOUT = 10.5 * PERIOD


def frame_start(index):
    """Time of the rising clock edge that starts frame index (frame 0 begins at the first edge after reset)."""
    return START + index * FRAME


@dataclass
class Frame:
    """What the logic's pins hold when a frame starts."""

    code: int = 0
    calibrate: int = 0
    chop: int = 0
    order: int = 0


@dataclass
class Environment:
    """The corner as signoff hands it to a command."""

    header: Path
    netlist: Path
    folder: Path
    avdd: float
    dvdd: float
    corner: str = "typical"
    extra: dict = field(default_factory=dict)

    @classmethod
    def from_signoff(cls):
        try:
            return cls(Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                       Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]),
                       float(os.environ["SIGNOFF_DVDD"]), os.environ.get("SIGNOFF_CORNER", "?"))
        except KeyError as missing:
            raise SystemExit(f"error: {missing} is not set; this command runs under signoff") from None


def pwl(name, node, changes, level, stop):
    """A PWL source with real edges, from a list of (time, 0 or 1) changes, starting low."""
    value = changes[0][1] if changes and changes[0][0] <= 0 else 0
    points = [(0.0, value * level)]
    for time, bit in changes:
        if bit != value:
            points += [(time, value * level), (time + EDGE, bit * level)]
            value = bit
    points.append((stop, value * level))
    text = " ".join(f"{time:.9g} {volts:.6g}" for time, volts in points)
    return f"V{name} {node}_S 0 pwl({text})\nR{name} {node}_S {node} 1k\n"


def stimulus(frames, word, dvdd, stop):
    """Sources for the logic pins: each frame's values are set 500 ns before the edge that samples them."""
    lines = [f"VCLK CLK_S 0 pulse(0 {dvdd} {FIRST_EDGE:.4g} {EDGE:.4g} {EDGE:.4g} {PERIOD / 2 - EDGE:.4g} {PERIOD:.4g})\n",
             "RCLK CLK_S CLK 100\n",
             pwl("RST_N", "RST_N", [(RELEASE, 1)], dvdd, stop)]
    setup = 5 * PERIOD

    def changes(value_of):
        return [(max(0.0, frame_start(index) - setup), value_of(frame)) for index, frame in enumerate(frames)]

    for bit in range(10):
        lines.append(pwl(f"CODE{bit}", f"CODE{bit}", changes(lambda frame: frame.code >> bit & 1), dvdd, stop))
    for bit in range(9):
        lines.append(pwl(f"TRIM{bit}", f"TRIM{bit}", [(0.0, word >> bit & 1)], dvdd, stop))
    for pin in ("calibrate", "chop", "order"):
        lines.append(pwl(pin.upper(), pin.upper(), changes(lambda frame: getattr(frame, pin)), dvdd, stop))
    return "".join(lines)


def supplies(environment):
    """Supplies and references, ramped from zero in 100 ns.

    The run starts from zero (uic) rather than from an operating point, because at slow_cold the latches
    of the driver, the comparator and the level shifters leave none. Frame 0 is spent on the start-up.
    """
    return [f"VAVDD AVDD_S 0 pwl(0 0 {RAMP:.4g} {environment.avdd})", "RAVDD AVDD_S AVDD 0.5",
            f"VDVDD DVDD_S 0 pwl(0 0 {RAMP:.4g} {environment.dvdd})", "RDVDD DVDD_S DVDD 0.5",
            f"VVREFH VREFH_S 0 pwl(0 0 {RAMP:.4g} {VREFH})", "RVREFH VREFH_S VREFH 50",
            f"VVREFL VREFL_S 0 pwl(0 0 {RAMP:.4g} {VREFL})", "RVREFL VREFL_S VREFL 50"]


def deck(environment, frames, word, stop, saves, extra="", xtrtol=XTRTOL):
    """The whole macro with its logic in Icarus, run for stop seconds, writing the saved nodes to top.txt."""
    logic = environment.folder / "redac_logic.vvp"
    compiled = ROOT / "build" / "rtl" / "redac_logic.vvp"
    if not compiled.is_file():
        raise SystemExit(f"error: {compiled} is missing; run make first")
    logic.unlink(missing_ok=True)
    logic.symlink_to(compiled)
    pins = " ".join(["AVDD DVDD 0 VREFH VREFL VOUT CLK RST_N", *(f"CODE{bit}" for bit in range(9, -1, -1)),
                     *(f"TRIM{bit}" for bit in range(8, -1, -1)), "CALIBRATE CHOP ORDER DECISION DONE READY"])
    return "\n".join([
        "* whole macro",
        f".include {environment.header}",
        f".include {environment.netlist}",
        f".include {STDCELLS}",
        f".include {ROOT / 'cells' / 'redac_top.sp'}",
        '.model redac_logic_cosim d_cosim simulation="ivlng" sim_args=["./redac_logic.vvp"]',
        *supplies(environment),
        "XCL VOUT 0 cap_cmim w=36.5u l=36.5u",
        stimulus(frames, word, environment.dvdd, stop),
        f"XTOP {pins} redac_top",
        extra,
        ".control",
        "set num_threads=1",
        *([f"set xtrtol={xtrtol}"] if xtrtol else []),
        f"option {OPTIONS}",
        f"tran 0.2n {stop:.6g} 0 1n uic",
        f"wrdata top.txt {' '.join(saves)}",
        ".endc",
        ".end",
    ])


def run(environment, text, name="top"):
    """Run ngspice on a deck in the run folder, print its CPU time and return its log and top.txt.

    A deck that stops with a time step too small under a raised xtrtol is run once more at trtol 1,
    because the looser step control alone can stall a latch that resolves during the supply ramp.
    """
    failed = simulate(environment, text, name)
    loose = re.compile(r"^set xtrtol=\d+\n", re.MULTILINE)
    if failed and "Timestep too small" in failed and loose.search(text):
        print(f"note: ngspice stopped with a time step too small under xtrtol on {name}.sp; "
              f"repeating it at trtol 1 as {name}_trtol1.sp", flush=True)
        name = f"{name}_trtol1"
        failed = simulate(environment, loose.sub("", text), name)
    if failed:
        raise SystemExit(f"error: ngspice failed on {environment.folder / name}.sp ({failed}); "
                         f"see {environment.folder / name}.log")
    return environment.folder / f"{name}.log", environment.folder / "top.txt"


def simulate(environment, text, name):
    """One ngspice run; returns why it failed, or an empty string."""
    path = environment.folder / f"{name}.sp"
    path.write_text(text)
    log = environment.folder / f"{name}.log"
    print(f"running ngspice on {path.name}", flush=True)
    before = cpu_seconds()
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=environment.folder, stdout=output,
                              stderr=subprocess.STDOUT, check=False)
    print(f"{name}_cpu_s = {cpu_seconds() - before:.1f}", flush=True)
    text = log.read_text(errors="replace")
    for sign in ("Timestep too small", "simulation(s) aborted"):
        if sign in text:
            return sign
    return f"exit code {done.returncode}" if done.returncode else ""


def cpu_seconds():
    """User and system time of every child process waited for so far."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def columns(path, names):
    """wrdata writes a time column before each vector."""
    if not Path(path).is_file():
        raise SystemExit(f"error: {path} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SystemExit(f"error: {path} is garbled: {error}") from None
    if data.shape[1] != 2 * len(names) or len(data) < 10 or not np.all(np.isfinite(data)):
        raise SystemExit(f"error: {path} has {data.shape[1]} columns and {len(data)} rows, not {2 * len(names)} columns")
    return data[:, 0], {name: data[:, 2 * index + 1] for index, name in enumerate(names)}


def readings(time, waves):
    """Converted levels by the frame that drove them: FOL at the end of that frame, VOUT 1.05 us after its hold opened."""
    fol = lambda frame: sample(time, waves["fol"], frame_start(frame) + READ_FOL)
    vout = lambda frame: sample(time, waves["vout"], frame_start(frame + 1) + READ_VOUT)
    return fol, vout


def sample(time, wave, at):
    """The wave at a time within the run."""
    if not time[0] <= at <= time[-1]:
        raise SystemExit(f"error: {at:.4g} s lies outside the run, which ends at {time[-1]:.4g} s")
    return float(np.interp(at, time, wave))
