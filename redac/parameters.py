"""Block parameters of the real-number model"""

import dataclasses
import math
import re
import sys

import numpy as np

from redac import top
from redac.top import PERIOD, EDGE, RAMP, VREFH, VREFL

CENTRE = 0.75
STEPS = 20
TEMPERATURES = (-40.0, 27.0, 105.0)
SUPPLIES = (3.0, 3.3, 3.6)

# The follower, the hold and the buffer are each a transfer curve, its input and output at six
# levels from the output's true bottom, about 7 mV under VREFL after the end switch opens, to VREFH.
STAGES = ("follower", "hold", "buffer")
LEVELS = tuple(float(level) for level in np.linspace(0.24, VREFH, 6))
CURVES = tuple(f"{stage}_{side}_{index}" for stage in STAGES for side in ("in", "out")
               for index in range(len(LEVELS)))

# names in the model's order
NAMES = ("period", "vrefl", "vrefh", "tau_high", "tau_low", "last_digit_s", "end_step_high",
         "end_step_low", "cap_coefficient", "follower_tau", "comparator_offset", "noise_rcn",
         "noise_follower", "noise_buffer", "noise_comparator", "edge_skew_s") + CURVES

# Frames of 10 digits are enough, because the earlier digits of a 16-digit frame weigh less than
# q^10 at its end and only cost simulated time. A frame is a reset, the digits and three clocks with
# the end switch open. As in the logic, the hold tracks from the end switch's opening to the middle
# of the third of them, and the wide switch opens a clock before the hold.
DIGITS = 10
FRAME = (DIGITS + 4) * PERIOD
CLOCK_START = 200e-9
START = 400e-9
PATTERNS = {
    "top_alone": [0] * (DIGITS - 1) + [1],
    "fall": [1] * 3 + [0] * (DIGITS - 3),
    "all_high": [1] * DIGITS,
    "top_low": [1] * (DIGITS - 1) + [0],
}
ORDER = tuple(PATTERNS)
OPENING = (DIGITS + 1) * PERIOD
TRACK = OPENING
CLOSE = OPENING + 2.5 * PERIOD
READ = CLOSE - 0.1 * PERIOD
HELD = 1.5 * PERIOD
NARROW_LEAD = PERIOD
FIT_FROM, FIT_TO = 0.8, 0.04
LAG_FROM, LAG_TO = 2 * PERIOD, 7 * PERIOD

# Comparator bisection about the mid-scale common mode: 7 steps over +-6.4 mV end in a 0.1 mV
# interval. A trip outside that range is searched again over +-40 mV.
COMPARATOR_RANGE = 6.4e-3
COMPARATOR_STEPS = 7
WIDE_RANGE = 0.04
WIDE_STEPS = 10
RESOLUTION = 0.1e-3
STROBE_AT = 30e-9

# Curves: each level is tracked, held and read in its own stretch of a staircase.
CURVE_STEP = 1.0e-6
CURVE_TRACK = 0.1e-6
CURVE_CLOSE = 0.55e-6
CURVE_READ = 0.95e-6
CURVE_HELD = 0.15e-6
MIDDLE = 0.65

# what a caller can ask for, and the values that stand in for what is not simulated
PARTS = ("all", "rc")
RC_DEFAULTS = {"comparator_offset": 0.0, "noise_rcn": 0.0, "noise_follower": 0.0,
               "noise_buffer": 0.0, "noise_comparator": 0.0}

# Noise below the rate of a 4096-sample record reads as a slow drift of the offset rather than as noise.
NOISE_FROM = 100.0


class MeasurementError(ValueError):
    pass


def point_tag(temperature, avdd):
    return f"{temperature:g}_{avdd:g}".replace("-", "m").replace(".", "p")


def frame_start(index):
    return START + index * FRAME


def pwl_source(name, points, avdd):
    """A source at AVDD levels through 1 kOhm, from (time, 0 or 1) points, each change with a real edge.

    The first level ramps up with AVDD.
    """
    level = points[0][1]
    text = [(0.0, 0), (RAMP, level)]
    for time, bit in points[1:]:
        if bit != level:
            text += [(time, level), (time + EDGE, bit)]
            level = bit
    values = " ".join(f"{time:.10g} {bit * avdd:.4g}" for time, bit in text)
    return f"V{name} {name}_S 0 pwl({values})\nR{name} {name}_S {name} 1k"


def controls(avdd):
    """The logic's controls for the frame plan, at the edges at which the logic launches them."""
    enable, data, connect, reset, hold = [(0.0, 1)], [(0.0, 0)], [(0.0, 0)], [(0.0, 1)], [(0.0, 0)]
    narrow = [(0.0, 0)]
    hold.append((START - PERIOD / 2, 1))
    narrow.append((START - PERIOD / 2, 1))
    reset.append((START + PERIOD + 2e-9, 0))
    for index, name in enumerate(ORDER):
        digits = PATTERNS[name]
        start = frame_start(index)
        if index:
            reset += [(start + 2e-9, 1), (start + PERIOD + 2e-9, 0)]
        for clock in range(DIGITS + 4):
            launch = start + (clock + 0.5) * PERIOD
            data.append((launch, digits[clock] if clock < DIGITS else digits[-1] if clock == DIGITS else 0))
            connect.append((launch, int(clock < DIGITS)))
            enable.append((launch, int(clock not in (DIGITS + 1, DIGITS + 2))))
        hold += [(start + TRACK, 0), (start + CLOSE, 1)]
        narrow += [(start + TRACK, 0), (start + CLOSE - NARROW_LEAD, 1)]
    return "\n".join(pwl_source(name, points, avdd) for name, points in
                     (("EN", enable), ("D", data), ("CONNECT", connect), ("RST", reset), ("HOLD", hold),
                      ("NARROW", narrow)))


def chain(avdd, follower_input="RCN"):
    """Core with its bias, follower, hold and buffer into 2 pF, comparator idle."""
    return "\n".join([
        f"VAVDD AVDD_S 0 pwl(0 0 {RAMP:.4g} {avdd})", "RAVDD AVDD_S AVDD 0.5",
        f"VVREFH VREFH_S 0 pwl(0 0 {RAMP:.4g} {VREFH})", "RVREFH VREFH_S VREFH 50",
        f"VVREFL VREFL_S 0 pwl(0 0 {RAMP:.4g} {VREFL})", "RVREFL VREFL_S VREFL 50",
        "RLOW LOW 0 1k",
        "XBIAS IB_FOL IB_BUF IB_CMP AVDD 0 redac_bias",
        "XCORE EN D CONNECT CK RST LOW LOW LOW VREFH VREFL RCN HLD FOL IB_CMP OUT AVDD 0 redac_core",
        f"XFOL {follower_input} FOL FOL IB_FOL AVDD 0 redac_follower",
        "XHOLD FOL HLD HOLD NARROW AVDD 0 redac_hold",
        "XBUF HLD VOUT VOUT IB_BUF AVDD 0 redac_buffer",
        "XCL VOUT 0 cap_cmim w=36.5u l=36.5u",
        "XCOUT OUT 0 cap_cmim w=3u l=3u",
    ])


def frames_deck(environment, header, temperature, avdd):
    """Four frames of the core and its chain: last digit alone, a fall, all high, all but the last digit."""
    stop = frame_start(len(ORDER) - 1) + READ + 20e-9
    return "\n".join([
        "* frames for the model's block parameters",
        f".include {header}",
        f".include {environment.netlist}",
        chain(avdd),
        f"VCK CK_S 0 pulse(0 {avdd} {CLOCK_START:.4g} {EDGE} {EDGE} {PERIOD / 2 - EDGE:.4g} {PERIOD:.4g})",
        "RCK CK_S CK 1k",
        controls(avdd),
        ".control",
        "set num_threads=1",
        f"option temp={temperature:g}",
        f"option {top.OPTIONS}",
        "save v(RCN) v(FOL) v(HLD) v(VOUT) v(xcore.end) v(xcore.drv) v(CK)",
        f"tran 0.5n {stop:.6g} 0 2n uic",
        f"wrdata frames_{point_tag(temperature, avdd)}.txt v(RCN) v(FOL) v(HLD) v(VOUT) v(xcore.end) v(xcore.drv) v(CK)",
        ".endc",
        ".end",
    ])


def comparator_deck(environment, header, temperature, avdd, netlist_text, span=COMPARATOR_RANGE,
                    steps=COMPARATOR_STEPS, noise=True, nodesets=None):
    """Bisection of the comparator's trip point at 0.75 V, then .noise and gain of its preamplifier."""
    latch = "xdut.xcmp_q" if "xcmp_q" in netlist_text else "xdut.xcmp.q"
    outputs = ("xdut.xcmp_pb", "xdut.xcmp_pa") if "xcmp_pb" in netlist_text else ("xdut.xcmp.pb", "xdut.xcmp.pa")
    return "\n".join([
        "* comparator trip point and noise",
        f".include {header}",
        f".include {environment.netlist}",
        f"VAVDD AVDD 0 {avdd}",
        "XBIAS IB_FOL IB_BUF IB_CMP AVDD 0 redac_bias",
        "XPFOL IB_FOL IB_FOL AVDD AVDD sg13_hv_pmos w=4u l=2u",
        "XPBUF IB_BUF IB_BUF AVDD AVDD sg13_hv_pmos w=4u l=2u",

        # held input on 2 pF and live input, both from 1 kOhm
        f".param trial=0",
        f"VINP INP_S 0 dc {CENTRE} ac 1",
        "RINP INP_S INP 1k",
        "XCP INP 0 cap_cmim w=36.5u l=36.5u",
        f"VINN INN_S 0 {{{CENTRE} + trial}}",
        "RINN INN_S INN 1k",
        "XCN INN 0 cap_cmim w=7u l=7u",

        # preamplifier on, CHOP low, one strobe, driver idle in reset
        "RCHOP CHOP 0 1k",
        f"VEN EN_S 0 {avdd}",
        "REN EN_S CMP_EN 1k",
        f"VSTROBE STROBE_S 0 pwl(0 0 {STROBE_AT:.4g} 0 {STROBE_AT + EDGE:.4g} {avdd})",
        "RSTROBE STROBE_S STROBE 1k",
        f"VVREFH VREFH_S 0 {VREFH}", "RVREFH VREFH_S VREFH 50",
        f"VVREFL VREFL_S 0 {VREFL}", "RVREFL VREFL_S VREFL 50",
        "RIDLE IDLE 0 1k",
        "RRST AVDD RST 1k",
        "XDUT IDLE IDLE IDLE IDLE RST CHOP STROBE CMP_EN VREFH VREFL RCN INP INN IB_CMP OUT AVDD 0 redac_core",
        "XLOAD OUT 0 cap_cmim w=3u l=3u",
        *([nodeset_lines(nodesets)] if nodesets else []),
        f".ic v({latch})=0",
        ".control",
        "set num_threads=1",
        f"option temp={temperature:g} rshunt=1e12",

        # OUT is high when INP is the higher input
        f"let lowest = {-span}",
        f"let highest = {span}",
        f"let half = {avdd / 2}",
        "let step = 0",
        f"while step < {steps}",
        "  let middle = (lowest + highest) / 2",
        "  alterparam trial = $&middle",
        "  reset",
        f"  tran 0.2n {STROBE_AT + 30e-9:.4g} 0 2n",
        f"  meas tran decided find v(OUT) at={STROBE_AT + 28e-9:.4g}",
        "  if decided > half",
        "    let lowest = middle",
        "  else",
        "    let highest = middle",
        "  end",
        "  destroy all",
        "  let step = step + 1",
        "end",
        "let trip = (lowest + highest) / 2",
        "echo comparator_trip_v = $&trip",
        *([
            # preamplifier noise at its output and its gain, no KLU
            "alterparam trial = 0",
            "reset",
            "op",
            f"noise v({outputs[0]}, {outputs[1]}) VINP dec 10 {NOISE_FROM:g} 10g",
            "setplot noise1",
            "wrdata comparator_noise.txt onoise_spectrum",
            f"ac dec 10 {NOISE_FROM:g} 10g",
            f"let gain = mag(v({outputs[0]}) - v({outputs[1]}))",
            "wrdata comparator_gain.txt gain",
        ] if noise else []),
        ".endc",
        ".end",
    ])


def prime_deck(environment, header, temperature, avdd):
    """A short run that loads the driver with a high digit and the end switch closed, for noise nodesets."""
    hold = "VHOLD HOLD_S 0 0\nRHOLD HOLD_S HOLD 1k\nVNARROW NARROW_S 0 0\nRNARROW NARROW_S NARROW 1k"
    level = f"pwl(0 0 {RAMP:.4g} {avdd})"
    return "\n".join([
        "* driver loaded for the noise operating point",
        f".include {header}",
        f".include {environment.netlist}",
        chain(avdd),
        f"VCK CK_S 0 pwl(0 0 200n 0 {200e-9 + EDGE:.6g} {avdd} 250n {avdd} {250e-9 + EDGE:.6g} 0)",
        "RCK CK_S CK 1k",
        f"VEN EN_S 0 {level}", "REN EN_S EN 1k",
        f"VD D_S 0 {level}", "RD D_S D 1k",
        f"VCONNECT CONNECT_S 0 {level}", "RCONNECT CONNECT_S CONNECT 1k",
        "VRST RST_S 0 0", "RRST RST_S RST 1k",
        hold,
        ".control",
        "set num_threads=1",
        f"option temp={temperature:g}",
        f"option {top.OPTIONS}",
        "tran 0.5n 2u 0 5n uic",   # long enough for a slow follower to settle too, so its nodesets agree
        "set filetype=ascii",
        "write prime.raw",
        ".endc",
        ".end",
    ])


def noise_deck(environment, header, temperature, avdd, nodesets):
    """.noise at RCN with a high digit driven and the end switch closed."""
    level = f"dc {avdd}"
    return "\n".join([
        "* noise of the RC network",
        f".include {header}",
        f".include {environment.netlist}",
        chain(avdd).replace(f"pwl(0 0 {RAMP:.4g} {avdd})", f"dc {avdd}")
                   .replace(f"pwl(0 0 {RAMP:.4g} {VREFH})", f"dc {VREFH} ac 1")
                   .replace(f"pwl(0 0 {RAMP:.4g} {VREFL})", f"dc {VREFL}"),
        "VCK CK_S 0 0", "RCK CK_S CK 1k",
        f"VEN EN_S 0 {level}", "REN EN_S EN 1k",
        f"VD D_S 0 {level}", "RD D_S D 1k",
        f"VCONNECT CONNECT_S 0 {level}", "RCONNECT CONNECT_S CONNECT 1k",
        "VRST RST_S 0 0", "RRST RST_S RST 1k",
        "VHOLD HOLD_S 0 0", "RHOLD HOLD_S HOLD 1k",
        "VNARROW NARROW_S 0 0", "RNARROW NARROW_S NARROW 1k",
        nodeset_lines(nodesets),
        ".control",
        "set num_threads=1",
        f"option temp={temperature:g} rshunt=1e12",
        "op",
        "print v(RCN) v(FOL) v(HLD) v(VOUT) v(xcore.end)",
        f"noise v(RCN) VVREFH dec 10 {NOISE_FROM:g} 10g",
        "print onoise_total",
        "setplot noise1",
        "wrdata noise_rcn.txt onoise_spectrum",
        ".endc",
        ".end",
    ])


def stage_source(avdd, level):
    """The follower's input from a source through the RC network's last resistor and capacitor, the core idle in reset."""
    return "\n".join([
        chain(avdd, follower_input="IN"),
        f"VIN IN_S 0 {level}",
        "XRIN IN_S IN 0 rppd w=0.5u l=5u",
        "XCIN IN 0 cap_cmim w=20u l=20u",
        "VCK CK_S 0 0", "RCK CK_S CK 1k",
        "VEN EN_S 0 0", "REN EN_S EN 1k",
        "VD D_S 0 0", "RD D_S D 1k",
        "VCONNECT CONNECT_S 0 0", "RCONNECT CONNECT_S CONNECT 1k",
        f"VRST RST_S 0 pwl(0 0 {RAMP:.4g} {avdd})",
        "RRST RST_S RST 1k",
    ])


def staircase(levels, avdd):
    """The input's levels, one each CURVE_STEP with 20 ns edges, and the hold's controls for each."""
    points, hold, narrow = [(0.0, levels[0])], [(0.0, 0)], [(0.0, 0)]
    for index, level in enumerate(levels):
        begin = START + index * CURVE_STEP
        if index:
            points += [(begin, levels[index - 1]), (begin + 20e-9, level)]
        hold += [(begin + CURVE_TRACK, 0), (begin + CURVE_CLOSE, 1)]
        narrow += [(begin + CURVE_TRACK, 0), (begin + CURVE_CLOSE - NARROW_LEAD, 1)]
    hold.insert(1, (START - PERIOD / 2, 1))
    narrow.insert(1, (START - PERIOD / 2, 1))
    source = "pwl(" + " ".join(f"{time:.10g} {value:.6g}" for time, value in points) + ")"
    controls = "\n".join(pwl_source(name, changes, avdd) for name, changes in (("HOLD", hold), ("NARROW", narrow)))
    return source, controls


def curves_deck(environment, header, temperature, avdd):
    """A slow staircase through the follower, the hold and the buffer, each level tracked, held and read."""
    source, controls = staircase(LEVELS, avdd)
    stop = START + len(LEVELS) * CURVE_STEP
    return "\n".join([
        "* transfer curves of the follower, hold and buffer",
        f".include {header}",
        f".include {environment.netlist}",
        stage_source(avdd, source),
        controls,
        ".control",
        "set num_threads=1",
        f"option temp={temperature:g}",
        f"option {top.OPTIONS}",
        "save v(IN) v(FOL) v(HLD) v(VOUT)",
        f"tran 0.5n {stop:.6g} 0 2n uic",
        f"wrdata curves_{point_tag(temperature, avdd)}.txt v(IN) v(FOL) v(HLD) v(VOUT)",
        ".endc",
        ".end",
    ])


def stage_noise_deck(environment, header, temperature, avdd):
    """.noise at HLD in the hold's narrow last phase, then at VOUT with the hold open, both at the middle of the span.

    A 1 MOhm rhigh keeps the open hold capacitor at the held level. Its own noise sits below 100 kHz
    and is taken out with the part that HLD passes on, so VOUT leaves the buffer's own noise. Where
    ngspice falls back to a transient operating point (ss at -40 C), HLD ends up to 40 mV short of
    the level, which moves the noise by little.
    """
    return "\n".join([
        "* noise of the follower and the buffer at the held level",
        f".include {header}",
        f".include {environment.netlist}",
        stage_source(avdd, f"dc {MIDDLE}").replace(f"VIN IN_S 0 dc {MIDDLE}", f"VIN IN_S 0 dc {MIDDLE} ac 1")
            .replace(f"pwl(0 0 {RAMP:.4g} {avdd})", f"dc {avdd}")
            .replace(f"pwl(0 0 {RAMP:.4g} {VREFH})", f"dc {VREFH}")
            .replace(f"pwl(0 0 {RAMP:.4g} {VREFL})", f"dc {VREFL}"),
        "VHOLD HOLD_S 0 0", "RHOLD HOLD_S HOLD 1k",
        f"VNARROW NARROW_S 0 {avdd}", "RNARROW NARROW_S NARROW 1k",
        f"VKEEP KEEP 0 {MIDDLE}",
        "XRKEEP KEEP HLD 0 rhigh w=0.5u l=370u",
        ".control",
        "set num_threads=1",
        f"option temp={temperature:g} rshunt=1e12",
        "op",
        "print v(IN) v(FOL) v(HLD) v(VOUT)",
        *[line for index, (node, state) in enumerate((("IN", 0), ("HLD", 0), ("HLD", 1), ("VOUT", 1))) for line in (
            *([f"alter VHOLD dc = {avdd}", "op", "print v(FOL) v(HLD) v(VOUT)"] if (node, state) == ("HLD", 1) else []),
            f"noise v({node}) VIN dec 10 {NOISE_FROM:g} 10g",
            "print onoise_total",
            f"setplot noise{2 * index + 1}",
            f"wrdata noise_{node.lower()}_{'held' if state else 'narrow'}.txt onoise_spectrum",
        )],
        ".endc",
        ".end",
    ])


def nodeset_lines(nodesets):
    if not nodesets:
        raise MeasurementError("no node voltages to start the noise operating point from")
    lines, line = [], ".nodeset"
    for name, value in sorted(nodesets.items()):
        item = f" v({name})={value:.6g}"
        if len(line) + len(item) > 200:
            lines.append(line)
            line = "+"
        line += item
    return "\n".join(lines + [line])


def read_raw_last(path):
    """Node voltages at the last point of an ASCII rawfile, inner nodes of compact models left out."""
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasurementError(f"{path}: {error}") from None
    head = re.search(r"^No\. Variables:\s*(\d+)\s*$.*?^No\. Points:\s*(\d+)\s*$", text, re.MULTILINE | re.DOTALL)
    if not head or "\nValues:\n" not in text:
        raise MeasurementError(f"{path}: not an ASCII rawfile")
    count, points = int(head.group(1)), int(head.group(2))
    listing = text.split("\nVariables:\n", 1)[-1].split("\nValues:\n")[0]
    names = re.findall(r"^\s*(\d+)\s+(\S+)\s+(\S+)", listing, re.MULTILINE)
    if len(names) != count or points < 2:
        raise MeasurementError(f"{path}: {len(names)} variables listed, {count} declared")
    numbers = text.split("Values:\n", 1)[1].split()
    if len(numbers) != points * (count + 1):
        raise MeasurementError(f"{path}: {len(numbers)} values for {points} points of {count} variables")
    last = numbers[-count:]
    values = {}
    for (_, name, kind), number in zip(names, last):
        name = re.sub(r"^v\((.*)\)$", r"\1", name)
        if kind == "voltage" and "#" not in name and not name.startswith("n."):
            try:
                values[name] = float(number)
            except ValueError:
                raise MeasurementError(f"{path}: {number!r} is not a number") from None
    return values


def temperature_in_log(path, wanted):
    """Every analysis in the log ran at the wanted temperature."""
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise MeasurementError(f"{path}: {error}") from None
    # ngspice's notes on stderr can break into the line, so only whole lines count.
    found = [float(value) for value in re.findall(r"Doing analysis at TEMP = ([-+\d.eE]+) and TNOM", text)]
    if not found:
        raise MeasurementError(f"{path}: no analysis temperature in the log")
    wrong = [value for value in found if abs(value - wanted) > 1e-6]
    if wrong:
        raise MeasurementError(f"{path}: analysis at {wrong[0]:g} C, not {wanted:g} C")
    return len(found)


# fits

def relaxation(time, voltage, target, rising):
    """tau at 0.75 V and the relative change of C per volt from one relaxation toward target.

    With tau(V) = tau0 (1 + k (V - 0.75)) and u = |target - V|, time follows
    t = c - a ln(u) +- b u with a = tau0 (1 + k (target - 0.75)) and b = tau0 k, the sign
    being that of the direction, a linear fit weighted by u so that each point counts by its voltage.
    """
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    distance = (target - voltage) if rising else (voltage - target)
    if len(time) < 20 or len(time) != len(voltage):
        raise MeasurementError("too few points for a relaxation fit")
    if np.any(distance <= 0) or not np.all(np.isfinite(distance)):
        raise MeasurementError("the relaxation passes its target")
    if np.any(np.diff(distance) >= 0):
        raise MeasurementError("the relaxation does not approach its target monotonically")
    sign = 1.0 if rising else -1.0
    basis = np.column_stack([np.ones_like(time), -np.log(distance), sign * distance])
    weights = distance / distance.max()
    solution, _, _, _ = np.linalg.lstsq(basis * weights[:, None], time * weights, rcond=None)
    _, a, b = solution

    # a = tau0 (1 + k (target - 0.75)) and b = tau0 k
    tau = a - b * (target - CENTRE)
    if not tau > 0:
        raise MeasurementError("no positive tau")
    return tau, b / tau


def window(time, wave, start, stop, step=0.5e-9):
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasurementError("window outside the record")
    grid = np.arange(start, stop, step)
    return grid, np.interp(grid, time, wave)


def distance_window(time, wave, start, stop, target, rising):
    """The part of a relaxation between FIT_FROM and FIT_TO of its swing from start."""
    grid, values = window(time, wave, start, stop)
    distance = (target - values) if rising else (values - target)
    begin = distance[0]
    keep = (distance <= FIT_FROM * begin) & (distance >= FIT_TO * begin)
    if keep.sum() < 20:
        raise MeasurementError("the relaxation has too few points between 80% and 4% of its swing")
    return grid[keep], values[keep]


def lag(time, source, output):
    """First-order lag tau of output behind source: tau dy/dt = u - y, fitted through the origin."""
    time = np.asarray(time, dtype=float)
    rate = np.gradient(np.asarray(output, dtype=float), time)
    behind = np.asarray(source, dtype=float) - np.asarray(output, dtype=float)
    if np.ptp(output) < 1e-6:
        raise MeasurementError("the output does not move")
    power = float(rate @ rate)
    tau = float(rate @ behind) / power
    if tau < 0:
        raise MeasurementError("the output leads its source")
    return tau


def model_rcn(digits, parameters):
    """RCN at the end of a frame as the model integrates it, from a reset to VREFL.

    DRV rises edge_skew_s / 2 after a digit's edge and falls as much before it, and the end switch
    opens last_digit_s after the edge that ends the last digit.
    """
    low, high = parameters["vrefl"], parameters["vrefh"]
    period = parameters["period"]
    skew = parameters.get("edge_skew_s", 0.0)
    levels = [0, *digits]
    starts = [index * period + (0.0 if levels[index + 1] == levels[index] else skew / 2 if levels[index + 1] else -skew / 2)
              for index in range(len(digits))]
    ends = starts[1:] + [len(digits) * period + parameters["last_digit_s"]]
    value = low
    for index, digit in enumerate(digits):
        length = ends[index] - starts[index]
        target = high if digit else low
        tau_level = parameters["tau_high"] if digit else parameters["tau_low"]
        steps = max(1, math.ceil(length / (period / STEPS) - 1e-9))
        h = length / steps
        for _ in range(steps):
            tau = tau_level * (1 + parameters["cap_coefficient"] * (value - CENTRE))
            middle = target + (value - target) * math.exp(-h / 2 / tau)
            tau = tau_level * (1 + parameters["cap_coefficient"] * (middle - CENTRE))
            value = target + (value - target) * math.exp(-h / tau)
    return value + (parameters["end_step_high"] if digits[-1] else parameters["end_step_low"])


def edge_skew(time, drv, clock, avdd, window=25e-9):
    """How much later DRV rises than it falls, each edge taken where its area balances, after the clock's rising edge."""
    time, drv, clock = (np.asarray(each, dtype=float) for each in (time, drv, clock))
    half = avdd / 2
    crossing = np.nonzero((clock[:-1] < half) & (clock[1:] >= half))[0]
    edges = time[crossing] + (half - clock[crossing]) / (clock[crossing + 1] - clock[crossing]) * (time[crossing + 1] - time[crossing])
    span = VREFH - VREFL
    delays = {True: [], False: []}
    for edge in edges:
        inside = (time >= edge - 2e-9) & (time <= edge + window)
        grid, level = time[inside], drv[inside]
        if len(grid) < 3:
            continue
        rising = level[0] < VREFL + 0.25 * span and level[-1] > VREFH - 0.25 * span
        falling = level[0] > VREFH - 0.25 * span and level[-1] < VREFL + 0.25 * span
        if rising or falling:
            remaining = (VREFH - level) / span if rising else (level - VREFL) / span
            delays[rising].append(grid[0] + float(np.sum(np.diff(grid) * (remaining[1:] + remaining[:-1]) / 2)) - edge)
    if not delays[True] or not delays[False]:
        raise MeasurementError("DRV has no rising or no falling edge after a clock edge")
    skew = float(np.mean(delays[True]) - np.mean(delays[False]))
    print(f"note: DRV rises {np.mean(delays[True]) * 1e9:.3f} ns and falls {np.mean(delays[False]) * 1e9:.3f} ns after CK")
    return skew


def end_fit(finals, parameters, rounds=4):
    """last_digit_s and the end steps that make the model's RCN meet the frames' final RCN."""
    unknowns = ["last_digit_s", "end_step_high", "end_step_low"]
    names = list(finals)
    if len(names) < 3 or not any(PATTERNS[name][-1] for name in names) or all(PATTERNS[name][-1] for name in names):
        raise MeasurementError("the end fit needs frames that end high and low")
    trial = dict(parameters, last_digit_s=0.0, end_step_high=0.0, end_step_low=0.0)
    scale = {"last_digit_s": 1e-10, "end_step_high": 1e-4, "end_step_low": 1e-4}
    for _ in range(rounds):
        residual = np.array([model_rcn(PATTERNS[name], trial) - finals[name] for name in names])
        jacobian = np.zeros((len(names), len(unknowns)))
        for column, unknown in enumerate(unknowns):
            moved = dict(trial)
            moved[unknown] += scale[unknown]
            jacobian[:, column] = [(model_rcn(PATTERNS[name], moved) - model_rcn(PATTERNS[name], trial)) / scale[unknown]
                                   for name in names]
        change, _, rank, _ = np.linalg.lstsq(jacobian, -residual, rcond=None)
        if rank < len(unknowns):
            raise MeasurementError("the frames do not separate the last digit from the end steps")
        for column, unknown in enumerate(unknowns):
            trial[unknown] += float(change[column])
    residual = [model_rcn(PATTERNS[name], trial) - finals[name] for name in names]
    return {unknown: trial[unknown] for unknown in unknowns}, max(abs(value) for value in residual)


def integrated(frequency, density):
    """rms from a noise density in V/sqrt(Hz), trapezoidal in frequency."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if len(frequency) < 2 or len(frequency) != len(density) or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("no noise spectrum")
    if not np.all(np.isfinite(density)):
        raise MeasurementError("a noise density that is not finite")
    power = density ** 2
    return math.sqrt(float(np.sum(np.diff(frequency) * (power[1:] + power[:-1]) / 2)))


# readers

def read_columns(path, count):
    """A wrdata file: a scale column before each of count vectors."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{path}: {error}") from None
    if data.shape[1] != 2 * count or len(data) < 10 or not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: {data.shape[1]} columns and {len(data)} rows, not {2 * count} columns")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(count)]


def own_noise(total, upstream):
    """rms left to a stage once the part that it passes on from its input is taken out."""
    if not (total >= 0 and upstream >= 0):
        raise MeasurementError("negative noise")
    return math.sqrt(max(total ** 2 - upstream ** 2, 0.0))


# measurement at one point

def measure(environment, temperature, avdd, parts="all"):
    """The model's parameters at one temperature and supply, from the nominal part of the corner.

    With parts="rc" only the frames are simulated, and the comparator's offset and every noise are
    taken as zero (RC_DEFAULTS).
    """
    from redac.trim import nominal_header

    if parts not in PARTS:
        raise ValueError(f"parts is {parts!r}, not one of {', '.join(PARTS)}")
    before = top.cpu_seconds()

    try:
        header_text = nominal_header(environment.header.read_text())
    except (OSError, ValueError) as error:
        raise SystemExit(f"error: nominal header from {environment.header}: {error}") from None
    point = dataclasses.replace(environment, avdd=avdd)
    tag = point_tag(temperature, avdd)

    # The point's temperature goes into the header too, because a reset in a deck's control block
    # rebuilds the circuit at the header's .temp and drops an earlier option temp.
    header_text, count = re.subn(r"^\.temp\s+\S+\s*$", f".temp {temperature:g}", header_text, flags=re.MULTILINE)
    if count != 1:
        raise SystemExit(f"error: the header {environment.header} sets .temp {count} times, not once")
    header_text = re.sub(r"^\.param\s+vdd\s*=\s*\S+\s*$", f".param vdd={avdd:g}", header_text, flags=re.MULTILINE)
    header = environment.folder / f"nominal_{tag}.spice"
    header.write_text(header_text)
    try:
        netlist_text = environment.netlist.read_text()
    except OSError as error:
        raise SystemExit(f"error: {environment.netlist}: {error}") from None

    try:
        parameters = {"period": PERIOD, "vrefl": VREFL, "vrefh": VREFH}

        # transfer curves of the follower, hold and buffer
        name = f"curves_{tag}"
        log, _ = top.run(point, curves_deck(point, header, temperature, avdd), name)
        temperature_in_log(log, temperature)
        time, (source, fol, hld, vout) = read_columns(environment.folder / f"curves_{tag}.txt", 4)
        curves = curve_parameters(time, source, fol, hld, vout)
        parameters.update(curves)

        # transient frames
        name = f"frames_{tag}"
        log, _ = top.run(point, frames_deck(point, header, temperature, avdd), name)
        temperature_in_log(log, temperature)
        time, (rcn, fol, hld, vout, _, drv, clock) = read_columns(environment.folder / f"frames_{tag}.txt", 7)
        parameters["edge_skew_s"] = edge_skew(time, drv, clock, avdd)
        parameters.update(frame_parameters(time, rcn, fol, hld, vout, curves, parameters["edge_skew_s"]))
        if parts == "rc":
            parameters.update(RC_DEFAULTS)
            print("note: comparator offset and noise set to zero, only the RC path and its stages were simulated")
            print(f"parameters_{tag}_cpu_s = {top.cpu_seconds() - before:.1f}", flush=True)
            return parameters

        # Load the driver by a short run first. Its levels of the bias core also start the comparator's
        # operating point, which at ss, -40 C and 3.0 V is found no other way. The start-up node is left
        # free, because a nodeset on it lost the operating point again in some trials.
        name = f"prime_{tag}"
        log, _ = top.run(point, prime_deck(point, header, temperature, avdd), name)
        nodesets = read_raw_last(environment.folder / "prime.raw")
        bias = {node: nodesets[node] for node in ("xbias.ngate", "xbias.pgate", "xbias.nsrc")}

        # comparator, searched again over the wide range when the trip lies outside the narrow one
        name = f"comparator_{tag}"
        log, _ = top.run(point, comparator_deck(point, header, temperature, avdd, netlist_text, nodesets=bias), name)
        temperature_in_log(log, temperature)
        trip = comparator_trip(log, COMPARATOR_RANGE, COMPARATOR_STEPS)
        if trip is None:
            print(f"note: comparator trip outside +-{COMPARATOR_RANGE * 1e3:g} mV, searching +-{WIDE_RANGE * 1e3:g} mV")
            name = f"comparator_wide_{tag}"
            deck = comparator_deck(point, header, temperature, avdd, netlist_text, WIDE_RANGE, WIDE_STEPS, noise=False,
                                   nodesets=bias)
            wide, _ = top.run(point, deck, name)
            temperature_in_log(wide, temperature)
            trip = comparator_trip(wide, WIDE_RANGE, WIDE_STEPS)
            if trip is None:
                raise MeasurementError(f"{wide}: the trip point lies at the end of the bisection range")

        # INN is raised by the trial, so the trip is the offset that adds to INP
        parameters["comparator_offset"] = trip
        frequency, (noise_density,) = read_columns(environment.folder / "comparator_noise.txt", 1)
        gain_frequency, (gain,) = read_columns(environment.folder / "comparator_gain.txt", 1)
        if not np.allclose(frequency, gain_frequency) or gain[0] <= 0:
            raise MeasurementError("comparator noise and gain do not match")
        parameters["noise_comparator"] = integrated(frequency, noise_density) / float(gain[0])

        # noise with the driver loaded
        name = f"noise_{tag}"
        rcn_log, _ = top.run(point, noise_deck(point, header, temperature, avdd, nodesets), name)
        temperature_in_log(rcn_log, temperature)
        name = f"stage_noise_{tag}"
        stage_log, _ = top.run(point, stage_noise_deck(point, header, temperature, avdd), name)
        temperature_in_log(stage_log, temperature)
        parameters.update(noise_parameters(rcn_log, stage_log, environment.folder))
    except MeasurementError as error:
        raise SystemExit(f"error: block parameters at {temperature:g} C and {avdd:g} V: {error}") from None
    print(f"parameters_{tag}_cpu_s = {top.cpu_seconds() - before:.1f}", flush=True)
    return parameters


def bisection_interval(span, steps):
    """Width of the interval that a bisection of steps halvings leaves of -span to +span."""
    if not (span > 0 and steps >= 1):
        raise ValueError("a bisection needs a positive span and at least one step")
    return 2 * span / 2 ** steps


def comparator_trip(log, span, steps):
    """The trip point that a bisection printed, or None when it stayed at one end of its range."""
    try:
        text = log.read_text(errors="replace")
    except OSError as error:
        raise MeasurementError(f"{log}: {error}") from None
    trip = re.findall(r"^comparator_trip_v = (\S+)\s*$", text, re.MULTILINE)
    if len(trip) != 1:
        raise MeasurementError(f"{log}: {len(trip)} comparator trip points, not one")
    try:
        value = float(trip[0])
    except ValueError:
        raise MeasurementError(f"{log}: comparator trip {trip[0]!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{log}: comparator trip is not finite")
    if abs(value) >= span - bisection_interval(span, steps):
        return None
    return value


def frame_parameters(time, rcn, fol, hld, vout, curves, skew=0.0):
    """Everything the four frames give, with DRV's rise later than its fall by skew, and the follower's lag behind its curve."""
    result = {}
    at = lambda wave, moment: float(np.interp(moment, time, wave))
    if time[-1] < frame_start(len(ORDER) - 1) + READ:
        raise MeasurementError("the frames end before the last reading")

    # relaxation of the all-high frame and the low digits of the falling frame
    start = frame_start(ORDER.index("all_high"))
    grid, values = distance_window(time, rcn, start + PERIOD + 10e-9, start + OPENING, VREFH, True)
    tau_high, coefficient_high = relaxation(grid, values, VREFH, True)
    start = frame_start(ORDER.index("fall"))
    first_low = PATTERNS["fall"].index(0)
    grid, values = distance_window(time, rcn, start + (first_low + 1) * PERIOD + 10e-9, start + OPENING, VREFL, False)
    tau_low, coefficient_low = relaxation(grid, values, VREFL, False)
    result.update(tau_high=tau_high, tau_low=tau_low, cap_coefficient=(coefficient_high + coefficient_low) / 2)
    print(f"note: capacitance coefficient {coefficient_high:.5f} /V from the rise and {coefficient_low:.5f} /V from the fall")

    # final RCN and FOL of each frame as the hold opens
    finals = {name: at(rcn, frame_start(index) + READ) for index, name in enumerate(ORDER)}
    followed = {name: at(fol, frame_start(index) + READ) for index, name in enumerate(ORDER)}
    ends, worst = end_fit(finals, dict(result, period=PERIOD, vrefl=VREFL, vrefh=VREFH, edge_skew_s=skew))
    result.update(ends)
    print(f"note: the end fit meets the four frames within {worst * 1e6:.1f} uV")

    # follower lag in the all-high rise, behind the follower's own curve
    start = frame_start(ORDER.index("all_high"))
    grid, source = window(time, rcn, start + LAG_FROM, start + LAG_TO)
    _, output = window(time, fol, start + LAG_FROM, start + LAG_TO)
    result["follower_tau"] = lag(grid, transfer(curves, "follower", source), output)

    # The frames' own pedestals, read where the next frame shows the held level, check the curve.
    for index in range(len(ORDER) - 1):
        early = followed[ORDER[index]]
        late = at(hld, frame_start(index + 1) + HELD)
        expected = float(transfer(curves, "hold", early))
        print(f"note: frame {ORDER[index]} held {late - early:+.6f} V of pedestal at {early:.4f} V,"
              f" the hold curve {expected - early:+.6f} V")
    return result


def transfer(parameters, stage, level):
    """A stage's output at level, straight between its measured levels and along the end segments beyond them."""
    inputs = np.array([parameters[f"{stage}_in_{index}"] for index in range(len(LEVELS))])
    outputs = np.array([parameters[f"{stage}_out_{index}"] for index in range(len(LEVELS))])
    level = np.asarray(level, dtype=float)
    segment = np.clip(np.searchsorted(inputs, level) - 1, 0, len(LEVELS) - 2)
    slope = (outputs[segment + 1] - outputs[segment]) / (inputs[segment + 1] - inputs[segment])
    return outputs[segment] + slope * (level - inputs[segment])


def curve_parameters(time, source, fol, hld, vout):
    """Input and output of the follower, the hold and the buffer at each level of the staircase."""
    result = {}
    at = lambda wave, moment: float(np.interp(moment, time, wave))
    if time[-1] < START + (len(LEVELS) - 1) * CURVE_STEP + CURVE_READ:
        raise MeasurementError("the staircase ends before its last reading")
    for index in range(len(LEVELS)):
        begin = START + index * CURVE_STEP
        tracked = begin + CURVE_CLOSE - 10e-9
        result[f"follower_in_{index}"] = at(source, tracked)
        result[f"follower_out_{index}"] = at(fol, tracked)
        result[f"hold_in_{index}"] = at(fol, tracked)
        result[f"hold_out_{index}"] = at(hld, begin + CURVE_CLOSE + CURVE_HELD)
        result[f"buffer_in_{index}"] = at(hld, begin + CURVE_READ)
        result[f"buffer_out_{index}"] = at(vout, begin + CURVE_READ)

        # the held level must stay still while the buffer settles
        drift = result[f"buffer_in_{index}"] - result[f"hold_out_{index}"]
        if abs(drift) > 0.2e-3:
            raise MeasurementError(f"HLD drifts by {drift * 1e3:.3f} mV while held at level {index}")
    # A follower that cannot reach the bottom of the span leaves its level out of order, so each
    # stage's points are put in the order of its own input before the model interpolates them.
    for stage in STAGES:
        points = sorted((result[f"{stage}_in_{index}"], result[f"{stage}_out_{index}"]) for index in range(len(LEVELS)))
        inputs = [level for level, _ in points]
        if np.any(np.diff(inputs) < 1e-3):
            raise MeasurementError(f"two of the {stage}'s input levels lie within 1 mV")
        for index, (level, output) in enumerate(points):
            result[f"{stage}_in_{index}"], result[f"{stage}_out_{index}"] = level, output
        print(f"note: {stage} output - input " + ", ".join(
            f"{(result[f'{stage}_out_{index}'] - result[f'{stage}_in_{index}']) * 1e3:+.3f} mV at {inputs[index]:.3f} V"
            for index in range(len(LEVELS))))
    return result


def noise_parameters(rcn_log, stage_log, folder):
    """Noise at RCN, and what the follower and the buffer add on their own, at the middle of the span.

    The follower's share is read at HLD in the hold's narrow phase, which sets the band in which FOL
    is sampled, less what the follower passes on from its input. The buffer's is read at VOUT with
    the hold open, less what HLD passes on.
    """
    text = rcn_log.read_text(errors="replace")
    levels = dict(re.findall(r"^v\((\w+(?:\.\w+)?)\) = ([-+\d.eE]+)", text, re.MULTILINE))
    if "rcn" not in levels or abs(float(levels["rcn"]) - VREFH) > 5e-3 or float(levels.get("xcore.end", 0)) < 1.0:
        raise MeasurementError(f"{rcn_log}: the noise operating point does not drive RCN to VREFH through a closed end switch")
    text = stage_log.read_text(errors="replace")
    held = re.findall(r"^v\(hld\) = ([-+\d.eE]+)", text, re.MULTILINE)
    if len(held) != 2 or any(abs(float(value) - MIDDLE) > 0.05 for value in held):
        raise MeasurementError(f"{stage_log}: HLD is not at {MIDDLE} V both tracking and held ({', '.join(held)})")
    totals = {}
    for name in ("rcn", "in_narrow", "hld_narrow", "hld_held", "vout_held"):
        frequency, (density,) = read_columns(folder / f"noise_{name}.txt", 1)
        totals[name] = integrated(frequency, density)
    return {"noise_rcn": totals["rcn"],
            "noise_follower": own_noise(totals["hld_narrow"], totals["in_narrow"]),
            "noise_buffer": own_noise(totals["vout_held"], totals["hld_held"])}


# parameter files

def write(path, parameters):
    missing = [name for name in NAMES if name not in parameters]
    if missing:
        raise ValueError(f"no value for {', '.join(missing)}")
    lines = []
    for name in NAMES:
        value = parameters[name]
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise ValueError(f"{name} is {value!r}, not a finite number")
        lines.append(f"{name} = {value:.9g}")
    path.write_text("\n".join(lines) + "\n")


def read(path):
    """A parameter file as the model reads it."""
    values = {}
    with open(path) as handle:
        for number, raw in enumerate(handle, start=1):
            text = raw.split("#", 1)[0].strip()
            if not text:
                continue
            if text.count("=") != 1:
                raise ValueError(f"{path}:{number}: not 'name = value'")
            name, value = (part.strip() for part in text.split("="))
            if name not in NAMES:
                raise ValueError(f"{path}:{number}: unknown parameter {name!r}")
            if name in values:
                raise ValueError(f"{path}:{number}: {name} is set twice")
            try:
                values[name] = float(value)
            except ValueError:
                raise ValueError(f"{path}:{number}: {value!r} is not a number") from None
            if not math.isfinite(values[name]):
                raise ValueError(f"{path}:{number}: {name} is not finite")
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise ValueError(f"{path}: no value for {', '.join(missing)}")
    return values


def main():
    environment = top.Environment.from_signoff()
    for temperature in TEMPERATURES:
        for avdd in SUPPLIES:
            before = top.cpu_seconds()
            parameters = measure(environment, temperature, avdd)
            path = environment.folder / f"parameters_{temperature:g}_{avdd:g}.params"
            write(path, parameters)
            print(f"point {temperature:g} C, {avdd:g} V: {path.name}")
            tag = point_tag(temperature, avdd)
            for name in NAMES:
                print(f"{name}_{tag} = {parameters[name]:.6g}")
            print(f"point_{tag}_cpu_s = {top.cpu_seconds() - before:.1f}", flush=True)
    print("note: the noise figures are estimates from .noise, since ngspice's devices are silent in a transient")
    return 0


if __name__ == "__main__":
    sys.exit(main())
