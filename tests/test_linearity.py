"""INL, DNL and SNDR measurement tests"""

import math
from pathlib import Path

import numpy as np
import pytest

from redac import linearity, model, modelsim, parameters, top

CASES = Path(__file__).parent / "cases"
LSB = 0.98 / 1023


def ramp(moved=()):
    """An ideal ramp from 0.25 V with some codes moved by a fraction of an LSB."""
    levels = 0.25 + LSB * np.arange(1024)
    for code, fraction in moved:
        levels[code] += fraction * LSB
    return levels


def quantised_sine(samples=4096, cycles=41):
    return np.round(511.5 + 511.5 * np.sin(2 * np.pi * cycles * np.arange(samples) / samples))


def test_ramp_with_one_code_moved():
    print("checking INL and DNL of a ramp with code 500 moved by 0.3 LSB")
    assert linearity.inl(ramp([(500, 0.3)])) == pytest.approx((0.3, 500), abs=1e-9)
    assert linearity.dnl(ramp([(500, 0.3)])) == pytest.approx((0.3, 500), abs=1e-9)
    assert linearity.inl(ramp([(500, -0.3)])) == pytest.approx((0.3, 500), abs=1e-9)
    assert linearity.inl(ramp())[0] == pytest.approx(0.0, abs=1e-9)


def test_endpoint_fit_removes_offset_and_gain():
    levels = 0.1 + 1.7 * ramp([(200, 0.45)])
    assert linearity.inl(levels) == pytest.approx((0.45, 200), abs=1e-9)


@pytest.mark.parametrize("moved, expected", [
    ([(300, 0.25), (700, -0.4)], (0.4, 700)),
    ([(300, -0.4), (700, 0.25)], (0.4, 300)),
])
def test_inl_picks_the_worst_in_either_order(moved, expected):
    assert linearity.inl(ramp(moved)) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("moved, expected", [
    ([(500, 0.3), (501, 0.1)], (0.3, 500)),
    ([(500, 0.1), (501, 0.3)], (0.3, 502)),
])
def test_dnl_picks_the_worst_in_either_order(moved, expected):
    print(f"checking DNL with codes moved by {moved}")
    assert linearity.dnl(ramp(moved)) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("levels", [
    [0.25] * 1023,
    list(ramp()[:-1]) + [float("nan")],
    ["0.25"] * 1023 + ["abc"],
    np.full(1024, 0.25),
    ramp()[::-1],
    np.stack([ramp(), ramp()]),
    None,
])
def test_linearity_refuses_missing_and_garbled_levels(levels):
    with pytest.raises(linearity.MeasurementError):
        linearity.inl(levels)
    with pytest.raises(linearity.MeasurementError):
        linearity.dnl(levels)


def test_sndr_of_an_ideal_quantiser():
    value = linearity.sndr(quantised_sine())
    print(f"ideal 10-bit quantiser: {value:.3f} dB")
    assert value == pytest.approx(6.02 * 10 + 1.76, abs=0.3)


def test_sndr_with_known_distortion():
    print("checking SNDR of a sine with second and third harmonics of known size")
    phase = 2 * np.pi * 41 * np.arange(4096) / 4096
    samples = np.sin(phase) + 0.5e-3 * np.sin(2 * phase) + 1e-3 * np.cos(3 * phase) + 0.3
    assert linearity.sndr(samples) == pytest.approx(-10 * math.log10(1.25e-6), abs=0.01)


def test_sndr_with_known_noise_and_distortion():
    phase = 2 * np.pi * 41 * np.arange(4096) / 4096
    noise = np.random.default_rng(7).normal(0, 1e-3, 4096)
    samples = np.sin(phase) + 1e-3 * np.sin(3 * phase) + noise
    expected = 10 * math.log10(0.5 / (0.5e-6 + 1e-6))
    assert linearity.sndr(samples) == pytest.approx(expected, abs=0.2)


def test_tone_off_its_bin_reads_lower():
    print("checking that a tone of 41.5 cycles and the 5.005 kHz tone read lower than the coherent one")
    coherent = linearity.sndr(quantised_sine())
    index = np.arange(4096)
    half = np.round(511.5 + 511.5 * np.sin(2 * np.pi * 41.5 * index / 4096))
    near = np.round(511.5 + 511.5 * np.sin(2 * np.pi * 5005 * index / 500e3))
    assert linearity.sndr(half) < coherent - 20
    assert linearity.sndr(near) < 55.0


@pytest.mark.parametrize("cycles", [40, 41.0, 0, 2048, -41, "41"])
def test_sndr_refuses_a_tone_that_is_not_coherent(cycles):
    with pytest.raises(linearity.MeasurementError):
        linearity.sndr(quantised_sine(), cycles)


@pytest.mark.parametrize("samples", [
    quantised_sine()[:-1],
    np.append(quantised_sine()[:-1], np.nan),
    quantised_sine()[:32],
    ["x"] * 4096,
    np.zeros(4096),
])
def test_sndr_refuses_missing_and_garbled_samples(samples):
    with pytest.raises(linearity.MeasurementError):
        linearity.sndr(samples)


@pytest.mark.parametrize("figures, expected", [
    ({"a": 0.4, "b": -0.7}, ("b", -0.7)),
    ({"a": -0.7, "b": 0.4}, ("a", -0.7)),
])
def test_worst_in_either_order(figures, expected):
    assert linearity.worst(figures) == expected


@pytest.mark.parametrize("figures", [{}, {"a": float("nan")}, {"a": 0.3, "b": None}])
def test_worst_refuses_missing_figures(figures):
    with pytest.raises(linearity.MeasurementError):
        linearity.worst(figures)


@pytest.mark.parametrize("low, high", [(0.3, 0.8), (0.8, 0.3)])
def test_model_summary_takes_dnl_at_27_c_only(low, high):
    print("checking that dnl_lsb is the worst of the 27 C points and dnl_temp_lsb of all nine")
    points = [(temperature, avdd) for temperature in (-40, 27, 105) for avdd in (3.0, 3.3, 3.6)]
    dnl = {point: 0.1 for point in points}
    dnl[(27, 3.0)], dnl[(27, 3.6)], dnl[(105, 3.0)] = low, high, 1.2
    inl = {point: 0.5 for point in points}
    inl[(-40, 3.6)] = 2.5
    figures = model.summary(inl, dnl)
    assert figures == {"inl_lsb": 2.5, "dnl_lsb": 0.8, "dnl_temp_lsb": 1.2}


def test_point_names():
    assert [model.point_name(point) for point in [(-40, 3.0), (27, 3.3), (105, 3.6)]] == ["m40c_3v0", "27c_3v3", "105c_3v6"]


def test_model_bench_trims_at_27_c_and_holds_the_word(tmp_path, capsys):
    print("running the model bench on the ideal model with tau drifting 0.3% at -40 and 105 C, two seeds")
    ideal = parameters.read(CASES / "model" / "ideal.params")
    measured = []

    def measure(environment, temperature, avdd, parts="all"):
        measured.append((temperature, avdd))
        drift = 1 + 0.003 * (temperature != 27) + 0.0005 * (avdd - 3.3)
        return dict(ideal, tau_high=ideal["tau_high"] * drift, tau_low=ideal["tau_low"] * drift, noise_comparator=0.15e-3)

    environment = top.Environment(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, 3.3, 1.2)
    words, figures = model.run(environment, measure, parameters.write, modelsim.Model(tmp_path), workers=1, seeds=(1, 2))
    printed = capsys.readouterr().out
    assert len(measured) == 9 and set(measured) == {(t, v) for t in (-40, 27, 105) for v in (3.0, 3.3, 3.6)}
    assert set(words) == {1, 2}
    assert words[2] == modelsim.Model(tmp_path / "again").search(tmp_path / "model_27c_3v3.params", 2)[0]
    assert "seed_1_word = " in printed and "seed_2_word = " in printed
    assert f"word_{words[1]}_m40c_3v0_inl_lsb = " in printed and f"word_{words[1]}_105c_3v6_dnl_lsb = " in printed
    assert figures["inl_lsb"] > 1.0 > figures["dnl_lsb"]
    assert figures["dnl_temp_lsb"] > figures["dnl_lsb"]
    assert 58 < figures["sndr_db"] <= figures["sndr_silent_db"]


@pytest.mark.parametrize("sndr, expected", [({261: 57.0, 262: 58.5}, 261), ({261: 58.5, 262: 57.0}, 262)])
def test_model_bench_takes_the_lowest_sndr_of_the_words(sndr, expected):
    assert linearity.worst(sndr, key=lambda value: -value) == (expected, 57.0)


def test_silent_model_keeps_no_state_between_frames(tmp_path):
    print("converting a sine and a ramp on the model without noise, with the follower's lag and RCN's bends on")
    values = dict(parameters.read(CASES / "model" / "ideal.params"), follower_tau=12.5e-9, cap_coefficient=-0.0045,
                  end_step_high=-6.6e-3, end_step_low=-6.7e-3, hold_pedestal=-0.15e-3, hold_pedestal_slope=0.09e-3,
                  follower_offset=1.8e-3, buffer_offset=-0.78e-3)
    path = tmp_path / "silent.params"
    parameters.write(path, values)
    simulator = modelsim.Model(tmp_path)
    levels = simulator.transfer(path, 261)
    samples = simulator.sine(path, 261)
    looked_up = [levels[code] for code in modelsim.sine_codes()]
    assert max(abs(sample - level) for sample, level in zip(samples, looked_up)) < 1e-9


def test_model_bench_stops_when_a_point_cannot_be_measured(tmp_path):
    def measure(environment, temperature, avdd, parts="all"):
        raise SystemExit(f"error: block parameters at {temperature} C and {avdd} V: no comparator trip point")

    environment = top.Environment(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, 3.3, 1.2)
    with pytest.raises(SystemExit):
        model.run(environment, measure, parameters.write, modelsim.Model(tmp_path), workers=1)


def measure_by_point(environment, temperature, avdd, parts="all"):
    """A stand-in for the block decks that worker processes can call: tau rises with temperature."""
    ideal = parameters.read(CASES / "model" / "ideal.params")
    return dict(ideal, tau_high=ideal["tau_high"] * (1 + 1e-4 * temperature),
                comparator_offset=1e-3 if parts == "all" else 0.0)


def measure_failing_at_105(environment, temperature, avdd, parts="all"):
    if temperature == 105:
        raise SystemExit(f"error: block parameters at {temperature} C and {avdd} V: no comparator trip point")
    return measure_by_point(environment, temperature, avdd, parts)


def test_model_points_in_worker_processes_keep_their_order(tmp_path):
    print("measuring the nine points in three worker processes")
    environment = top.Environment(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, 3.3, 1.2)
    files = model.measure_points(environment, measure_by_point, parameters.write, workers=3)
    assert set(files) == {(t, v) for t in (-40, 27, 105) for v in (3.0, 3.3, 3.6)}
    ideal = parameters.read(CASES / "model" / "ideal.params")
    for (temperature, avdd), path in files.items():
        found = parameters.read(path)
        assert found["tau_high"] == pytest.approx(ideal["tau_high"] * (1 + 1e-4 * temperature), rel=1e-6)
        assert (found["comparator_offset"] == 1e-3) == ((temperature, avdd) == (27, 3.3))


def test_model_points_stop_when_a_worker_cannot_measure(tmp_path):
    environment = top.Environment(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, 3.3, 1.2)
    with pytest.raises(SystemExit, match="at 105 C"):
        model.measure_points(environment, measure_failing_at_105, parameters.write, workers=3)
