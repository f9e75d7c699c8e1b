"""Code error, tau-to-word and the power average."""

import math

import numpy as np
import pytest

from redac import arith, power, top, trim

LSB = 1.0 / 1023


def line(code, offset_lsb=0.0):
    return 0.25 + (code + offset_lsb) * LSB


def test_code_error_known_answer():
    print("checking a point 1.5 LSB above the endpoint line")
    points = [(0, line(0)), (1023, line(1023)), (433, line(433, 1.5))]
    assert trim.line_error(points) == pytest.approx(1.5, abs=1e-9)


def test_code_error_below_the_line_counts_the_same():
    points = [(0, line(0)), (1023, line(1023)), (300, line(300, -0.75))]
    assert trim.line_error(points) == pytest.approx(0.75, abs=1e-9)


def test_code_error_uses_the_measured_step():
    print("checking that the LSB comes from the endpoints, not from a nominal volt")
    points = [(0, 0.25), (1023, 0.25 + 2.0), (512, 0.25 + 2.0 * 512 / 1023)]
    assert trim.line_error(points) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("first, second", [(0.7, 1.3), (1.3, 0.7)])
def test_code_error_picks_the_worst_in_either_order(first, second):
    points = [(0, line(0)), (1023, line(1023)), (200, line(200, first)), (208, line(208, -second))]
    assert trim.line_error(points) == pytest.approx(max(first, second), abs=1e-9)


def test_code_error_refuses_a_falling_line():
    with pytest.raises(ValueError):
        trim.line_error([(0, 1.25), (1023, 0.25), (500, 0.75)])


@pytest.mark.parametrize("points", [
    [(0, 0.25), (500, 0.75)],
    [(1023, 1.25), (500, 0.75)],
    [(0, 0.25), (1023, 1.25), (500, float("nan"))],
    [(0, 0.25), (1023, 1.25), ("five", 0.7)],
])
def test_code_error_refuses_missing_or_garbled_readings(points):
    with pytest.raises(ValueError):
        trim.line_error(points)


def test_word_from_tau_known_answers():
    print("checking the word at the plan's typical, slow and fast tau")
    for word in (64, 260, 420):
        q = (4096 + 3 * word) / 8192
        assert arith.word_from_tau(-100e-9 / math.log(q)) == word
    assert arith.word_from_tau(2 * 192.7e-9) != 260


@pytest.mark.parametrize("tau", [0.0, -193e-9, float("nan"), None])
def test_word_from_tau_refuses_a_bad_tau(tau):
    with pytest.raises(ValueError):
        arith.word_from_tau(tau)


def test_first_weight_follows_the_word():
    assert arith.weights(0)[15] == 512 << arith.FRACTION
    assert arith.weights(8)[15] == 509 << arith.FRACTION


def test_columns_refuse_missing_and_garbled_files(tmp_path):
    with pytest.raises(SystemExit):
        top.columns(tmp_path / "absent.txt", ["fol"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 0.25\n1e-9 abc\n")
    with pytest.raises(SystemExit):
        top.columns(garbled, ["fol"])
    short = tmp_path / "short.txt"
    short.write_text("\n".join(f"{index}e-9 0.25" for index in range(20)))
    with pytest.raises(SystemExit):
        top.columns(short, ["fol", "vout"])


def test_average_power_known_answer():
    time = np.linspace(0, 1e-6, 1001)
    current = np.where(time < 0.5e-6, 10e-6, 20e-6)
    assert power.average_power(time, current, 3.3, 0.0, 1e-6) == pytest.approx(49.5, rel=1e-3)
    assert power.average_power(time, current, 3.3, 0.6e-6, 1e-6) == pytest.approx(66.0, rel=1e-3)


def test_average_power_refuses_a_window_outside_the_run():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(ValueError):
        power.average_power(time, np.ones_like(time), 3.3, 0.5e-6, 2e-6)
