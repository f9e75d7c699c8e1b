"""Loop measurement tests"""

import math
from pathlib import Path

import numpy as np
import pytest

from redac import loop

CASES = Path(__file__).parent / "cases" / "loop"
BAND = 0.5 * loop.LSB
FRAME = 2e-6
VDD = 3.3


def two_pole(frequency, gain, first_pole, second_pole):
    s = 1j * frequency
    return gain / ((1 + s / first_pole) * (1 + s / second_pole))


def two_pole_margin(gain, first_pole, second_pole):
    # solve (1 + x/f1^2)(1 + x/f2^2) = gain^2 for x = fc^2
    a = 1 / (first_pole ** 2 * second_pole ** 2)
    b = 1 / first_pole ** 2 + 1 / second_pole ** 2
    c = 1 - gain ** 2
    crossover = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(crossover / first_pole) + math.atan(crossover / second_pole))
    return margin, crossover


def sweep():
    return np.logspace(2, 9, 7 * 40 + 1)


def write_loop(path, frequency, values):
    table = np.column_stack([frequency, values.real, values.imag])
    np.savetxt(path, table, fmt="%.8e", header="frequency loop_re loop_im", comments=" ")


def write_settle(path, time, vout, hold):
    table = np.column_stack([time, vout, hold])
    np.savetxt(path, table, fmt="%.10e", header="time vout hold", comments=" ")


def frames(codes, rising_tau, falling_tau, step=0.5e-9):
    """HOLD and VOUT for a run of frames: hold tracks 1.65 to 1.95 us in each frame."""
    time = np.arange(0.0, len(codes) * FRAME + 1.8e-6, step)
    phase = np.mod(time, FRAME)
    hold = np.where((phase >= 1.65e-6) & (phase < 1.95e-6), 0.0, VDD)
    levels = 0.25 + np.array(codes) / 1023.0
    vout = np.full_like(time, levels[0])
    for index in range(1, len(codes)):
        opening = index * FRAME + 1.95e-6
        change = levels[index] - levels[index - 1]
        tau = rising_tau if change > 0 else falling_tau
        after = time >= opening
        vout[after] = levels[index] - change * np.exp(-(time[after] - opening) / tau)
    return time, vout, hold


def test_two_pole_margin():
    print("two-pole loop, 80 dB, poles at 1 kHz and 10 MHz")
    frequency = sweep()
    margin, crossover, gain = loop.phase_margin(frequency, two_pole(frequency, 1e4, 1e3, 1e7))
    expected, expected_crossover = two_pole_margin(1e4, 1e3, 1e7)
    assert expected == pytest.approx(51.8, abs=0.1)
    assert margin == pytest.approx(expected, abs=0.2)
    assert crossover == pytest.approx(expected_crossover, rel=0.01)
    assert gain == pytest.approx(20 * math.log10(abs(two_pole(100.0, 1e4, 1e3, 1e7))), abs=0.01)


def test_second_pole_halved():
    print("second pole at 5 MHz instead of 10 MHz")
    frequency = sweep()
    margin, _, _ = loop.phase_margin(frequency, two_pole(frequency, 1e4, 1e3, 5e6))
    expected, _ = two_pole_margin(1e4, 1e3, 5e6)
    assert margin == pytest.approx(expected, abs=0.2)
    assert margin < 45


def test_right_half_plane_pole_reads_negative():
    print("loop with a right-half-plane pole at 1 kHz")
    frequency = sweep()
    s = 1j * frequency
    values = 1e4 / ((1 - s / 1e3) * (1 + s / 1e7))
    margin, crossover, _ = loop.phase_margin(frequency, values)
    lead = math.degrees(math.atan(crossover / 1e3) - math.atan(crossover / 1e7))
    assert margin == pytest.approx(lead - 180, abs=0.2)
    assert margin < 0


def test_positive_feedback_refused():
    print("loop gain with the wrong sign")
    frequency = sweep()
    with pytest.raises(loop.LoopError, match="positive"):
        loop.phase_margin(frequency, -two_pole(frequency, 1e4, 1e3, 1e7))


def test_no_crossover_refused():
    print("sweep that ends above unity gain")
    frequency = np.logspace(2, 5, 121)
    with pytest.raises(loop.LoopError, match="never falls"):
        loop.phase_margin(frequency, two_pole(frequency, 1e4, 1e3, 1e7))


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_margin_takes_the_worst(tmp_path, order, capsys):
    print("two sweeps with unequal margins, in both orders")
    frequency = sweep()
    loops = [two_pole(frequency, 1e4, 1e3, 1e7), two_pole(frequency, 3e3, 1e3, 4e7)]
    paths = []
    for index in order:
        path = tmp_path / f"loop_{index}.txt"
        write_loop(path, frequency, loops[index])
        paths.append(str(path))
    worst, gain = loop.measure_margin(paths)
    assert worst == pytest.approx(two_pole_margin(1e4, 1e3, 1e7)[0], abs=0.2)
    assert gain == pytest.approx(20 * math.log10(abs(two_pole(100.0, 3e3, 1e3, 4e7))), abs=0.01)


def test_first_order_settling():
    print("first-order step, tau = 100 ns, 0.1 V from the reference")
    time = np.arange(0.0, 3e-6, 0.5e-9)
    value = 0.75 + 0.1 * np.exp(-time / 100e-9)
    seconds = loop.settle_time(time, value, 0.75, BAND, 0.0, time[-1])
    assert seconds == pytest.approx(100e-9 * math.log(0.1 / BAND), rel=0.005)


def test_settling_from_below():
    print("step that approaches the reference from below")
    time = np.arange(0.0, 3e-6, 0.5e-9)
    value = 0.75 - 0.1 * np.exp(-time / 150e-9)
    seconds = loop.settle_time(time, value, 0.75, BAND, 0.0, time[-1])
    assert seconds == pytest.approx(150e-9 * math.log(0.1 / BAND), rel=0.005)


def test_unsettled_window_refused():
    print("waveform still outside the band at the end of the window")
    time = np.arange(0.0, 1e-6, 0.5e-9)
    value = 0.75 + 0.1 * np.exp(-time / 400e-9)
    with pytest.raises(loop.LoopError, match="outside the band"):
        loop.settle_time(time, value, 0.75, BAND, 0.0, time[-1])


@pytest.mark.parametrize("taus", [(80e-9, 120e-9), (120e-9, 80e-9)])
def test_frames_take_the_worst(tmp_path, taus):
    print("rising and falling steps with unequal time constants, in both orders")
    rising, falling = taus
    time, vout, hold = frames([0, 0, 1023, 1023, 0, 0], rising, falling)
    path = tmp_path / "settle.txt"
    write_settle(path, time, vout, hold)
    worst = loop.measure_settling(str(path), [("rising", 2), ("falling", 4)], BAND)
    assert worst == pytest.approx(120e-9 * math.log(1.0 / BAND), rel=0.005)


def test_frames_count_from_the_opening():
    print("settling counts from the hold opening, not from the start of tracking")
    time, vout, hold = frames([0, 0, 1023, 1023], 100e-9, 100e-9)
    seconds, _ = loop.frame_settling(time, vout, hold, 2, BAND)
    assert seconds == pytest.approx(100e-9 * math.log(1.0 / BAND), rel=0.005)


def test_reference_is_the_next_frame():
    print("reference from the repeated code, not from the end of the run")
    time, vout, hold = frames([0, 0, 1023, 1023, 0], 100e-9, 100e-9)
    seconds, reference = loop.frame_settling(time, vout, hold, 2, BAND)
    assert reference == pytest.approx(1.25, abs=1e-6)
    assert seconds == pytest.approx(100e-9 * math.log(1.0 / BAND), rel=0.005)


def test_offset_next_frame_moves_the_figure():
    print("a repeated frame that lands 0.3 mV higher narrows the band on the rising side")
    time, vout, hold = frames([0, 0, 1023, 1023], 100e-9, 100e-9)
    next_frame = time >= 3 * FRAME + 1.95e-6
    vout = vout + np.where(next_frame, 0.3e-3, 0.0)
    seconds, reference = loop.frame_settling(time, vout, hold, 2, BAND)
    assert reference == pytest.approx(1.2503, abs=1e-6)
    assert seconds == pytest.approx(100e-9 * math.log(1.0 / (BAND - 0.3e-3)), rel=0.005)


def test_missing_frame_refused():
    print("record that ends before the reference frame")
    time, vout, hold = frames([0, 0, 1023], 100e-9, 100e-9)
    with pytest.raises(loop.LoopError, match="not complete"):
        loop.frame_settling(time, vout, hold, 2, BAND)


def test_hold_never_switches_refused():
    print("HOLD stuck high")
    time, vout, _ = frames([0, 0, 1023, 1023], 100e-9, 100e-9)
    with pytest.raises(loop.LoopError, match="never switches"):
        loop.frame_settling(time, vout, np.full_like(time, VDD), 2, BAND)


@pytest.mark.parametrize("name", ["garbled_loop.txt", "nan_loop.txt", "no_imaginary_loop.txt",
                                  "missing_loop.txt"])
def test_bad_margin_input_fails(name, monkeypatch):
    print(f"margin from {name}")
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES))
    assert loop.main(["margin", name]) != 0


@pytest.mark.parametrize("name", ["ragged_settle.txt", "header_only_settle.txt",
                                  "missing_settle.txt"])
def test_bad_settle_input_fails(name, monkeypatch):
    print(f"settling from {name}")
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES))
    assert loop.main(["settle", name, "--step", "rising=2"]) != 0


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    print("margin command on a good sweep")
    frequency = sweep()
    write_loop(tmp_path / "good.txt", frequency, two_pole(frequency, 1e4, 1e3, 1e7))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert loop.main(["margin", "good.txt"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert any(line.startswith("phase_margin_deg = 51.") for line in lines)
