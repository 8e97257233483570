# ============================================================================
# test_bist_flow.py : figures of the controller's flow from its reports
# ============================================================================

import pathlib

import pytest

from resumeram import bist_flow
from resumeram.bist_flow import FlowError

CASES = pathlib.Path(__file__).parent / "cases"
REPORT = (CASES / "bist_flow_report.txt").read_text()


# slack
def test_worst_corner_is_taken_for_each_kind():
    figures = bist_flow.timing(REPORT)
    assert figures["setup_slack_ns"] == pytest.approx(1.570)
    assert figures["hold_slack_ns"] == pytest.approx(0.211)


@pytest.mark.parametrize("slow, fast", [("-0.300", "0.200"), ("0.200", "-0.300")])
def test_negative_hold_at_either_corner_wins(slow, fast):
    text = REPORT.replace("hold_slack_slow_ns = 0.377", f"hold_slack_slow_ns = {slow}")
    text = text.replace("hold_slack_fast_ns = 0.211", f"hold_slack_fast_ns = {fast}")
    assert bist_flow.timing(text)["hold_slack_ns"] == pytest.approx(-0.300)


def test_missing_corner_fails():
    with pytest.raises(FlowError):
        bist_flow.timing(REPORT.replace("setup_slack_fast_ns = 7.050\n", ""))


def test_missing_antenna_count_fails():
    with pytest.raises(FlowError):
        bist_flow.timing(REPORT.replace("antenna_violations = 0\n", ""))


def test_repeated_figure_fails():
    with pytest.raises(FlowError):
        bist_flow.timing(REPORT + "hold_slack_fast_ns = 3.000\n")


# violations
def test_router_violations_are_counted():
    assert bist_flow.route_violations((CASES / "bist_route_drc.txt").read_text()) == 2
    assert bist_flow.route_violations("") == 0


@pytest.mark.parametrize("text, count", [("0\n", 0), ("17\n", 17)])
def test_klayout_count_reads(text, count):
    assert bist_flow.drc_count(text) == count


@pytest.mark.parametrize("text", ["", "many\n", "3 4\n", "-1\n"])
def test_garbled_klayout_count_fails(text):
    with pytest.raises(FlowError):
        bist_flow.drc_count(text)


def test_violations_add_up(tmp_path, capsys):
    report = tmp_path / "report.log"
    report.write_text(REPORT.replace("antenna_violations = 0", "antenna_violations = 1"))
    count = tmp_path / "count.rpt"
    count.write_text("3\n")
    assert bist_flow.main([str(report), str(CASES / "bist_route_drc.txt"), str(count)]) == 0
    assert "route_violations = 6" in capsys.readouterr().out.splitlines()


def test_missing_report_exits_non_zero(tmp_path, capsys):
    status = bist_flow.main([str(tmp_path / "absent.log"), str(CASES / "bist_route_drc.txt"), str(tmp_path / "absent.rpt")])
    assert status != 0
    assert "route_violations" not in capsys.readouterr().out
