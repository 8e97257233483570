# ============================================================================
# test_crossings.py : reading the figures of a block bench's run log
# ============================================================================

import pytest

from resumeram import crossings

LOG = """Doing analysis at TEMP = 0.000000 and TNOM = 27.000000
launch_errors = 0
reset_slack_ns = 1.9811
wwl_width_ns = 6.05568e+00
No. of Data Rows : 2110
"""


def test_figures_read_from_the_log():
    figures = crossings.figures(LOG, "block_timer", "ss")
    assert figures["launch_errors"] == "0"
    assert float(figures["reset_slack_ns"]) == pytest.approx(1.9811)
    assert float(figures["wwl_width_ns"]) == pytest.approx(6.05568)
    assert "TEMP" not in figures


def test_log_without_figures_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.figures("ngspice: exit code -9\n", "block_timer", "ss")


def test_missing_run_log_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings.subprocess, "run", lambda *args, **kwargs: None)
    with pytest.raises(crossings.CrossingError):
        crossings.run("block_timer", "ss", "temp=0", tmp_path)
