"""Trim procedure tests, on ideal arithmetic and on the real-number model"""

import math
import random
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


class NullTester:
    """A tester whose V_A - V_B, in word steps, crosses zero at a given null, with seeded Gaussian noise."""

    def __init__(self, null, noise=0.0, offset=0.0, seed=1):
        self.null = null
        self.noise = noise
        self.offset = offset
        self.random = random.Random(seed)
        self.word = None
        self.trials = 0

    def set_trim(self, word):
        self.word = word

    def calibration(self, code, chop, order):
        self.trials += 1
        difference = self.null - self.word + self.random.gauss(0.0, self.noise)
        held_minus_live = difference if order == 0 else -difference
        return int(held_minus_live + (-self.offset if chop else self.offset) > 0)


def nearest_of(null):
    return math.floor(null + 0.5)


FRACTIONS = [round(0.05 + 0.1 * index, 2) for index in range(10)]


@pytest.mark.parametrize("words, expected", [
    ([261] * 8 + [262] * 8, 262),
    ([260] * 9 + [261] * 7, 261),
    ([260] * 4 + [261] * 8 + [262] * 4, 262),
    ([88] * 16, 89),
    ([0] * 16, 1),
    ([511] * 16, 511),
])
def test_nearest_adds_half_a_step_and_rounds_halves_up(words, expected):
    assert calibrate.nearest(words) == expected
    assert calibrate.nearest(list(reversed(words))) == expected


@pytest.mark.parametrize("words", [[], [261, 512], [261, -1], [261, 261.5], [261, None]])
def test_nearest_refuses_missing_or_garbled_words(words):
    with pytest.raises(ValueError):
        calibrate.nearest(words)


def test_sixteen_passes_cover_each_state_four_times():
    tester = NullTester(261.3)
    _, words = calibrate.search(tester, report=lambda line: None)
    assert len(words) == 16 and tester.trials == 16 * calibrate.BITS
    assert all(calibrate.PASSES.count(state) == 4 for state in calibrate.STATES)


def test_search_with_noise_lands_on_the_nearest_word():
    found = {}
    for fraction in (0.1, 0.25, 0.45, 0.55, 0.75, 0.9):
        null = 261 + fraction
        found[fraction] = [calibrate.search(NullTester(null, 0.4, seed=seed), report=lambda line: None)[0]
                           for seed in range(1, 9)]
        print(f"null {null}, noise 0.4 step rms: stored {found[fraction]}, nearest {nearest_of(null)}")
    for fraction, words in found.items():
        assert all(abs(word - nearest_of(261 + fraction)) <= 1 for word in words)
        if abs(fraction - 0.5) > 0.2:
            assert words == [nearest_of(261 + fraction)] * 8
    hits = sum(word == nearest_of(261 + fraction) for fraction, words in found.items() for word in words)
    assert hits >= 0.75 * 6 * 8


# Without noise every pass ends on the same floor, so the mean plus half a step rounds up to the floor
# plus one whatever the null's fraction. The cases below half a step are listed misses.
@pytest.mark.parametrize("fraction", [
    pytest.param(fraction, marks=pytest.mark.xfail(strict=True, reason="without noise the rule stores the floor plus one"))
    if fraction < 0.5 else fraction for fraction in FRACTIONS])
def test_search_without_noise_lands_on_the_nearest_word(fraction):
    null = 261 + fraction
    found, words = calibrate.search(NullTester(null), report=lambda line: None)
    print(f"null {null}: floors {set(words)}, stored {found}, nearest {nearest_of(null)}")
    assert words == [math.floor(null)] * 16
    assert found == nearest_of(null)


@pytest.mark.parametrize("word", [64.3, 261.2, 420.4])
def test_passes_on_ideal_arithmetic_end_on_the_floor(word):
    print(f"searching an ideal network whose exact word is {word}")
    tester = IdealTester(tau_of(word))
    _, words = calibrate.search(tester, report=lambda line: None)
    assert words == [crossing(IdealTester(tau_of(word)))] * 16 == [math.floor(word)] * 16
    assert len(tester.trials) == 144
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
    assert len(trials) == 144
    assert "word 256" in trials[0] and f"code {arith.calibration_code(256):4d}" in trials[0]


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    return modelsim.Model(tmp_path_factory.mktemp("model"))


# comparator noise of about 0.4 word step at typical, so that the passes spread about the null
COMPARATOR_NOISE = 0.15e-3


def parameters_at(folder, word, noise=COMPARATOR_NOISE):
    values = parameters.read(IDEAL)
    values["tau_high"] = values["tau_low"] = tau_of(word)
    values["noise_comparator"] = noise
    path = folder / f"word_{word}_{'noisy' if noise else 'silent'}.params"
    parameters.write(path, values)
    return path


def test_search_on_the_ideal_model_finds_the_word_of_tau(model, tmp_path):
    tau = parameters.read(IDEAL)["tau_high"]
    print(f"searching the ideal model with a noisy comparator, tau {tau * 1e9:.1f} ns")
    path = tmp_path / "ideal_noisy.params"
    parameters.write(path, dict(parameters.read(IDEAL), noise_comparator=COMPARATOR_NOISE))
    word, words = model.search(path)
    print(f"floors {words}, stored {word}, nearest to exp(-T/tau) {arith.word_from_tau(tau)}")
    assert len(words) == 16 and max(words) - min(words) <= 2
    assert word == arith.word_from_tau(tau)


@pytest.mark.parametrize("word", [64, 261, 420])
def test_search_on_the_model_moves_one_step_with_tau(model, tmp_path, word):
    print(f"sweeping tau across trim word {word} on the ideal model with a noisy comparator")
    found = {}
    for exact in (word - 0.25, word + 0.25, word + 0.75):
        found[exact], _ = model.search(parameters_at(tmp_path, exact))
        dnl, _ = linearity.dnl(model.transfer(parameters_at(tmp_path, exact, 0.0), found[exact]))
        print(f"exact word {exact}: found {found[exact]}, DNL {dnl:.3f} LSB")
        assert dnl <= 0.9
    assert found[word - 0.25] == found[word + 0.25] == word
    assert found[word + 0.75] == word + 1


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
