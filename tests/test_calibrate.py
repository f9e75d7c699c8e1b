"""Trim procedure tests, on ideal arithmetic and on the real-number model"""

import math
from pathlib import Path

import pytest

from redac import arith, calibrate, linearity, modelsim, parameters, trim

CASES = Path(__file__).parent / "cases"
IDEAL = CASES / "model" / "ideal.params"


def tau_of(word):
    """The tau whose exact trim word (possibly fractional) is the one given."""
    return -arith.PERIOD / math.log((4096 + 3 * word) / 8192)


class IdealTester:
    """An ideal RC network and comparator that answer the procedure as the logic would."""

    def __init__(self, tau, offset=0.0):
        self.q = math.exp(-arith.PERIOD / tau)
        self.offset = offset
        self.word = None
        self.trials = []

    def set_trim(self, word):
        self.word = word

    def difference(self, code):
        withheld = arith.voltage(arith.convert(code, self.word, withhold=True)[0], self.q)
        normal = arith.voltage(arith.convert(code, self.word)[0], self.q)
        return withheld - normal

    def calibration(self, code, chop, order):
        assert code == arith.calibration_code(self.word), "the code must come from the logic's arithmetic"
        self.trials.append((self.word, code, chop, order))
        held_minus_live = self.difference(code) if order == 0 else -self.difference(code)
        return int(held_minus_live + (-self.offset if chop else self.offset) > 0)


def crossing(tester):
    """The last word at which the withheld form still lies above the normal one, by trying every word."""
    signs = []
    for word in range(512):
        tester.set_trim(word)
        signs.append(tester.difference(arith.calibration_code(word)) > 0)
    return max(word for word, sign in enumerate(signs) if sign)


@pytest.mark.parametrize("decision, order, expected", [(1, 0, True), (0, 0, False), (1, 1, False), (0, 1, True)])
def test_decision_sense(decision, order, expected):
    assert calibrate.too_small(decision, order) is expected


@pytest.mark.parametrize("decision, order", [(2, 0), (None, 1), (1, -1)])
def test_decision_sense_refuses_a_garbled_bit(decision, order):
    with pytest.raises(ValueError):
        calibrate.too_small(decision, order)


@pytest.mark.parametrize("word", [64.3, 261.2, 420.4])
def test_search_on_ideal_arithmetic(word):
    print(f"searching an ideal network whose exact word is {word}")
    tester = IdealTester(tau_of(word))
    found, words = calibrate.search(tester, report=lambda line: None)
    assert words == [crossing(IdealTester(tau_of(word)))] * 4
    assert found == math.floor(word)
    assert len(tester.trials) == 36
    assert [trial[2:] for trial in tester.trials[::9]] == list(calibrate.PASSES)


@pytest.mark.parametrize("offset", [2e-3, -2e-3])
def test_chopping_cancels_the_comparator_offset(offset):
    print(f"searching with a comparator offset of {offset * 1e3:+.0f} mV")
    found, words = calibrate.search(IdealTester(tau_of(261.2), offset), report=lambda line: None)
    assert max(words) - min(words) > 4
    assert abs(found - 261) <= 1


def test_search_reports_every_trial():
    lines = []
    calibrate.search(IdealTester(tau_of(261.2)), report=lines.append)
    trials = [line for line in lines if line.startswith("trial")]
    assert len(trials) == 36
    assert "word 256" in trials[0] and f"code {arith.calibration_code(256):4d}" in trials[0]


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    return modelsim.Model(tmp_path_factory.mktemp("model"))


def parameters_at(folder, word):
    values = parameters.read(IDEAL)
    values["tau_high"] = values["tau_low"] = tau_of(word)
    path = folder / f"word_{word}.params"
    parameters.write(path, values)
    return path


def test_search_on_the_ideal_model_finds_the_word_of_tau(model):
    tau = parameters.read(IDEAL)["tau_high"]
    print(f"searching the ideal model, tau {tau * 1e9:.1f} ns")
    word, words = model.search(IDEAL)
    assert word == arith.word_from_tau(tau)
    assert words == [word] * 4


@pytest.mark.parametrize("word", [64, 261, 420])
def test_search_on_the_model_moves_one_step_with_tau(model, tmp_path, word):
    print(f"sweeping tau across trim word {word} on the ideal model")
    found = {}
    for exact in (word - 0.25, word + 0.25, word + 0.75):
        found[exact], _ = model.search(parameters_at(tmp_path, exact))
        dnl, _ = linearity.dnl(model.transfer(parameters_at(tmp_path, exact), found[exact]))
        print(f"exact word {exact}: found {found[exact]}, DNL {dnl:.3f} LSB")
        assert dnl <= 0.9
    assert found[word - 0.25] == word - 1
    assert found[word + 0.25] == found[word + 0.75] == word


def test_garbled_parameters_stop_the_model(model):
    with pytest.raises(modelsim.ModelError):
        model.search(CASES / "calibrate" / "garbled.params")


def test_missing_parameters_stop_the_model(model, tmp_path):
    with pytest.raises(modelsim.ModelError):
        model.search(tmp_path / "absent.params")


def test_missing_model_source_fails(tmp_path):
    with pytest.raises(modelsim.ModelError):
        modelsim.Model(tmp_path, sources=[tmp_path / "absent.sv"]).search(IDEAL)


def test_silent_turns_every_noise_off():
    values = dict(parameters.read(IDEAL), noise_rcn=3e-5, noise_comparator=1e-4, tau_high=190e-9)
    quiet = modelsim.silent(values)
    assert all(quiet[name] == 0.0 for name in modelsim.NOISE) and quiet["tau_high"] == 190e-9
    assert set(modelsim.NOISE) <= set(parameters.NAMES)


def test_trim_bench_tells_a_mismatch_sample_from_the_nominal_part():
    sample = (CASES / "trim" / "mismatch_header.spice").read_text()
    nominal = (CASES / "trim" / "nominal_header.spice").read_text()
    assert trim.is_sample(sample) and not trim.is_sample(nominal)
    assert not trim.is_sample(trim.nominal_header(sample))


@pytest.mark.parametrize("model_levels, transistor_levels", [((0.7000, 0.7010), (0.7004, 0.7012)),
                                                              ((0.7010, 0.7000), (0.7012, 0.7004))])
def test_model_error_takes_the_worst_form_in_either_order(model_levels, transistor_levels):
    assert trim.model_error(model_levels, transistor_levels) == pytest.approx(0.4e-3 / arith.LSB, rel=1e-6)


@pytest.mark.parametrize("model_levels, transistor_levels", [((0.7,), (0.7, 0.7)), ((0.7, float("nan")), (0.7, 0.7)),
                                                              ((0.7, 0.7, 0.7), (0.7, 0.7, 0.7))])
def test_model_error_refuses_missing_levels(model_levels, transistor_levels):
    with pytest.raises(ValueError):
        trim.model_error(model_levels, transistor_levels)
