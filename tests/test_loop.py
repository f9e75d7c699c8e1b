"""Loop measurement tests"""

import math
from pathlib import Path

import numpy as np
import pytest

from redac import loop

CASES = Path(__file__).parent / "cases" / "loop"
BAND = 0.5 * loop.LSB
FRAME = 2e-6
LONG_FRAME = 3e-6
TRACK = 1.75e-6
OPEN = 1.95e-6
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
    """HOLD and VOUT for a run of frames: the hold tracks 1.75 to 1.95 us in each frame.

    VOUT starts towards the new level as the hold starts to track.
    """
    time = np.arange(0.0, len(codes) * FRAME + 1.8e-6, step)
    phase = np.mod(time, FRAME)
    hold = np.where((phase >= TRACK) & (phase < OPEN), 0.0, VDD)
    levels = 0.25 + np.array(codes) / 1023.0
    vout = np.full_like(time, levels[0])
    for index in range(1, len(codes)):
        start = index * FRAME + TRACK
        change = levels[index] - levels[index - 1]
        tau = rising_tau if change > 0 else falling_tau
        after = time >= start
        vout[after] = levels[index] - change * np.exp(-(time[after] - start) / tau)
    return time, vout, hold


def follower_frames(changes, taus, droop=0.0, step=0.1e-9):
    """FOL, RCN and HOLD for frames of 3 us in which the hold tracks 1.75 to 1.95 us.

    FOL sits 1.5 mV above RCN and carries a decaying error from the start of tracking. RCN
    droops at droop volts a second.
    """
    time = np.arange(0.0, len(changes) * LONG_FRAME + 0.1e-6, step)
    phase = np.mod(time, LONG_FRAME)
    hold = np.where((phase >= TRACK) & (phase < OPEN), 0.0, VDD)
    rcn = 0.75 - droop * time
    fol = rcn + 1.5e-3
    for index, (change, tau) in enumerate(zip(changes, taus)):
        start = index * LONG_FRAME + TRACK
        after = time >= start
        fol[after] += change * np.exp(-(time[after] - start) / tau) * (time[after] < start + 2e-6)
    return time, fol, rcn, hold


def write_follower(path, time, fol, rcn, hold):
    table = np.column_stack([time, fol, rcn, hold])
    np.savetxt(path, table, fmt="%.10e", header="time fol rcn hold", comments=" ")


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


def test_frames_count_from_the_tracking_start():
    print("settling counts from the start of tracking, not from the hold opening")
    time, vout, hold = frames([0, 0, 1023, 1023], 100e-9, 100e-9)
    seconds, _ = loop.frame_settling(time, vout, hold, 2, BAND)
    assert seconds == pytest.approx(100e-9 * math.log(1.0 / BAND), rel=0.005)


def test_step_settled_before_the_opening():
    print("fast step, in band 229 ns after tracking starts and 29 ns after the opening")
    time, vout, hold = frames([0, 0, 1023, 1023], 30e-9, 30e-9)
    seconds, _ = loop.frame_settling(time, vout, hold, 2, BAND)
    assert seconds == pytest.approx(30e-9 * math.log(1.0 / BAND), rel=0.005)
    assert seconds > OPEN - TRACK


def test_step_within_the_track_reads_its_delay():
    print("step that reaches VOUT 120 ns after tracking starts")
    time, vout, hold = frames([0, 0, 0, 0], 30e-9, 30e-9)
    start = 2 * FRAME + TRACK + 120e-9
    after = time >= start
    vout[after] = 0.25 + 1.0 * (1 - np.exp(-(time[after] - start) / 30e-9))
    seconds, _ = loop.frame_settling(time, vout, hold, 2, BAND)
    assert seconds == pytest.approx(120e-9 + 30e-9 * math.log(1.0 / BAND), rel=0.005)


def test_never_tracking_before_the_opening_refused():
    print("record that starts while the hold tracks, so opening 0 has no start")
    time, vout, hold = frames([0, 0, 1023, 1023], 100e-9, 100e-9)
    keep = time >= TRACK + 50e-9
    with pytest.raises(loop.LoopError, match="never tracks"):
        loop.frame_settling(time[keep] - time[keep][0], vout[keep], hold[keep], 0, BAND)


def test_reference_is_the_next_frame():
    print("reference from the repeated code, not from the end of the run")
    time, vout, hold = frames([0, 0, 1023, 1023, 0], 100e-9, 100e-9)
    seconds, reference = loop.frame_settling(time, vout, hold, 2, BAND)
    assert reference == pytest.approx(1.25, abs=1e-6)
    assert seconds == pytest.approx(100e-9 * math.log(1.0 / BAND), rel=0.005)


def test_offset_next_frame_moves_the_figure():
    print("a repeated frame that lands 0.3 mV higher narrows the band on the rising side")
    time, vout, hold = frames([0, 0, 1023, 1023], 100e-9, 100e-9)
    next_frame = time >= 3 * FRAME + TRACK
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


def test_follower_error_at_the_opening():
    print("FOL 1 V off at the start of tracking, tau 40 ns, read 199 ns later")
    time, fol, rcn, hold = follower_frames([0.0, 1.0], [40e-9, 40e-9])
    error = loop.follower_error(time, fol, rcn, hold, 1, 900e-9)
    assert error == pytest.approx(math.exp(-199e-9 / 40e-9), rel=0.01)


def test_follower_error_keeps_its_sign():
    print("FOL approaching from below reads negative")
    time, fol, rcn, hold = follower_frames([0.0, -0.5], [40e-9, 25e-9])
    error = loop.follower_error(time, fol, rcn, hold, 1, 900e-9)
    assert error == pytest.approx(-0.5 * math.exp(-199e-9 / 25e-9), rel=0.01)


def test_follower_error_ignores_droop():
    print("RCN drooping at 2 mV/us, followed by FOL")
    time, fol, rcn, hold = follower_frames([0.0, 1.0], [40e-9, 40e-9], droop=2e3)
    error = loop.follower_error(time, fol, rcn, hold, 1, 900e-9)
    assert error == pytest.approx(math.exp(-199e-9 / 40e-9), rel=0.01)


def test_follower_error_skips_the_edge_kick():
    print("10 mV kick on FOL within 0.5 ns of the opening")
    time, fol, rcn, hold = follower_frames([0.0, 1.0], [40e-9, 40e-9])
    kick = np.abs(time - (LONG_FRAME + OPEN)) < 0.5e-9
    fol[kick] += 10e-3
    error = loop.follower_error(time, fol, rcn, hold, 1, 900e-9)
    assert error == pytest.approx(math.exp(-199e-9 / 40e-9), rel=0.01)


@pytest.mark.parametrize("taus", [(40e-9, 25e-9), (25e-9, 40e-9)])
def test_follower_takes_the_worst(tmp_path, taus):
    print("rising and falling steps with unequal time constants, in both orders")
    time, fol, rcn, hold = follower_frames([0.0, 1.0, -1.0], [40e-9, *taus])
    path = tmp_path / "follower_settle.txt"
    write_follower(path, time, fol, rcn, hold)
    worst = loop.measure_follower(str(path), [("rising", 1), ("falling", 2)], 900e-9)
    assert worst["follower_settle_mv"] == pytest.approx(1e3 * math.exp(-199e-9 / 40e-9), rel=0.01)


def test_follower_final_level_past_the_record_refused():
    print("final level later than the end of the record")
    time, fol, rcn, hold = follower_frames([0.0, 1.0], [40e-9, 40e-9])
    with pytest.raises(loop.LoopError, match="record ends"):
        loop.follower_error(time, fol, rcn, hold, 1, 2e-6)


def test_follower_final_level_after_tracking_refused():
    print("final level that falls in the next frame's tracking")
    time, fol, rcn, hold = follower_frames([0.0, 1.0, 0.0], [40e-9, 40e-9, 40e-9])
    with pytest.raises(loop.LoopError, match="tracks again"):
        loop.follower_error(time, fol, rcn, hold, 1, 2.9e-6)


def test_follower_error_early():
    print("FOL 1 V off at the start of tracking, tau 40 ns, read 75 ns before the opening")
    time, fol, rcn, hold = follower_frames([0.0, 1.0], [40e-9, 40e-9])
    error = loop.follower_error(time, fol, rcn, hold, 1, 900e-9, lead=75e-9)
    assert error == pytest.approx(math.exp(-125e-9 / 40e-9), rel=0.01)


def test_follower_error_lead_too_short_refused():
    print("a sample lead shorter than the clock's kick")
    time, fol, rcn, hold = follower_frames([0.0, 1.0], [40e-9, 40e-9])
    with pytest.raises(loop.LoopError, match="shorter"):
        loop.follower_error(time, fol, rcn, hold, 1, 900e-9, lead=0.2e-9)


def test_hold_error_reads_hld_against_the_final_fol():
    print("HLD 0.3 mV below FOL's final level at the opening, FOL already settled")
    time, fol, rcn, hold = follower_frames([0.0, 1.0], [40e-9, 40e-9])
    hld = fol - 0.3e-3
    error = loop.follower_error(time, fol, rcn, hold, 1, 900e-9, held=hld)
    assert error == pytest.approx(math.exp(-199e-9 / 40e-9) - 0.3e-3, rel=0.01)


@pytest.mark.parametrize("offsets", [(0.2e-3, -0.5e-3), (-0.5e-3, 0.2e-3)])
def test_hold_takes_the_worst(tmp_path, offsets):
    print("HLD off by unequal amounts at two openings, in both orders")
    time, fol, rcn, hold = follower_frames([0.0, 1e-6, -1e-6], [40e-9, 40e-9, 40e-9])
    phase_frame = (time // LONG_FRAME).astype(int)
    hld = fol + np.where(phase_frame == 1, offsets[0], np.where(phase_frame == 2, offsets[1], 0.0))
    path = tmp_path / "follower_settle.txt"
    table = np.column_stack([time, fol, rcn, hold, hld])
    np.savetxt(path, table, fmt="%.10e", header="time fol rcn hold hld", comments=" ")
    worst = loop.measure_follower(str(path), [("rising", 1), ("falling", 2)], 900e-9, early=75e-9)
    assert worst["hold_settle_mv"] == pytest.approx(0.5, abs=0.005)
    assert worst["follower_settle_mv"] < 0.01


def test_hold_without_hld_column_fails(tmp_path, monkeypatch):
    print("HLD asked for from a record without it")
    time, fol, rcn, hold = follower_frames([0.0, 1.0], [40e-9, 40e-9])
    write_follower(tmp_path / "follower_settle.txt", time, fol, rcn, hold)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert loop.main(["follower", "follower_settle.txt", "--step", "rising=1", "--early-ns", "75"]) != 0


@pytest.mark.parametrize("name", ["ragged_follower.txt", "no_rcn_follower.txt",
                                  "missing_follower.txt"])
def test_bad_follower_input_fails(name, monkeypatch):
    print(f"follower error from {name}")
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES))
    assert loop.main(["follower", name, "--step", "rising=1"]) != 0


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    print("margin command on a good sweep")
    frequency = sweep()
    write_loop(tmp_path / "good.txt", frequency, two_pole(frequency, 1e4, 1e3, 1e7))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert loop.main(["margin", "good.txt"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert any(line.startswith("phase_margin_deg = 51.") for line in lines)
