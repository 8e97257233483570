# ============================================================================
# test_bist_rtl.py : figures of the March C- bench from its log
# ============================================================================

import pathlib

import pytest

from resumeram import bist_rtl
from resumeram.bist_rtl import BenchError

CASES = pathlib.Path(__file__).parent / "cases"
NAMES = bist_rtl.read_cases(CASES / "bist_cases_short.txt")
GOOD = (CASES / "bist_log_good.txt").read_text()


def undetected(text):
    text = text.replace("result=fail fail_addr=9 fail_bit=1 violations=0 cycles=323 verdict=detected",
                        "result=pass fail_addr=0 fail_bit=0 violations=0 cycles=323 verdict=undetected")
    return text.replace("bench_end cases=3 failures=0", "bench_end cases=3 failures=1")


# counts
def test_good_log_has_no_failure():
    figures = bist_rtl.parse(GOOD, NAMES)
    assert figures["failures"] == 0
    assert figures["unknown_outputs"] == 0
    assert [case[1] for case in figures["cases"]] == ["passed", "detected", "detected"]


def test_undetected_fault_counts_once():
    assert bist_rtl.parse(undetected(GOOD), NAMES)["failures"] == 1


def test_false_alarm_counts_once():
    text = GOOD.replace("result=pass fail_addr=0 fail_bit=0 violations=0 cycles=323 verdict=passed",
                        "result=fail fail_addr=3 fail_bit=2 violations=0 cycles=323 verdict=false_alarm")
    text = text.replace("bench_end cases=3 failures=0", "bench_end cases=3 failures=1")
    assert bist_rtl.parse(text, NAMES)["failures"] == 1


def test_unknown_output_at_reset_counts():
    text = GOOD.replace("reset output=fail_bit value=0000000000000000 unknown=0",
                        "reset output=fail_bit value=000000000000xx00 unknown=1")
    text = text.replace("bench_end cases=3 failures=0 unknown=0", "bench_end cases=3 failures=0 unknown=1")
    assert bist_rtl.parse(text, NAMES)["unknown_outputs"] == 1


def test_unknown_output_during_a_run_counts():
    text = GOOD.replace("case name=fault_free ", "unknown output=mem_d time=130.0\ncase name=fault_free ")
    text = text.replace("bench_end cases=3 failures=0 unknown=0", "bench_end cases=3 failures=0 unknown=1")
    assert bist_rtl.parse(text, NAMES)["unknown_outputs"] == 1


# logs that must fail
def test_truncated_log_fails():
    with pytest.raises(BenchError):
        bist_rtl.parse(GOOD[:GOOD.index("case name=stuck0_w6_b9")], NAMES)


def test_empty_log_fails():
    with pytest.raises(BenchError):
        bist_rtl.parse("", NAMES)


def test_garbled_line_fails():
    with pytest.raises(BenchError):
        bist_rtl.parse(GOOD.replace("verdict=detected", "verdict=det#cted", 1), NAMES)


def test_foreign_line_fails():
    with pytest.raises(BenchError):
        bist_rtl.parse(GOOD.replace("bench_end", "VVP ERROR: operand width mismatch\nbench_end"), NAMES)


def test_missing_case_fails():
    lines = [line for line in GOOD.splitlines() if "name=stuck0_w6_b9" not in line]
    with pytest.raises(BenchError):
        bist_rtl.parse("\n".join(lines).replace("cases=3", "cases=2"), NAMES)


def test_missing_reset_output_fails():
    lines = [line for line in GOOD.splitlines() if "output=mem_d " not in line]
    with pytest.raises(BenchError):
        bist_rtl.parse("\n".join(lines), NAMES)


def test_unknown_flag_must_match_value():
    with pytest.raises(BenchError):
        bist_rtl.parse(GOOD.replace("value=0000000000000001 unknown=0", "value=000000000000000x unknown=0"), NAMES)


def test_totals_must_agree():
    with pytest.raises(BenchError):
        bist_rtl.parse(undetected(GOOD).replace("failures=1", "failures=0"), NAMES)


def test_missing_log_file_exits_non_zero(tmp_path, capsys):
    status = bist_rtl.main(["--cases", str(CASES / "bist_cases_short.txt"), "--log", str(tmp_path / "absent.log")])
    assert status != 0
    assert "failures =" not in capsys.readouterr().out


def test_log_file_prints_figures(tmp_path, capsys):
    log = tmp_path / "bench.log"
    log.write_text(undetected(GOOD))
    assert bist_rtl.main(["--cases", str(CASES / "bist_cases_short.txt"), "--log", str(log)]) == 0
    out = capsys.readouterr().out.splitlines()
    assert "failures = 1" in out
    assert "unknown_outputs = 0" in out


# case list
def test_case_list_of_the_bench_reads():
    names = bist_rtl.read_cases(CASES / "bist_faults.txt")
    assert "fault_free" in names and len(names) > 40


def test_bad_case_line_fails(tmp_path):
    path = tmp_path / "cases.txt"
    path.write_text("fault_free plain none 0 0\n")
    with pytest.raises(BenchError):
        bist_rtl.read_cases(path)
