# ============================================================================
# test_summary.py : exit status of make typ
# ============================================================================

import pytest

from resumeram.summary import figure, main

LOG = "checkerboard tt: errors=0, ngspice_seconds=512.3\nNot a sign-off.\n"


def test_reads_the_figure():
    assert figure(LOG, "checkerboard", "errors") == 0
    assert figure(LOG, "checkerboard", "ngspice_seconds") == pytest.approx(512.3)


def test_line_with_conditions():
    assert figure("checkerboard tt vdd=1.1: errors=2, ngspice_seconds=9\n", "checkerboard", "errors") == 2


def test_worst_corner_line_wins():
    text = "checkerboard tt: errors=0\ncheckerboard ss: errors=3\n"
    assert figure(text, "checkerboard", "errors") == 3
    assert figure("\n".join(reversed(text.split("\n"))), "checkerboard", "errors") == 3


@pytest.mark.parametrize("text", ["", "checkerboard tt: ngspice: Error: x\n", "other tt: errors=0\n",
                                  "checkerboard tt: errors=zero\n"])
def test_missing_or_garbled_fails(text):
    with pytest.raises(ValueError):
        figure(text, "checkerboard", "errors")


def test_exit_status(tmp_path):
    good, bad, broken = tmp_path / "good", tmp_path / "bad", tmp_path / "broken"
    good.write_text(LOG)
    bad.write_text("checkerboard tt: errors=2\n")
    broken.write_text("checkerboard tt: crashed\n")
    assert main([str(good), "checkerboard", "errors"]) == 0
    assert main([str(bad), "checkerboard", "errors"]) == 1
    assert main([str(broken), "checkerboard", "errors"]) == 2
    assert main([str(tmp_path / "none"), "checkerboard", "errors"]) == 2
