"""Trim procedure tests, on ideal arithmetic and on the real-number model"""

import math
import random
from pathlib import Path

import pytest

from redac import arith, calibrate, linearity, model as model_bench, modelsim, parameters, trim

CASES = Path(__file__).parent / "cases"
IDEAL = CASES / "model" / "ideal.params"


def tau_of(word):
    """The tau whose exact trim word (possibly fractional) is the one given."""
    return -arith.PERIOD / math.log((4096 + 3 * word) / 8192)


class IdealTester:
    """An ideal RC network and comparator that answer the procedure as the logic would.

    The first frame holds the code in the form that ORDER names, and the second converts the live code
    in the other form.
    """

    def __init__(self, tau, offset=0.0, noise=0.0, seed=1):
        self.q = math.exp(-arith.PERIOD / tau)
        self.offset = offset
        self.noise = noise
        self.random = random.Random(seed)
        self.word = None
        self.trials = []

    def set_trim(self, word):
        self.word = word

    def level(self, code, withhold):
        return arith.voltage(arith.convert(code, self.word, withhold=withhold)[0], self.q)

    def difference(self, code):
        return self.level(code, True) - self.level(code, False)

    def calibration(self, code, chop, order, live=None):
        live = code if live is None else live
        self.trials.append((self.word, code, chop, order, live))
        held_minus_live = self.level(code, order == 0) - self.level(live, order == 1)
        sensed = held_minus_live + self.random.gauss(0.0, self.noise) if self.noise else held_minus_live
        return int(sensed + (-self.offset if chop else self.offset) > 0)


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
    """A tester whose V_A - V_B, in word steps, crosses zero at a given null, with seeded Gaussian noise.

    A live code one above the held code lowers held minus live by LSB_STEPS, and below B both forms
    are the same conversion.
    """

    LSB_STEPS = 3

    def __init__(self, null, noise=0.0, offset=0.0, seed=1):
        self.null = null
        self.noise = noise
        self.offset = offset
        self.random = random.Random(seed)
        self.word = None
        self.trials = 0

    def set_trim(self, word):
        self.word = word

    def calibration(self, code, chop, order, live=None):
        live = code if live is None else live
        self.trials += 1
        forms = self.null - self.word if code >= calibrate.first_code_with_top_digit(self.word) else 0.0
        held_minus_live = (forms if order == 0 else -forms) - (live - code) * self.LSB_STEPS
        held_minus_live += self.random.gauss(0.0, self.noise)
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
    _, words, _ = calibrate.search(tester, report=lambda line: None)
    assert len(words) == 16 and tester.trials == calibrate.cycles() == 246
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


# Without noise every pass of one ORDER ends on the same floor, and the shift moves the two ORDER states
# by whole steps either way here, so the mean plus half a step rounds up to the floor plus one whatever
# the null's fraction. The cases below half a step are listed misses.
@pytest.mark.parametrize("fraction", [
    pytest.param(fraction, marks=pytest.mark.xfail(strict=True, reason="without noise the rule stores the floor plus one"))
    if fraction < 0.5 else fraction for fraction in FRACTIONS])
def test_search_without_noise_lands_on_the_nearest_word(fraction):
    null = 261 + fraction
    found, words, _ = calibrate.search(NullTester(null), report=lambda line: None)
    print(f"null {null}: floors {set(words)}, stored {found}, nearest {nearest_of(null)}")
    assert sum(words) == 16 * math.floor(null)
    assert found == nearest_of(null)


def nearest_word(exact):
    """The word whose calibration code leaves the least |V_A - V_B| on an ideal network of the exact word."""
    tester = IdealTester(tau_of(exact))
    gaps = {}
    for word in range(math.floor(exact) - 3, math.floor(exact) + 4):
        tester.set_trim(word)
        gaps[word] = abs(tester.difference(arith.calibration_code(word)))
    return min(gaps, key=gaps.get)


def true_shift(tester, word, offset):
    """The offset in LSB of the live step near the held code of the offset measurement."""
    tester.set_trim(word)
    held = arith.first_code_with_top_digit(word) - calibrate.SHIFT_SPAN
    lsb = (tester.level(held + 31, False) - tester.level(held - 32, False)) / 63
    return offset / lsb


@pytest.mark.parametrize("noise", [0.0, 0.15e-3])
@pytest.mark.parametrize("offset", [0.0, 20e-3, -20e-3])
@pytest.mark.parametrize("exact", [64.3, 261.2, 420.4])
def test_offset_measurement_finds_the_shift_of_each_chop_state(exact, offset, noise):
    tester = IdealTester(tau_of(exact), offset, noise)
    word = round(exact)
    found = calibrate.shifts(tester, word, calibrate.SECOND_SEARCHES, report=lambda line: None)
    expected = {chop: true_shift(tester, word, -offset if chop else offset) for chop in calibrate.CHOPS}
    print(f"exact word {exact}, offset {offset * 1e3:+.0f} mV, noise {noise * 1e3:.2f} mV: measured"
          f" {found[0]:+.3f} and {found[1]:+.3f} LSB, true {expected[0]:+.3f} and {expected[1]:+.3f} LSB")
    assert all(abs(found[chop] - expected[chop]) <= 1 for chop in calibrate.CHOPS)
    assert len(tester.trials) == 2 * (calibrate.SHIFT_BITS + (calibrate.SECOND_SEARCHES - 1) * calibrate.WINDOW_BITS)
    assert all(code < arith.first_code_with_top_digit(word) and live < arith.first_code_with_top_digit(word)
               for _, code, _, _, live in tester.trials)


@pytest.mark.parametrize("decision", [2, None, -1, 0.5])
def test_offset_measurement_refuses_a_garbled_decision(decision):
    class Garbled(IdealTester):
        def calibration(self, code, chop, order, live=None):
            return decision

    with pytest.raises(ValueError):
        calibrate.shifts(Garbled(tau_of(261.2)), 261, 1, report=lambda line: None)


@pytest.mark.parametrize("offset", [40e-3, -40e-3])
def test_offset_beyond_the_measured_range_stops_the_search(offset):
    with pytest.raises(ValueError):
        calibrate.search(IdealTester(tau_of(261.2), offset), report=lambda line: None)


@pytest.mark.parametrize("shift", [40.0, -33.0, 3, None, float("nan")])
def test_passes_refuse_a_garbled_shift(shift):
    with pytest.raises(ValueError):
        calibrate.search_pass(IdealTester(tau_of(261.2)), 0, 0, shift, report=lambda line: None)


@pytest.mark.parametrize("shift", [-20.4, -0.5, 0.0, 0.3, 19.7])
def test_trial_codes_keep_the_live_code_on_digit_15(shift):
    for word in (64, 261, 420):
        code, live = calibrate.trial_codes(word, shift)
        first = arith.first_code_with_top_digit(word)
        assert first <= code < first + 32 - min(0, math.floor(shift)) and live >= first
        assert live - code in (math.floor(shift), math.ceil(shift))
    assert calibrate.trial_codes(261) == (arith.calibration_code(261), arith.calibration_code(261))


# comparator and follower noise of about 0.4 word step at typical
IDEAL_NOISE = 0.15e-3


def searches_with_offset(exact, offset):
    near = nearest_word(exact)
    found = []
    for seed in range(1, 9):
        word, words, shift = calibrate.search(IdealTester(tau_of(exact), offset, IDEAL_NOISE, seed),
                                              report=lambda line: None)
        found.append(word)
        print(f"exact word {exact}, offset {offset * 1e3:+.0f} mV, seed {seed}: floors {min(words)} to"
              f" {max(words)}, shifts {shift[0]:+.3f} and {shift[1]:+.3f} LSB, stored {word}, nearest {near}")
    return near, found


@pytest.mark.parametrize("offset", [20e-3, -20e-3])
@pytest.mark.parametrize("exact", [64.3, 261.2, 420.4])
def test_search_with_an_offset_lands_within_a_step(exact, offset):
    near, found = searches_with_offset(exact, offset)
    assert all(abs(word - near) <= 1 for word in found)


# At 420.4 the calibration codes leave V_A - V_B at +0.16 mV on word 420 and -0.19 mV on 421, so the null
# lies at 420.46 and the mean of the floors plus half a step rounds to 421 for about half of the seeds,
# without an offset too. That case is a listed miss.
@pytest.mark.parametrize("offset", [20e-3, -20e-3])
@pytest.mark.parametrize("exact", [64.3, 261.2, pytest.param(420.4, marks=pytest.mark.xfail(
    strict=True, reason="the null lies half a step between 420 and 421"))])
def test_search_with_an_offset_lands_on_the_nearest_word(exact, offset):
    near, found = searches_with_offset(exact, offset)
    assert sum(word == near for word in found) >= 5


@pytest.mark.parametrize("exact", [64.3, 261.2, 420.4])
def test_search_on_ideal_arithmetic_runs_the_measured_cycles(exact):
    print(f"searching an ideal network whose exact word is {exact}")
    tester = IdealTester(tau_of(exact))
    word, words, _ = calibrate.search(tester, report=lambda line: None)
    assert abs(word - nearest_word(exact)) <= 1
    assert all(abs(floor - math.floor(exact)) <= 3 for floor in words)
    assert len(tester.trials) == calibrate.cycles()
    passes = tester.trials[-len(calibrate.PASSES) * calibrate.BITS:]
    assert [trial[2:4] for trial in passes[::calibrate.BITS]] == list(calibrate.PASSES)


def test_search_reports_every_trial():
    lines = []
    calibrate.search(IdealTester(tau_of(261.2)), report=lines.append)
    trials = [line for line in lines if line.startswith("trial")]
    offsets = [line for line in lines if line.startswith("offset")]
    assert len(trials) == 180 and len(offsets) == 66
    assert "word 256" in offsets[0] and f"held {arith.first_code_with_top_digit(256) - 32:4d}" in offsets[0]
    assert "word 256" in trials[0]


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


@pytest.mark.parametrize("order", [0, 1])
def test_model_cycle_holds_the_code_and_converts_the_live_code(model, tmp_path, order):
    print(f"converting a held code and a live code 10 above it on the ideal model, order {order}")
    word = 261
    code = arith.first_code_with_top_digit(word) - 40
    found = model.cycles(parameters_at(tmp_path, word, 0.0), [dict(word=word, code=code, live=code + 10, order=order),
                                                               dict(word=word, code=code + 10, order=order)])
    shifted, plain = found
    print(f"held {shifted['first']:.6f} V, live {shifted['second']:.6f} V, live code alone {plain['first']:.6f} V")
    assert shifted["second"] - shifted["first"] == pytest.approx(10 * arith.LSB, abs=0.1 * arith.LSB)
    assert shifted["second"] == pytest.approx(plain["first"], abs=0.02 * arith.LSB)
    assert shifted["held"] == pytest.approx(shifted["first"], abs=0.02 * arith.LSB)


class FakeModel:
    """Levels of an ideal converter, V = code LSB, with V_A - V_B of 0.36 mV a word step about a null."""

    def __init__(self, null=261.3, pedestal=0.2e-3, garble=False):
        self.null, self.pedestal, self.garble = null, pedestal, garble
        self.entries = []

    def cycles(self, parameters, entries, seed=1):
        self.entries += entries
        found = []
        for entry in entries:
            live = entry["code"] if entry.get("live") is None else entry["live"]
            gap = 0.36e-3 * (self.null - entry["word"])
            held, other = (gap, 0.0) if entry.get("order", 0) == 0 else (0.0, gap)
            first = entry["code"] * arith.LSB + held
            found.append({"decision": 0, "first": float("nan") if self.garble else first,
                          "second": live * arith.LSB + other, "held": first + self.pedestal})
        return found


@pytest.mark.parametrize("words", [[270, 271], [271, 270], [255, 258]])
def test_nearest_word_widens_until_the_least_gap_is_inside(words):
    fake = FakeModel()
    assert model_bench.nearest_word(fake, Path("bare.params"), words) == 261
    assert all(entry["code"] == calibrate.calibration_code(entry["word"]) for entry in fake.entries)


def test_nearest_word_refuses_missing_levels():
    with pytest.raises(ValueError):
        model_bench.nearest_word(FakeModel(garble=True), Path("bare.params"), [261])


@pytest.mark.parametrize("offset, shift, expected", [
    (16e-3, {0: 16.6, 1: -16.2}, 16.2e-3 - 17 * arith.LSB),
    (-16e-3, {0: -16.2, 1: 16.6}, 16.2e-3 - 17 * arith.LSB),
    (0.0, {0: 0.2, 1: 0.2}, 0.2e-3),
    (0.0, {0: 3.0, 1: 3.0}, 0.2e-3 - 3 * arith.LSB),
    (0.0, {0: -0.4, 1: 3.0}, 0.2e-3 - 3 * arith.LSB),
])
def test_offset_seen_takes_the_shift_of_each_chop_state(offset, shift, expected):
    seen = model_bench.offset_seen(FakeModel(), Path("bare.params"), 261, shift, offset)
    print(f"offset {offset * 1e3:+.1f} mV, shifts {shift}: seen {seen * 1e3:+.4f} mV")
    assert seen == pytest.approx(expected, abs=1e-9)


def test_offset_seen_refuses_missing_levels():
    with pytest.raises(ValueError):
        model_bench.offset_seen(FakeModel(garble=True), Path("bare.params"), 261, {0: 1.0, 1: -1.0}, 1e-3)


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
