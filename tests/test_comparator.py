"""Comparator measurement tests"""

import math

import numpy as np
import pytest

from redac import comparator
from redac.tau import MeasurementError

VDD = 3.3
STROBES = [2050e-9, 4050e-9, 6050e-9]


def write_table(path, scale, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    np.savetxt(path, table, fmt="%.12e", header=" ".join(names), comments=" ")


def record(differences, decided, delays, kick=0.0):
    """Strobes at 19.5 clocks of three frames, OUT ramping 1 ns after each delay."""
    time = np.arange(0, 6200e-9, 0.1e-9)
    strobe = np.zeros_like(time)
    out = np.zeros_like(time)
    inp = np.full_like(time, 0.75)
    inn = np.full_like(time, 0.75)
    state = 0.0
    inp[time >= STROBES[0] + 5e-9] += kick
    for moment, difference, level, delay in zip(STROBES, differences, decided, delays):
        strobe[(time >= moment) & (time < moment + 100e-9)] = VDD
        frame = time >= moment - 1000e-9
        inn[frame] = inp[frame] - difference
        target = VDD if level else 0.0
        start = moment + delay - 1e-9
        ramp = np.clip((time - start) / 1e-9, 0, 1)
        out = np.where(time >= start, state + (target - state) * ramp, out)
        state = target
    return {"time": time, "v(strobe)": strobe, "v(out)": out, "v(inp)": inp, "v(inn)": inn}


def test_decisions_follow_the_sign_and_chop():
    table = record([-0.5e-3, 0.5e-3, -0.5e-3], [0, 1, 0], [1e-9, 2e-9, 3e-9])
    results = comparator.decisions(table, 0)
    assert [result["expected"] for result in results] == [False, True, False]
    assert [result["decided"] for result in results] == [False, True, False]
    flipped = comparator.decisions(table, 1)
    assert [result["expected"] for result in flipped] == [True, False, True]


def test_delay_is_strobe_to_settled_output():
    table = record([-0.5e-3, 0.5e-3, -0.5e-3], [0, 1, 0], [1e-9, 2e-9, 7e-9])
    results = comparator.decisions(table, 0)
    print("delays", [result["delay"] for result in results[1:]])
    assert results[1]["delay"] == pytest.approx(2e-9 - 1e-9 + 0.9e-9, abs=0.11e-9)
    assert results[2]["delay"] == pytest.approx(7e-9 - 1e-9 + 0.9e-9, abs=0.11e-9)


def test_kick_that_remains_is_measured():
    table = record([-0.5e-3, 0.5e-3, -0.5e-3], [0, 1, 0], [1e-9] * 3, kick=0.2e-3)
    results = comparator.decisions(table, 0)
    assert max(result["kick"] for result in results) == pytest.approx(0.2e-3, rel=1e-6)


def test_missing_overdrive_fails():
    table = record([0.0, 0.5e-3, -0.5e-3], [0, 1, 0], [1e-9] * 3)
    with pytest.raises(MeasurementError):
        comparator.decisions(table, 0)


def test_noise_of_a_white_band():
    frequency = np.linspace(1e3, 10e6, 2001)
    density = np.full_like(frequency, 50e-9)
    noise = comparator.input_noise({"frequency": frequency, "onoise_spectrum": density},
                                   {"frequency": frequency, "gain": np.full_like(frequency, 5.0)})
    assert noise == pytest.approx(50e-9 * math.sqrt(10e6 - 1e3) / 5, rel=1e-9)


def write_run(folder, errors_in):
    for chop in (0, 1):
        for level in ("0.25", "0.75", "1.25"):
            decided = [chop, 1 - chop, chop]
            if (chop, level) == errors_in:
                decided = [1 - bit for bit in decided]
            table = record([-0.5e-3, 0.5e-3, -0.5e-3], decided, [1.2e-9, 1.5e-9, 1.2e-9], kick=0.03e-3)
            write_table(folder / f"decide_{chop}_{level}.dat", "time", table)
    frequency = np.logspace(3, 10, 141)
    write_table(folder / "noise.dat", "frequency",
                {"frequency": frequency, "onoise_spectrum": 100e-9 / np.sqrt(1 + (frequency / 8e6) ** 2)})
    write_table(folder / "gain.dat", "frequency", {"frequency": frequency, "gain": np.full_like(frequency, 10.0)})
    (folder / "cells.spice").write_text(EXTRACTED)


EXTRACTED = """* The cells of bench comparator
* redac_core, extracted by Magic
.subckt redac_core EN D CONNECT CK RST CHOP STROBE CMP_EN VREFH VREFL RCN HLD FOL IBIAS OUT AVDD VSS
X0 xcmp_xa xcmp_crossed FOL VSS sg13_hv_nmos w=1u l=0.45u
Cw1 xcmp_strb xcmp_xa 2e-17
Cw2 xcmp_xa xcmp_q 1e-17
Cw3 HLD OUT 3.5e-18
Cw4 xcmp_xb__2 xcmp_op 4e-17
Cw5 xcmp_xa AVDD 9e-16
Cw6 FOL xcmp_xa 8e-16
.ends redac_core
.subckt redac_hold IN OUT HOLD NARROW AVDD VSS
C1 OUT VSS 2e-12
.ends redac_hold
"""


def figures(output):
    return dict(line.split(" = ") for line in output.splitlines() if " = " in line)


def test_run_counts_wrong_decisions(tmp_path, capsys):
    write_run(tmp_path, (1, "0.75"))
    assert comparator.main(["--dir", str(tmp_path)]) == 0
    printed = figures(capsys.readouterr().out)
    assert int(printed["overdrive_errors"]) == 3
    assert float(printed["kickback_mv"]) == pytest.approx(0.03, abs=1e-4)
    assert float(printed["decision_ns"]) == pytest.approx(1.5 - 1 + 0.9, abs=0.11)
    assert float(printed["noise_uv"]) == pytest.approx(1e-2 * math.sqrt(math.pi / 2 * 8e6), rel=0.01)


def test_run_fails_on_a_missing_file(tmp_path):
    write_run(tmp_path, None)
    (tmp_path / "decide_1_1.25.dat").unlink()
    assert comparator.main(["--dir", str(tmp_path)]) == 1


def test_run_fails_on_a_garbled_spectrum(tmp_path):
    write_run(tmp_path, None)
    (tmp_path / "gain.dat").write_text(" frequency gain\n 1e3 abc\n")
    assert comparator.main(["--dir", str(tmp_path)]) == 1


def test_couplings_sum_each_decision_net_onto_each_input_in_both_orders():
    found = comparator.couplings(EXTRACTED.splitlines())
    assert found["xcmp_strb", "xcmp_xa"] == pytest.approx(2e-17)
    assert found["xcmp_q", "xcmp_xa"] == pytest.approx(1e-17)
    assert found["out", "hld"] == pytest.approx(3.5e-18)
    assert found["xcmp_op", "xcmp_xb"] == pytest.approx(4e-17)
    assert sum(found.values()) == pytest.approx(2e-17 + 1e-17 + 3.5e-18 + 4e-17)


def test_run_prints_the_coupling_onto_each_input(tmp_path, capsys):
    write_run(tmp_path, None)
    assert comparator.main(["--dir", str(tmp_path)]) == 0
    printed = figures(capsys.readouterr().out)
    assert float(printed["coupling_xa_af"]) == pytest.approx(30.0)
    assert float(printed["coupling_xb_af"]) == pytest.approx(40.0)
    assert float(printed["coupling_hld_af"]) == pytest.approx(3.5)
    assert float(printed["coupling_fol_af"]) == pytest.approx(0.0)


def test_run_fails_without_the_netlist_or_with_a_garbled_one(tmp_path):
    write_run(tmp_path, None)
    (tmp_path / "cells.spice").unlink()
    assert comparator.main(["--dir", str(tmp_path)]) == 1
    (tmp_path / "cells.spice").write_text(EXTRACTED.replace("4e-17", "four"))
    assert comparator.main(["--dir", str(tmp_path)]) == 1
    (tmp_path / "cells.spice").write_text(EXTRACTED.replace("redac_core", "redac_other"))
    assert comparator.main(["--dir", str(tmp_path)]) == 1
