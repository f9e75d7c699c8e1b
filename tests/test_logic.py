"""Figures and reference digits of the logic bench"""

import pytest

from redac import arith, logic


def test_figures_known_answer():
    text = "running\nfailures = 3\nframes = 4242\nunknown_outputs = 0\n"
    assert logic.figures(text, ["failures", "unknown_outputs"]) == {"failures": 3, "unknown_outputs": 0}


@pytest.mark.parametrize("text", [
    "frames = 10\n",
    "failures = 1\nfailures = 0\n",
    "failures = three\n",
    "failures = 1.5\n",
])
def test_figures_refuse_missing_repeated_or_garbled_lines(text):
    with pytest.raises(ValueError):
        logic.figures(text, ["failures"])


def test_digits_put_d0_in_bit_0():
    print("checking the order of the digits in the reference word")
    assert logic.digits_word([1] + [0] * 14 + [1]) == 0x8001
    assert logic.digits_word([0, 1] + [0] * 14) == 0x0002


def test_reference_lines_follow_the_arithmetic():
    lines = list(logic.reference_lines([261]))
    assert len(lines) == 1024
    assert lines[0] == "261 0 0000 0000"
    word, code, normal, withheld = lines[1023].split()
    assert (int(word), int(code)) == (261, 1023)
    assert int(normal, 16) == logic.digits_word(arith.convert(1023, 261)[0])
    assert int(withheld, 16) == logic.digits_word(arith.convert(1023, 261, withhold=True)[0])
    assert int(withheld, 16) >> 15 == 0
    assert int(normal, 16) >> 15 == 1
