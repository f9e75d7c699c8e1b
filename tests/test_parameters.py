"""Block parameter fits, readers and the model's parameter file"""

import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from redac import arith
from redac import parameters as p

CASES = Path(__file__).parent / "cases" / "model"
ROOT = Path(__file__).resolve().parent.parent


def relax(tau, coefficient, start, target, stop, points=4000):
    """A relaxation with tau(V) = tau (1 + k (V - 0.75)), integrated finely."""
    time = np.linspace(0, stop, points)
    value, values = start, [start]
    for h in np.diff(time):
        for _ in range(10):
            local = tau * (1 + coefficient * (value - p.CENTRE))
            value += (target - value) * (1 - math.exp(-h / 10 / local))
        values.append(value)
    return time, np.array(values)


def ideal(**changes):
    parameters = p.read(CASES / "ideal.params")
    parameters.update(changes)
    return parameters


# relaxation fit

@pytest.mark.parametrize("coefficient", [-0.004, 0.004])
def test_rising_relaxation(coefficient):
    print(f"rising relaxation with k = {coefficient}")
    time, voltage = relax(193e-9, coefficient, 0.25, 1.25, 700e-9)
    keep = (1.25 - voltage <= 0.8) & (1.25 - voltage >= 0.04)
    tau, fitted = p.relaxation(time[keep], voltage[keep], 1.25, True)
    assert tau == pytest.approx(193e-9, rel=2e-4)
    assert fitted == pytest.approx(coefficient, rel=0.05)


@pytest.mark.parametrize("coefficient", [-0.004, 0.004])
def test_falling_relaxation(coefficient):
    print(f"falling relaxation with k = {coefficient}")
    time, voltage = relax(196e-9, coefficient, 1.22, 0.25, 700e-9)
    keep = (voltage - 0.25 <= 0.8 * 0.97) & (voltage - 0.25 >= 0.04 * 0.97)
    tau, fitted = p.relaxation(time[keep], voltage[keep], 0.25, False)
    assert tau == pytest.approx(196e-9, rel=2e-4)
    assert fitted == pytest.approx(coefficient, rel=0.05)


def test_relaxation_rejects_bad_input():
    print("relaxation fit on too few points and past its target")
    time, voltage = relax(193e-9, 0.0, 0.25, 1.25, 700e-9)
    with pytest.raises(p.MeasurementError):
        p.relaxation(time[:5], voltage[:5], 1.25, True)
    with pytest.raises(p.MeasurementError):
        p.relaxation(time, voltage, 1.0, True)
    with pytest.raises(p.MeasurementError):
        p.relaxation(time[100:300], voltage[100:300], 1.25, False)


# follower lag and lines

def test_lag():
    print("lag of 12 ns behind an exponential rise")
    time = np.linspace(0, 600e-9, 6001)
    source = 1.25 - np.exp(-time / 193e-9)
    output = 1.25 - 193 / (193 - 12) * np.exp(-time / 193e-9)
    assert p.lag(time, source, output) == pytest.approx(12e-9, rel=0.01)
    with pytest.raises(p.MeasurementError):
        p.lag(time, output, source)
    with pytest.raises(p.MeasurementError):
        p.lag(time, source, np.full_like(time, 0.5))


def test_transfer():
    print("stage curve between and beyond its levels")
    parameters = ideal(**{f"buffer_out_{index}": level + (1e-3 if index == 0 else 0.0)
                          for index, level in enumerate(p.LEVELS)})
    first, second = p.LEVELS[0], p.LEVELS[1]
    assert p.transfer(parameters, "follower", 0.7) == pytest.approx(0.7, abs=1e-12)
    assert p.transfer(parameters, "buffer", second) == pytest.approx(second, abs=1e-12)
    assert p.transfer(parameters, "buffer", first) == pytest.approx(first + 1e-3, abs=1e-12)
    assert p.transfer(parameters, "buffer", (first + second) / 2) == pytest.approx((first + second) / 2 + 0.5e-3, abs=1e-12)
    below = first - (second - first)
    assert p.transfer(parameters, "buffer", below) == pytest.approx(below + 2e-3, abs=1e-12)
    assert p.transfer(parameters, "buffer", 1.3) == pytest.approx(1.3, abs=1e-12)


def staircase_record(bend=0.0, pedestal=-0.2e-3, drift=0.0):
    """Waves of a staircase whose buffer bends by bend at the bottom level and whose hold drops pedestal."""
    time = np.arange(0.0, p.START + len(p.LEVELS) * p.CURVE_STEP + 50e-9, 1e-9)
    source, fol, hld, vout = (np.zeros_like(time) for _ in range(4))
    for index, level in enumerate(p.LEVELS):
        begin = p.START + index * p.CURVE_STEP
        inside = time >= begin
        source[inside] = level
        fol[inside] = level + 0.4e-3
        held = time >= begin + p.CURVE_CLOSE
        hld[inside] = level + 0.4e-3
        hld[held] = level + 0.4e-3 + pedestal + drift * (time[held] - begin - p.CURVE_CLOSE) / 1e-6
        vout[inside] = hld[inside] + (bend if index == 0 else 0.0)
    return time, source, fol, hld, vout


def test_curve_parameters():
    print("curves read from a staircase")
    curves = p.curve_parameters(*staircase_record(bend=-3e-3))
    assert curves["follower_out_2"] - curves["follower_in_2"] == pytest.approx(0.4e-3, abs=1e-9)
    assert curves["hold_out_3"] - curves["hold_in_3"] == pytest.approx(-0.2e-3, abs=1e-9)
    assert curves["buffer_out_0"] - curves["buffer_in_0"] == pytest.approx(-3e-3, abs=1e-9)
    assert curves["buffer_out_5"] - curves["buffer_in_5"] == pytest.approx(0.0, abs=1e-9)
    assert set(curves) == set(p.CURVES)


def test_curve_parameters_order_a_follower_stuck_above_the_bottom():
    print("curves from a staircase whose follower cannot reach the bottom level")
    time, source, fol, hld, vout = staircase_record()
    first = time >= p.START
    early = first & (time < p.START + p.CURVE_STEP)
    fol[early] += 0.3
    hld[early] += 0.3
    vout[early] += 0.3
    curves = p.curve_parameters(time, source, fol, hld, vout)
    inputs = [curves[f"hold_in_{index}"] for index in range(len(p.LEVELS))]
    assert inputs == sorted(inputs)
    assert curves["hold_in_1"] == pytest.approx(p.LEVELS[0] + 0.3004, abs=1e-6)
    assert curves["follower_out_0"] - curves["follower_in_0"] == pytest.approx(0.3004, abs=1e-6)


def test_curve_parameters_reject_a_leaking_hold():
    print("curves from a staircase whose held level drifts")
    with pytest.raises(p.MeasurementError):
        p.curve_parameters(*staircase_record(drift=1e-3))


# the model's RCN and the end fit

def test_model_rcn_ideal():
    print("ideal RCN against the radix arithmetic")
    parameters = ideal()
    q = math.exp(-100e-9 / 193e-9)
    for digits in (p.PATTERNS["all_high"], p.PATTERNS["top_alone"], [1, 0] * 8):
        assert p.model_rcn(digits, parameters) == pytest.approx(arith.voltage(digits, q), abs=1e-9)


def test_model_rcn_last_digit_and_steps():
    print("last digit 100 ps long and end steps")
    q = math.exp(-100e-9 / 193e-9)
    parameters = ideal(last_digit_s=100e-12, end_step_high=-5e-3, end_step_low=2e-3)
    expected = 1.25 - math.exp(-100.1e-9 / 193e-9) - 5e-3
    assert p.model_rcn(p.PATTERNS["top_alone"], parameters) == pytest.approx(expected, abs=1e-9)
    low = p.model_rcn([1] * 15 + [0], parameters)
    before = arith.voltage([1] * 15, q)
    assert low == pytest.approx(0.25 + (before - 0.25) * math.exp(-100.1e-9 / 193e-9) + 2e-3, abs=1e-9)


@pytest.mark.parametrize("late, high, low", [(40e-12, -5e-3, 2e-3), (-40e-12, 2e-3, -5e-3)])
def test_end_fit(late, high, low):
    print(f"end fit of last digit {late * 1e12:+.0f} ps and steps {high * 1e3:+.0f} and {low * 1e3:+.0f} mV")
    truth = ideal(tau_low=196e-9, cap_coefficient=-0.004, last_digit_s=late, end_step_high=high, end_step_low=low)
    finals = {name: p.model_rcn(digits, truth) for name, digits in p.PATTERNS.items()}
    fitted, worst = p.end_fit(finals, ideal(tau_low=196e-9, cap_coefficient=-0.004))
    assert fitted["last_digit_s"] == pytest.approx(late, abs=0.5e-12)
    assert fitted["end_step_high"] == pytest.approx(high, abs=1e-7)
    assert fitted["end_step_low"] == pytest.approx(low, abs=1e-7)
    assert worst < 1e-7


def test_end_fit_needs_both_last_digits():
    print("end fit with frames that all end high")
    finals = {"top_alone": 0.65, "all_high": 1.25}
    with pytest.raises(p.MeasurementError):
        p.end_fit(finals, ideal())


def test_frame_plan():
    print("frame plan: digits, opening and readings inside each frame")
    assert all(len(digits) == p.DIGITS for digits in p.PATTERNS.values())
    assert p.OPENING <= p.TRACK < p.READ < p.CLOSE < p.FRAME
    assert p.CLOSE - p.TRACK >= 2 * p.PERIOD
    assert p.HELD < p.TRACK
    assert p.TRACK < p.CLOSE - p.NARROW_LEAD < p.READ
    assert p.CURVE_TRACK < p.CURVE_CLOSE - p.NARROW_LEAD < p.CURVE_CLOSE + p.CURVE_HELD < p.CURVE_READ < p.CURVE_STEP
    assert {digits[-1] for digits in p.PATTERNS.values()} == {0, 1}
    levels = [p.model_rcn(p.PATTERNS[name], ideal()) for name in p.ORDER[:-1]]
    print("held levels", " ".join(f"{level:.3f}" for level in levels))
    assert max(levels) - min(levels) > 0.9


# comparator bisection

def test_bisection_interval():
    print("bisection interval of the narrow and wide searches")
    assert p.bisection_interval(6.4e-3, 7) == pytest.approx(0.1e-3)
    assert p.bisection_interval(p.COMPARATOR_RANGE, p.COMPARATOR_STEPS) <= p.RESOLUTION * (1 + 1e-9)
    assert p.bisection_interval(p.WIDE_RANGE, p.WIDE_STEPS) < 0.1e-3
    with pytest.raises(ValueError):
        p.bisection_interval(0.0, 7)


@pytest.mark.parametrize("printed, expected", [("-3.5e-04", -0.35e-3), ("1.25e-3", 1.25e-3),
                                               ("6.35e-03", None), ("-6.35e-03", None)])
def test_comparator_trip(tmp_path, printed, expected):
    print(f"comparator trip printed as {printed}")
    log = tmp_path / "comparator.log"
    log.write_text(f"Doing analysis at TEMP = 27.000000\ncomparator_trip_v = {printed}\n")
    trip = p.comparator_trip(log, 6.4e-3, 7)
    assert trip == (pytest.approx(expected) if expected is not None else None)


@pytest.mark.parametrize("body", ["", "comparator_trip_v = nan\n", "comparator_trip_v = 1e-4 V\n",
                                  "comparator_trip_v = 1e-4\ncomparator_trip_v = 2e-4\n",
                                  "comparator_trip_v = 0.1mV\n"])
def test_comparator_trip_rejects(tmp_path, body):
    print(f"comparator log {body!r}")
    log = tmp_path / "comparator.log"
    log.write_text(body)
    with pytest.raises(p.MeasurementError):
        p.comparator_trip(log, 6.4e-3, 7)
    with pytest.raises(p.MeasurementError):
        p.comparator_trip(tmp_path / "missing.log", 6.4e-3, 7)


def test_parts():
    print("RC path defaults and the parts that measure() accepts")
    assert set(p.RC_DEFAULTS) == {"comparator_offset", "noise_rcn", "noise_follower", "noise_buffer", "noise_comparator"}
    assert all(value == 0.0 for value in p.RC_DEFAULTS.values())
    assert set(p.RC_DEFAULTS) < set(p.NAMES)
    with pytest.raises(ValueError):
        p.measure(None, 27.0, 3.3, parts="noise")


# noise

def test_integrated_noise():
    print("white 10 nV/sqrt(Hz) over 1 MHz")
    frequency = np.linspace(0, 1e6, 1001)
    assert p.integrated(frequency, np.full_like(frequency, 10e-9)) == pytest.approx(10e-6, rel=1e-9)
    with pytest.raises(p.MeasurementError):
        p.integrated(frequency, np.full_like(frequency, np.nan))
    with pytest.raises(p.MeasurementError):
        p.integrated(frequency[::-1], np.full_like(frequency, 10e-9))


def test_own_noise():
    print("own noise of a stage")
    assert p.own_noise(5e-6, 3e-6) == pytest.approx(4e-6)
    assert p.own_noise(3e-6, 5e-6) == 0.0
    with pytest.raises(p.MeasurementError):
        p.own_noise(-1e-6, 1e-6)


# readers

def test_read_columns(tmp_path):
    print("wrdata columns, ragged and missing")
    path = tmp_path / "frames.txt"
    rows = [[index * 1e-9, 0.25 + index * 1e-3, index * 1e-9, 0.3] for index in range(20)]
    np.savetxt(path, rows)
    time, (first, second) = p.read_columns(path, 2)
    assert first[5] == pytest.approx(0.255) and second[0] == 0.3 and time[-1] == pytest.approx(19e-9)
    with pytest.raises(p.MeasurementError):
        p.read_columns(path, 3)
    with pytest.raises(p.MeasurementError):
        p.read_columns(CASES / "ragged.txt", 2)
    with pytest.raises(p.MeasurementError):
        p.read_columns(tmp_path / "missing.txt", 2)


def test_read_raw_last():
    print("last point of an ASCII rawfile")
    values = p.read_raw_last(CASES / "prime_rawfile.txt")
    assert values == {"rcn": 1.249, "xcore.xdrv_en_sa": 1e-7}
    with pytest.raises(p.MeasurementError):
        p.read_raw_last(CASES / "truncated_rawfile.txt")
    with pytest.raises(p.MeasurementError):
        p.read_raw_last(CASES / "missing.raw")


def test_temperature_in_log():
    print("analysis temperature in the log")
    assert p.temperature_in_log(CASES / "temperature.log", -40.0) == 2
    with pytest.raises(p.MeasurementError):
        p.temperature_in_log(CASES / "temperature.log", 105.0)
    with pytest.raises(p.MeasurementError):
        p.temperature_in_log(CASES / "header_temperature.log", -40.0)
    with pytest.raises(p.MeasurementError):
        p.temperature_in_log(CASES / "ragged.txt", 27.0)


def test_temperature_in_log_skips_a_line_broken_by_a_note(tmp_path):
    print("analysis temperature in a log whose line a gmin note broke")
    whole = "Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\n"
    broken = "Doing analysis at TEMP = -4Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n0.000000 and TNOM = 27.000000\n"
    log = tmp_path / "broken.log"
    log.write_text(whole + broken + whole)
    assert p.temperature_in_log(log, -40.0) == 2
    log.write_text(whole + broken + whole.replace("-40.000000", "27.000000"))
    with pytest.raises(p.MeasurementError):
        p.temperature_in_log(log, -40.0)
    log.write_text(broken)
    with pytest.raises(p.MeasurementError):
        p.temperature_in_log(log, -40.0)


# parameter files

def test_write_and_read(tmp_path):
    print("parameter file written and read back")
    parameters = ideal(comparator_offset=-0.8e-3, last_digit_s=-16e-12)
    path = tmp_path / "point.params"
    p.write(path, parameters)
    assert p.read(path) == pytest.approx(parameters, rel=1e-8)
    with pytest.raises(ValueError):
        p.write(path, {name: value for name, value in parameters.items() if name != "tau_low"})
    with pytest.raises(ValueError):
        p.write(path, dict(parameters, tau_low=math.nan))


@pytest.mark.parametrize("name", ["garbled_value", "missing_name", "unknown_name", "no_equals"])
def test_read_rejects(name):
    print(f"parameter file {name}")
    with pytest.raises(ValueError):
        p.read(CASES / f"{name}.params")


# the model in Icarus

@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not installed")
    path = tmp_path_factory.mktemp("model") / "levels.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(path), str(ROOT / "rtl" / "redac_logic.sv"),
                    str(ROOT / "model" / "redac_model.sv"), str(CASES / "levels_tb.sv")], check=True)
    return path


def run_model(compiled, parameter_file, *extra):
    return subprocess.run(["vvp", "-n", str(compiled), f"+parameters={parameter_file}", *extra],
                          capture_output=True, text=True, timeout=120)


def test_model_levels(compiled):
    print("ideal model at codes 0, 512 and 1023")
    done = run_model(compiled, CASES / "ideal.params", f"+word={arith.word_from_tau(193e-9)}")
    assert done.returncode == 0, done.stdout + done.stderr
    rows = re.findall(r"code = (\d+) vout = ([-\d.]+) latency_frames = ([\d.]+)", done.stdout)
    assert [int(code) for code, _, _ in rows] == [0, 512, 1023]
    for code, vout, latency in rows:
        line = 0.25 + int(code) * (1 - 2 ** -9) / 1024
        print(f"code {code}: {(float(vout) - line) * 1024:+.3f} LSB, {latency} frames")
        assert abs(float(vout) - line) < 0.5 / 1024
        assert float(latency) == pytest.approx(1.975)


@pytest.mark.parametrize("name", ["garbled_value", "missing_name", "unknown_name", "no_equals", "absent"])
def test_model_rejects(compiled, name):
    print(f"model with the parameter file {name}")
    done = run_model(compiled, CASES / f"{name}.params", "+word=261")
    assert done.returncode != 0
    assert "redac_model" in done.stdout + done.stderr


# edge skew of DRV and its place in the end fit's model

def ramp_drive(rise_delay, fall_delay, edges=6):
    """DRV alternating high and low after each clock edge, each change a 1 ns linear ramp."""
    time = np.arange(0.0, edges * 100e-9, 0.05e-9)
    clock = np.where((time % 100e-9) < 50e-9, 3.3, 0.0)
    drv = np.full_like(time, p.VREFL)
    level = p.VREFL
    for index in range(1, edges):
        edge = index * 100e-9
        target = p.VREFH if index % 2 else p.VREFL
        start = edge + (rise_delay if target == p.VREFH else fall_delay)
        ramp = np.clip((time - start) / 1e-9, 0.0, 1.0)
        later = time >= edge
        drv[later] = level + (target - level) * ramp[later]
        level = target
    return time, drv, clock


def test_edge_skew_reads_the_later_rise():
    time, drv, clock = ramp_drive(2.0e-9, 1.5e-9)
    assert p.edge_skew(time, drv, clock, 3.3) == pytest.approx(0.5e-9, abs=0.02e-9)


def test_edge_skew_reads_the_later_fall_as_negative():
    time, drv, clock = ramp_drive(1.5e-9, 2.0e-9)
    assert p.edge_skew(time, drv, clock, 3.3) == pytest.approx(-0.5e-9, abs=0.02e-9)


def test_edge_skew_needs_both_edges():
    time, drv, clock = ramp_drive(2.0e-9, 1.5e-9)
    with pytest.raises(p.MeasurementError):
        p.edge_skew(time, np.full_like(drv, p.VREFL), clock, 3.3)


def test_model_rcn_shortens_a_high_digit_by_the_skew():
    tau, period, skew, last = 200e-9, 100e-9, 0.4e-9, 0.1e-9
    values = dict(vrefl=0.25, vrefh=1.25, period=period, tau_high=tau, tau_low=tau, cap_coefficient=0.0,
                  last_digit_s=last, end_step_high=0.0, end_step_low=1e-3, edge_skew_s=skew)
    first = 1.25 + (0.25 - 1.25) * math.exp(-(period - skew) / tau)
    expected = 0.25 + (first - 0.25) * math.exp(-(period + skew / 2 + last) / tau) + 1e-3
    assert p.model_rcn([1, 0], values) == pytest.approx(expected, abs=1e-9)
    assert p.model_rcn([1, 0], dict(values, edge_skew_s=-skew)) != pytest.approx(expected, abs=1e-6)
