# ============================================================================
# test_crossings.py : reading signoff sim's figure lines
# ============================================================================

import pytest

from resumeram import crossings

OUTPUT = """block_timer ss mismatch: launch_errors=0..0(sigma 0)
block_timer ss temp=0: launch_errors=0, reset_slack_ns=1.9811, wwl_width_ns=6.0557
row timer_launch, met on the schematic: 0 (at most 0) at ss
"""


def test_nominal_line_read():
    figures = crossings.figures(OUTPUT, "block_timer", "ss")
    assert figures == {"launch_errors": "0", "reset_slack_ns": "1.9811", "wwl_width_ns": "6.0557"}


def test_other_bench_or_corner_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.figures(OUTPUT, "block_decoder", "ss")
    with pytest.raises(crossings.CrossingError):
        crossings.figures(OUTPUT, "block_timer", "ff")


def test_error_line_gives_no_figures():
    with pytest.raises(crossings.CrossingError):
        crossings.figures("block_timer ss: ngspice: exit code -9; see run.log\n", "block_timer", "ss")
