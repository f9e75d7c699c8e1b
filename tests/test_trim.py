"""Nominal header, tau-to-word, calibration read-out and the power average"""

import math
import os
from pathlib import Path

import numpy as np
import pytest

from redac import arith, power, top, trim

CASES = Path(__file__).parent / "cases" / "trim"


def test_nominal_header_turns_mismatch_off():
    print("checking that every mismatch section becomes the corner's plain one")
    text = trim.nominal_header((CASES / "mismatch_header.spice").read_text())
    assert text == (CASES / "nominal_header.spice").read_text()
    assert "_mismatch" not in text and "mos_tt\n" in text and "res_typ\n" in text


def test_nominal_header_keeps_a_plain_header():
    text = (CASES / "nominal_header.spice").read_text()
    assert trim.nominal_header(text) == text


def test_nominal_header_keeps_the_corner():
    text = (CASES / "mismatch_header.spice").read_text().replace("mos_tt", "mos_ss").replace("res_typ", "res_wcs")
    nominal = trim.nominal_header(text)
    assert "mos_ss\n" in nominal and "res_wcs\n" in nominal and "mos_tt" not in nominal


@pytest.mark.parametrize("case", ["statistical_header.spice", "no_models_header.spice"])
def test_nominal_header_refuses_what_it_cannot_turn_off(case):
    with pytest.raises(ValueError):
        trim.nominal_header((CASES / case).read_text())


def test_calibration_cycle_schedule():
    code, frames = trim.schedule(261)
    assert code == arith.calibration_code(261)
    assert [frame.code for frame in frames] == [0, code, code]
    assert [frame.calibrate for frame in frames] == [0, 1, 0]
    assert frames[1].order == 0


@pytest.mark.parametrize("first, second", [(0.7512, 0.7498), (0.7498, 0.7512)])
def test_va_vb_reads_the_two_forms_in_either_order(first, second):
    levels = {2: first, 3: second, 4: 0.9}
    assert trim.va_vb(levels.get)[2] == pytest.approx(1.4, abs=1e-9)
    assert trim.va_vb(levels.get)[:2] == (first, second)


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


def fake_ngspice(folder, stall_under_xtrtol, stall_always=False):
    """An ngspice stand-in that stalls like the kit's models do at a raised xtrtol."""
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\n"
                      f"if {'true' if stall_always else 'false'} || {{ {'true' if stall_under_xtrtol else 'false'} && grep -q '^set xtrtol=' \"$2\"; }}; then\n"
                      "  echo 'doAnalyses: TRAN:  Timestep too small; time = 6.3796e-08'\n"
                      "  echo 'tran simulation(s) aborted'\n"
                      "else\n"
                      "  echo 'No. of Data Rows : 1000'\n"
                      "fi\n")
    script.chmod(0o755)


def environment(folder):
    return top.Environment(folder / "header.spice", folder / "cells.spice", folder, 3.3, 1.2)


def test_run_repeats_a_stalled_deck_at_trtol_1(tmp_path, monkeypatch, capsys):
    print("checking that a stall under xtrtol is run again without it")
    fake_ngspice(tmp_path, stall_under_xtrtol=True)
    monkeypatch.setenv("PATH", f"{tmp_path}:{os.environ['PATH']}")
    log, _ = top.run(environment(tmp_path), "* deck\nset xtrtol=7\ntran 1n 1u\n")
    assert log.name == "top_trtol1.log"
    assert "xtrtol" not in (tmp_path / "top_trtol1.sp").read_text()
    assert "repeating it at trtol 1" in capsys.readouterr().out


def test_run_keeps_a_deck_that_runs(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, stall_under_xtrtol=False)
    monkeypatch.setenv("PATH", f"{tmp_path}:{os.environ['PATH']}")
    log, _ = top.run(environment(tmp_path), "* deck\nset xtrtol=7\ntran 1n 1u\n")
    assert log.name == "top.log" and not (tmp_path / "top_trtol1.sp").exists()


@pytest.mark.parametrize("deck", ["* deck\nset xtrtol=7\ntran 1n 1u\n", "* deck\ntran 1n 1u\n"])
def test_run_fails_when_trtol_1_stalls_too(tmp_path, monkeypatch, deck):
    fake_ngspice(tmp_path, stall_under_xtrtol=True, stall_always=True)
    monkeypatch.setenv("PATH", f"{tmp_path}:{os.environ['PATH']}")
    with pytest.raises(SystemExit):
        top.run(environment(tmp_path), deck)


def test_trim_search_gets_the_corner_s_full_parameters(tmp_path, capsys):
    print("checking that the trim bench measures the comparator and the noise before it searches")
    from redac import modelsim, parameters
    calls = []

    def measure(environment, temperature, avdd, **options):
        calls.append(options)
        return dict(parameters.read(Path(__file__).parent / "cases" / "model" / "ideal.params"),
                    comparator_offset=0.4e-3, noise_follower=0.3e-3, noise_buffer=0.1e-3, noise_comparator=0.07e-3)

    noisy, silent = trim.corner_parameters(environment(tmp_path), measure, parameters.write, 27.0)
    assert calls == [{}]
    assert parameters.read(noisy)["noise_follower"] == pytest.approx(0.3e-3)
    assert parameters.read(noisy)["comparator_offset"] == pytest.approx(0.4e-3)
    assert all(parameters.read(silent)[name] == 0.0 for name in modelsim.NOISE)
    assert "comparator_offset_mv = 0.4000" in capsys.readouterr().out
