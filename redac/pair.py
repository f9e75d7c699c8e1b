"""Calibration pair on the core"""

from redac import arith, top
from redac.parameters import pwl_source
from redac.top import EDGE, PERIOD, RAMP, VREFH, VREFL

CLOCKS = 20
FRAME = CLOCKS * PERIOD
CLOCK_START = 200e-9
START = 400e-9
READ = 19.4 * PERIOD


def frame_start(index):
    return START + index * FRAME


def forms(code, word):
    """Digits d0 to d15 of the withheld form (V_A) and of the normal one (V_B)."""
    return arith.convert(code, word, withhold=True)[0], arith.convert(code, word)[0]


def controls(frames, avdd):
    """The logic's controls for frames of digits, at the edges at which the logic launches them.

    The first frame is an output frame, whose hold tracks from the rising edge that starts clock 17
    to the falling edge in clock 19, and the second a compare frame, whose hold keeps the first level.
    """
    enable, data, connect, reset, hold = [(0.0, 1)], [(0.0, 0)], [(0.0, 0)], [(0.0, 1)], [(0.0, 1)]
    narrow = [(0.0, 1)]
    reset.append((START - PERIOD + 2e-9, 1))
    for index, digits in enumerate(frames):
        start = frame_start(index)
        if len(digits) != 16:
            raise ValueError(f"a frame needs 16 digits, not {len(digits)}")
        reset += [(start + 2e-9, 1), (start + PERIOD + 2e-9, 0)]
        for clock in range(CLOCKS):
            launch = start + (clock + 0.5) * PERIOD
            data.append((launch, digits[clock] if clock < 16 else digits[15] if clock == 16 else 0))
            connect.append((launch, int(clock < 16)))
            enable.append((launch, int(clock < 17 or clock == CLOCKS - 1)))
        if index == 0:
            hold += [(start + 17 * PERIOD, 0), (start + 19.5 * PERIOD, 1)]
            narrow += [(start + 17 * PERIOD, 0), (start + 18.5 * PERIOD, 1)]
    return "\n".join(pwl_source(name, points, avdd) for name, points in
                     (("EN", enable), ("D", data), ("CONNECT", connect), ("RST", reset), ("HOLD", hold),
                      ("NARROW", narrow)))


def deck(environment, header, frames):
    """The core with its bias, follower, hold, buffer and enabled comparator, converting the frames."""
    avdd = environment.avdd
    stop = frame_start(len(frames) - 1) + READ + 20e-9
    return "\n".join([
        "* calibration pair on the core",
        f".include {header}",
        f".include {environment.netlist}",
        f"VAVDD AVDD_S 0 pwl(0 0 {RAMP:.4g} {avdd})", "RAVDD AVDD_S AVDD 0.5",
        f"VVREFH VREFH_S 0 pwl(0 0 {RAMP:.4g} {VREFH})", "RVREFH VREFH_S VREFH 50",
        f"VVREFL VREFL_S 0 pwl(0 0 {RAMP:.4g} {VREFL})", "RVREFL VREFL_S VREFL 50",
        "RLOW LOW 0 1k",
        f"VCMPEN CMPEN_S 0 pwl(0 0 {START + 0.5 * PERIOD:.6g} 0 {START + 0.5 * PERIOD + EDGE:.6g} {avdd})",
        "RCMPEN CMPEN_S CMP_EN 1k",
        "XBIAS IB_FOL IB_BUF IB_CMP AVDD 0 redac_bias",
        "XCORE EN D CONNECT CK RST LOW LOW CMP_EN VREFH VREFL RCN HLD FOL IB_CMP OUT AVDD 0 redac_core",
        "XFOL RCN FOL FOL IB_FOL AVDD 0 redac_follower",
        "XHOLD FOL HLD HOLD NARROW AVDD 0 redac_hold",
        "XBUF HLD VOUT VOUT IB_BUF AVDD 0 redac_buffer",
        "XCL VOUT 0 cap_cmim w=36.5u l=36.5u",
        "XCOUT OUT 0 cap_cmim w=3u l=3u",
        f"VCK CK_S 0 pulse(0 {avdd} {CLOCK_START:.4g} {EDGE} {EDGE} {PERIOD / 2 - EDGE:.4g} {PERIOD:.4g})",
        "RCK CK_S CK 1k",
        controls(frames, avdd),
        ".control",
        "set num_threads=1",
        f"option {top.OPTIONS}",
        "save v(FOL) v(HLD)",
        f"tran 0.5n {stop:.6g} 0 2n uic",
        "wrdata pair.txt v(FOL) v(HLD)",
        ".endc",
        ".end",
    ])


def convert(environment, header, code, word):
    """FOL at the end of the withheld and of the normal form's frame, converted by the core."""
    withheld, normal = forms(code, word)
    top.run(environment, deck(environment, header, [withheld, normal]), "pair")
    time, waves = top.columns(environment.folder / "pair.txt", ["fol", "hld"])
    return top.sample(time, waves["fol"], frame_start(0) + READ), top.sample(time, waves["fol"], frame_start(1) + READ)
