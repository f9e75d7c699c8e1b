"""Time constant and last-digit measurement tests"""

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from redac import tau

CASES = Path(__file__).parent / "cases" / "tau"
PERIOD = 100e-9
CLOSE = 401e-9
RESISTANCE = 193e3
COLUMNS = ["v(rcn)", "v(xcore.drv)", "v(xcore.end)", "v(vrefh)", "v(vrh_src)",
           "v(vrefl)", "v(vrl_src)", "v(xcore.xrc.r16)"]


def write_table(path, time, columns):
    names = ["time"] + list(columns)
    table = np.column_stack([time] + [columns[name] for name in columns])
    np.savetxt(path, table, fmt="%.12e", header=" ".join(names), comments=" ")


def frame(time_constant, high_ohm=120.0, low_ohm=125.0, end_ohm=100.0):
    """A frame with digits 0 to 7 high and 8 to 15 low, as the rc testbench drives it."""
    time = np.arange(0, 2300e-9, 0.5e-9)
    turn = CLOSE + 8 * PERIOD
    open_ = CLOSE + 16 * PERIOD
    rcn = np.full_like(time, 0.25)
    rising = (time >= CLOSE) & (time < turn)
    rcn[rising] = 1.25 - np.exp(-(time[rising] - CLOSE) / time_constant)
    top = 1.25 - math.exp(-8 * PERIOD / time_constant)
    falling = time >= turn
    rcn[falling] = 0.25 + (top - 0.25) * np.exp(-(time[falling] - turn) / time_constant)
    rcn[time >= open_] = rcn[np.searchsorted(time, open_)]
    high = (time >= CLOSE) & (time < turn)
    current = np.where(high, (1.25 - rcn) / RESISTANCE, (0.25 - rcn) / RESISTANCE)
    current[(time < CLOSE) | (time >= open_)] = 0.0
    vrefh = 1.25 - 50 * np.where(high, current, 0.0)
    vrefl = 0.25 - 50 * np.where(high, 0.0, current)
    drv = np.where(high, vrefh - high_ohm * current, vrefl - low_ohm * current)
    end = np.where((time >= CLOSE) & (time < open_), 3.3, 0.0)
    columns = {
        "v(rcn)": rcn, "v(xcore.drv)": drv, "v(xcore.end)": end, "v(vrefh)": vrefh,
        "v(vrh_src)": np.full_like(time, 1.25), "v(vrefl)": vrefl,
        "v(vrl_src)": np.full_like(time, 0.25), "v(xcore.xrc.r16)": rcn + end_ohm * current,
    }
    return time, columns


def test_fit_recovers_rising_and_falling_tau():
    time = np.linspace(0, 600e-9, 500)
    rising = tau.fit_exponential(time, 1.25 - 0.8 * np.exp(-time / 193e-9))
    falling = tau.fit_exponential(time, 0.25 + 0.9 * np.exp(-time / 96.5e-9))
    print("fitted", rising[0], falling[0])
    assert rising[0] == pytest.approx(193e-9, rel=1e-6)
    assert rising[1] == pytest.approx(1.25, abs=1e-9)
    assert falling[0] == pytest.approx(96.5e-9, rel=1e-6)


def test_fit_refuses_a_growing_exponential():
    time = np.linspace(0, 600e-9, 500)
    with pytest.raises(tau.MeasurementError):
        tau.fit_exponential(time, 0.25 + 0.01 * np.exp(time / 193e-9))


def test_fit_refuses_a_step():
    time = np.linspace(0, 600e-9, 500)
    with pytest.raises(tau.MeasurementError):
        tau.fit_exponential(time, np.where(time > 300e-9, 1.0, 0.0))


@pytest.mark.parametrize("cold, hot, worst", [(194e-9, 193.5e-9, -40), (193.5e-9, 194e-9, 105)])
def test_drift_picks_the_worst_end(cold, hot, worst):
    taus = {-40: cold, 27: 193e-9, 105: hot}
    drift, where = tau.drift_pct(taus)
    print("drift", drift, "at", where)
    assert where == worst
    assert drift == pytest.approx(100 / 193, rel=1e-9)


def test_drift_counts_a_fall_like_a_rise():
    drift, where = tau.drift_pct({-40: 192e-9, 27: 193e-9, 105: 193.5e-9})
    assert where == -40
    assert drift == pytest.approx(100 / 193, rel=1e-9)


def weights(length, time_constant=193e-9, swing=1.0):
    q = math.exp(-PERIOD / time_constant)
    tail = math.exp(-length / time_constant)
    base = 0.2512
    return (base, base + swing * (1 - q) * q * tail, base + swing * (1 - q) * tail,
            base + swing * (1 - tail))


@pytest.mark.parametrize("error", [-0.85e-9, 0.0, 0.2e-9])
def test_last_digit_error_has_its_sign(error):
    measured = tau.last_digit_error(*weights(PERIOD + error), PERIOD)
    print("last digit", measured)
    assert measured == pytest.approx(error, abs=1e-13)


def test_last_digit_ignores_gain_and_offset():
    base, first, second, third = weights(PERIOD - 0.3e-9, swing=0.93)
    measured = tau.last_digit_error(base + 0.02, first + 0.02, second + 0.02, third + 0.02, PERIOD)
    assert measured == pytest.approx(-0.3e-9, abs=1e-13)


def test_last_digit_refuses_swapped_frames():
    base, first, second, third = weights(PERIOD)
    with pytest.raises(tau.MeasurementError):
        tau.last_digit_error(base, second, first, third, PERIOD)


def test_rc_reports_drift_and_resistance(tmp_path, capsys):
    values = {-40: 193.8e-9, 27: 193.0e-9, 105: 193.6e-9}
    for temp, value in values.items():
        time, columns = frame(value)
        write_table(tmp_path / f"tau_{temp}.dat", time, columns)
    assert tau.main(["--dir", str(tmp_path), "rc", "--temps=-40,27,105"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["tau_ns"]) == pytest.approx(193.0, abs=0.01)
    assert float(printed["tau_drift_pct"]) == pytest.approx(100 * 0.8 / 193, abs=0.005)
    assert float(printed["ron_high_ohm"]) == pytest.approx(120, abs=0.5)
    assert float(printed["ron_low_ohm"]) == pytest.approx(125, abs=0.5)
    assert float(printed["ron_end_ohm"]) == pytest.approx(100, abs=0.5)


def test_rc_reads_the_flat_names_of_an_extracted_core(tmp_path, capsys):
    time, columns = frame(193e-9, end_ohm=150.0)
    columns["v(xcore.xrc_r16)"] = columns.pop("v(xcore.xrc.r16)")
    write_table(tmp_path / "tau_27.dat", time, columns)
    assert tau.main(["--dir", str(tmp_path), "rc", "--temps=27"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["ron_end_ohm"]) == pytest.approx(150, abs=0.5)


def test_rc_fails_on_a_missing_temperature(tmp_path):
    time, columns = frame(193e-9)
    write_table(tmp_path / "tau_27.dat", time, columns)
    assert tau.main(["--dir", str(tmp_path), "rc", "--temps=-40,27"]) == 1


@pytest.mark.parametrize("case", ["truncated.dat", "nan.dat", "no_header.dat"])
def test_rc_fails_on_a_garbled_file(tmp_path, case):
    shutil.copy(CASES / case, tmp_path / "tau_27.dat")
    assert tau.main(["--dir", str(tmp_path), "rc", "--temps=27"]) == 1


def test_frames_fail_without_their_file(tmp_path):
    assert tau.main(["--dir", str(tmp_path), "frames"]) == 1
