"""Code error, frame readings and pair decisions of the convert bench"""

import numpy as np
import pytest

from redac import arith, convert, top
from redac.top import FRAME, PERIOD, frame_start

LSB = 1.0 / 1023
DVDD = 1.2


def line(code, offset_lsb=0.0):
    return 0.25 + (code + offset_lsb) * LSB


def test_code_error_known_answer():
    print("checking a point 1.5 LSB above the endpoint line")
    points = [(0, line(0)), (1023, line(1023)), (433, line(433, 1.5))]
    assert convert.line_error(points) == pytest.approx(1.5, abs=1e-9)


def test_code_error_below_the_line_counts_the_same():
    points = [(0, line(0)), (1023, line(1023)), (300, line(300, -0.75))]
    assert convert.line_error(points) == pytest.approx(0.75, abs=1e-9)


def test_code_error_uses_the_measured_step():
    print("checking that the LSB comes from the endpoints, not from a nominal volt")
    points = [(0, 0.25), (1023, 0.25 + 2.0), (512, 0.25 + 2.0 * 512 / 1023)]
    assert convert.line_error(points) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("first, second", [(0.7, 1.3), (1.3, 0.7)])
def test_code_error_picks_the_worst_in_either_order(first, second):
    points = [(0, line(0)), (1023, line(1023)), (200, line(200, first)), (208, line(208, -second))]
    assert convert.line_error(points) == pytest.approx(max(first, second), abs=1e-9)


def test_code_error_refuses_a_falling_line():
    with pytest.raises(ValueError):
        convert.line_error([(0, 1.25), (1023, 0.25), (500, 0.75)])


@pytest.mark.parametrize("points", [
    [(0, 0.25), (500, 0.75)],
    [(1023, 1.25), (500, 0.75)],
    [(0, 0.25), (1023, 1.25), (500, float("nan"))],
    [(0, 0.25), (1023, 1.25), ("five", 0.7)],
    [(0, 0.25), (1023, 1.25), (1024, 1.26)],
])
def test_code_error_refuses_missing_or_garbled_readings(points):
    with pytest.raises(ValueError):
        convert.line_error(points)


def frames_record(frames=12):
    """FOL settles to 0.25 + 10 mV n in the last three clocks of frame n, and VOUT holds that level through frame n + 1."""
    time = np.arange(0, frame_start(frames), 1e-9)
    index = np.floor((time - frame_start(0)) / FRAME)
    inside = time - frame_start(0) - index * FRAME
    fol = np.where(inside > 17 * PERIOD, 0.25 + 0.01 * index, 0.9)
    vout = 0.25 + 0.01 * (index - 1)
    return time, {"fol": fol, "vout": vout}


def test_readings_take_each_frame_at_its_end():
    print("checking that FOL is read late in the frame that drove it and VOUT in the frame after")
    fol, vout = top.readings(*frames_record())
    for frame in (2, 5, 10):
        assert fol(frame) == pytest.approx(0.25 + 0.01 * frame, abs=1e-9)
        assert vout(frame) == pytest.approx(0.25 + 0.01 * frame, abs=1e-9)


def test_readings_refuse_a_record_that_ends_early():
    fol, vout = top.readings(*frames_record(frames=9))
    with pytest.raises(SystemExit):
        vout(8)
    with pytest.raises(SystemExit):
        fol(10)


def test_levels_follow_the_schedule():
    print("checking which code each drive frame carries")
    code, frames = convert.schedule(261)
    at_fol, at_vout = convert.levels(lambda frame: frame, lambda frame: -frame, code)
    assert dict((frame, level_code) for level_code, frame in at_fol) == {
        2: code, 3: code, 4: 308, 5: 300, 6: 300, 7: 308, 8: 0, 9: 1023, 10: 300}
    assert at_vout == [(0, -8), (1023, -9), (300, -10)]
    for level_code, frame in at_fol:
        assert frames[frame - 1].code == level_code


def test_schedule_compares_the_pair_in_both_chop_states():
    code, frames = convert.schedule(261)
    assert frames[1].calibrate and frames[1].code == frames[2].code == code and not frames[2].calibrate
    assert frames[3].calibrate and frames[3].code > frames[4].code and frames[5].chop == 0
    assert frames[5].calibrate and frames[5].code < frames[6].code and frames[7].chop == 1
    assert all(not frame.calibrate for frame in frames[7:])


def decision_record(first, second, done=(1, 1)):
    """DONE and DECISION as the logic holds them for the frame after each of the two compares."""
    time = np.arange(0, frame_start(10), 1e-9)
    decision = np.zeros_like(time)
    finished = np.zeros_like(time)
    for frame, bit, flag in ((6, first, done[0]), (8, second, done[1])):
        window = (time >= frame_start(frame) + 5e-9) & (time < frame_start(frame + 1) + 5e-9)
        decision[window] = bit * DVDD
        finished[window] = flag * DVDD
    return time, {"decision": decision, "done": finished}


def test_decisions_known_answer():
    found = convert.decisions(*decision_record(1, 0), DVDD)
    assert [(frame, done, decision) for frame, done, decision, _ in found] == [(6, 1, 1), (8, 1, 0)]
    assert convert.decision_errors(found) == 0


@pytest.mark.parametrize("first, second, done, errors", [
    (0, 1, (1, 1), 2),
    (1, 1, (1, 1), 1),
    (0, 0, (1, 1), 1),
    (1, 0, (0, 1), 1),
    (1, 0, (1, 0), 1),
])
def test_decisions_count_swapped_and_missing_compares(first, second, done, errors):
    found = convert.decisions(*decision_record(first, second, done), DVDD)
    assert convert.decision_errors(found) == errors


def test_decisions_refuse_a_record_that_ends_early():
    time, waves = decision_record(1, 0)
    keep = time < frame_start(7)
    with pytest.raises(SystemExit):
        convert.decisions(time[keep], {name: wave[keep] for name, wave in waves.items()}, DVDD)


def test_model_vout_error_known_answer():
    print("checking a model 0.4 LSB above the transistors at code 300")
    lsb = arith.LSB
    transistors = [(0, 0.2500), (1023, 1.2500), (300, 0.5500)]
    model = [(0, 0.2500), (1023, 1.2500), (300, 0.5500 + 0.4 * lsb)]
    assert convert.model_vout_error(model, transistors) == (pytest.approx(0.4, abs=1e-9), 300)


@pytest.mark.parametrize("first, second, code", [(0.3, -0.45, 1023), (-0.45, 0.3, 0)])
def test_model_vout_error_picks_the_worst_code_in_either_order(first, second, code):
    lsb = arith.LSB
    transistors = [(0, 0.25), (1023, 1.25), (300, 0.55)]
    model = [(0, 0.25 + first * lsb), (1023, 1.25 + second * lsb), (300, 0.55)]
    assert convert.model_vout_error(model, transistors) == (pytest.approx(0.45, abs=1e-9), code)


@pytest.mark.parametrize("model, transistors", [
    ([(0, 0.25), (1023, 1.25)], [(0, 0.25), (1023, 1.25), (300, 0.55)]),
    ([(0, 0.25), (300, 0.55), (1023, 1.25)], [(0, 0.25), (1023, 1.25), (300, 0.55)]),
    ([(0, 0.25), (1023, float("nan")), (300, 0.55)], [(0, 0.25), (1023, 1.25), (300, 0.55)]),
    ([], []),
])
def test_model_vout_error_refuses_missing_or_garbled_levels(model, transistors):
    with pytest.raises(ValueError):
        convert.model_vout_error(model, transistors)
