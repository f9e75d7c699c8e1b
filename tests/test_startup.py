"""Start-up measurement tests"""

import shutil
from pathlib import Path

import numpy as np
import pytest

from redac import startup

CASES = Path(__file__).parent / "cases" / "startup"
INTENDED = 5e-6
VDD = 3.3


def ramp(length, total, points=20001):
    time = np.linspace(0.0, total, points)
    supply = VDD * np.clip(time / length, 0.0, 1.0)
    return time, supply


def exponential(time, begin, tau, final=INTENDED):
    return np.where(time > begin, final * (1 - np.exp(-(time - begin) / tau)), 1e-9)


def write_wave(path, time, current, supply):
    table = np.column_stack([time, current, supply])
    np.savetxt(path, table, fmt="%.8e", header="time ib v(avdd)", comments=" ")


def live_after(moment):
    return lambda time: np.where(time >= moment, 4.96897460e-6, 1e-9)


def run_folder(folder, fast_current, slow_current, held_current=live_after(0.2e-6)):
    shutil.copy(CASES / "op_live.txt", folder / "startup_op.txt")
    time, supply = ramp(10e-6, 60e-6)
    write_wave(folder / "startup_fast.txt", time, fast_current(time), supply)
    time, supply = ramp(1e-3, 1.05e-3)
    write_wave(folder / "startup_slow.txt", time, slow_current(time), supply)
    time = np.linspace(0.0, 60e-6, 20001)
    write_wave(folder / "startup_held.txt", time, held_current(time), np.full_like(time, VDD))


def test_settles_during_ramp():
    print("current in band before AVDD reaches 90%")
    time, supply = ramp(10e-6, 60e-6)
    current = exponential(time, 2e-6, 0.5e-6)
    assert startup.start_time(time, current, supply, INTENDED) == 0.0


def test_step_after_ramp():
    print("current steps on 6 us after AVDD reaches 90%")
    time, supply = ramp(10e-6, 60e-6)
    current = np.where(time >= 15e-6, INTENDED, 1e-9)
    assert startup.start_time(time, current, supply, INTENDED) == pytest.approx(6e-6, abs=0.01e-6)


def test_exponential_after_ramp():
    print("current settles with tau = 2 us from 12 us")
    time, supply = ramp(10e-6, 60e-6)
    current = exponential(time, 12e-6, 2e-6)
    expected = 12e-6 + 2e-6 * np.log(10) - 9e-6
    assert startup.start_time(time, current, supply, INTENDED) == pytest.approx(expected, rel=0.01)


def test_overshoot_enters_from_above():
    print("current overshoots and settles from above")
    time, supply = ramp(10e-6, 60e-6)
    current = np.where(time > 8e-6, INTENDED * (1 + np.exp(-(time - 8e-6) / 3e-6)), 1e-9)
    expected = 8e-6 + 3e-6 * np.log(10) - 9e-6
    assert startup.start_time(time, current, supply, INTENDED) == pytest.approx(expected, rel=0.01)


def test_leaves_band_after_ramp_counts():
    print("current dips out of the band after AVDD reaches 90%")
    time, supply = ramp(10e-6, 60e-6)
    current = np.where((time > 20e-6) & (time < 25e-6), 0.5 * INTENDED, INTENDED)
    current[time < 1e-6] = 0.0
    assert startup.start_time(time, current, supply, INTENDED) == pytest.approx(16e-6, abs=0.01e-6)


def test_never_settles_fails():
    print("current stays at leakage")
    time, supply = ramp(1e-3, 1.05e-3)
    current = np.full_like(time, 1e-9)
    with pytest.raises(startup.StartupError):
        startup.start_time(time, current, supply, INTENDED)


def test_swapped_sign_fails():
    print("current with its sign swapped")
    time, supply = ramp(10e-6, 60e-6)
    current = -exponential(time, 2e-6, 0.5e-6)
    with pytest.raises(startup.StartupError):
        startup.start_time(time, current, supply, INTENDED)


def test_final_value_off_intended_fails():
    print("run settles at 20% above the intended current")
    time, supply = ramp(10e-6, 60e-6)
    current = exponential(time, 2e-6, 0.5e-6, final=1.2 * INTENDED)
    with pytest.raises(startup.StartupError):
        startup.start_time(time, current, supply, INTENDED)


def test_leakage_as_intended_current_fails():
    print("intended current read from a dead operating point")
    with pytest.raises(startup.StartupError):
        startup.intended_current(CASES / "op_leakage.txt")
    assert startup.intended_current(CASES / "op_live.txt") == pytest.approx(4.96897460e-6)


@pytest.mark.parametrize("worst", ["fast", "slow", "held"])
def test_worst_run_is_picked(tmp_path, worst):
    print(f"three runs, {worst} the worst")
    fast = live_after(15e-6 if worst == "fast" else 11e-6)
    slow = live_after(906e-6 if worst == "slow" else 902e-6)
    held = live_after(6e-6 if worst == "held" else 3e-6)
    run_folder(tmp_path, fast, slow, held)
    assert startup.measure(str(tmp_path)) == pytest.approx(6e-6, abs=0.06e-6)


def test_held_run_from_full_supply():
    print("zero state held at full AVDD, live after 4 us")
    time = np.linspace(0.0, 60e-6, 20001)
    current = live_after(4e-6)(time)
    figure = startup.start_time(time, current, np.full_like(time, VDD), INTENDED)
    assert figure == pytest.approx(4e-6, abs=0.01e-6)


def test_dead_held_run_fails(tmp_path):
    print("zero state that never leaves")
    run_folder(tmp_path, live_after(5e-6), live_after(500e-6), lambda time: np.full_like(time, 4e-14))
    assert startup.main([str(tmp_path)]) != 0


def test_main_prints_figure(tmp_path, capsys):
    print("whole run through main")
    run_folder(tmp_path, live_after(15e-6), live_after(500e-6))
    assert startup.main([str(tmp_path)]) == 0
    lines = [line for line in capsys.readouterr().out.splitlines() if line.startswith("start_us = ")]
    assert len(lines) == 1
    assert float(lines[0].split("=")[1]) == pytest.approx(6.0, abs=0.01)


@pytest.mark.parametrize("run", ["fast", "slow", "held"])
@pytest.mark.parametrize("broken", ["garbled.txt", "no_current.txt", "truncated.txt", "absent.txt"])
def test_broken_waveform_fails(tmp_path, broken, run):
    print(f"{run} run file replaced by {broken}")
    run_folder(tmp_path, live_after(0.0), live_after(0.0))
    target = tmp_path / f"startup_{run}.txt"
    target.unlink()
    if broken != "absent.txt":
        shutil.copy(CASES / broken, target)
    assert startup.main([str(tmp_path)]) != 0


def test_missing_operating_point_fails(tmp_path):
    print("operating point file absent")
    run_folder(tmp_path, live_after(0.0), live_after(0.0))
    (tmp_path / "startup_op.txt").unlink()
    assert startup.main([str(tmp_path)]) != 0


def test_no_folder_fails(monkeypatch):
    print("no run folder")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert startup.main([]) != 0
