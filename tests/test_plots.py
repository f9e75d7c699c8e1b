"""Readers of the datasheet's curves"""

from pathlib import Path

import numpy as np
import pytest

from redac import plots

CASES = Path(__file__).parent / "cases" / "plots"


def test_tau_lines_are_read_by_temperature():
    rows = plots.read_tau(CASES / "rc_post.log")
    assert rows[:, 0].tolist() == [-40, 27, 105]
    assert rows[1, 1] == pytest.approx(194.756)
    assert rows[2, 2] == pytest.approx(195.877)


def test_garbled_tau_log_fails():
    with pytest.raises(plots.PlotError):
        plots.read_tau(CASES / "rc_garbled.log")


def test_missing_tau_log_fails():
    with pytest.raises(plots.PlotError):
        plots.read_tau(CASES / "absent.log")


def test_levels_need_every_code(tmp_path):
    path = tmp_path / "levels.txt"
    np.savetxt(path, np.column_stack([np.arange(1024), np.linspace(0.25, 1.25, 1024)]))
    assert plots.read_levels(path)[-1] == pytest.approx(1.25)
    np.savetxt(path, np.column_stack([np.arange(1023), np.linspace(0.25, 1.25, 1023)]))
    with pytest.raises(plots.PlotError):
        plots.read_levels(path)


def test_figures_are_read_from_a_log(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("27c_3v3_inl_lsb = 1.25\nnote: text\nsndr_db = 57.5\n")
    assert plots.read_figures(path) == {"27c_3v3_inl_lsb": 1.25, "sndr_db": 57.5}
