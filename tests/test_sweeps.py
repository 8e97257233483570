# ============================================================================
# test_sweeps.py : Vmin and failure-rate records
# ============================================================================

import json

import pytest

from resumeram import model, sweeps, trim_record
import numpy

import test_model


def inputs(vdd, **changes):
    return test_model.inputs(vdd=vdd, v=numpy.linspace(0.0, vdd, 121).tolist(), **changes)


def found_at(supplies, corner="ss"):
    return {(corner, vdd): inputs(vdd, corner=corner) for vdd in supplies}


def test_vmin_is_the_lowest_supply_with_every_higher_one_passing(monkeypatch):
    passing = {1.3, 1.2, 1.1, 0.9}
    monkeypatch.setattr(model, "march_passes", lambda path, die, code: path.vdd in passing)
    monkeypatch.setattr(model, "failure_rates", lambda path, code: {"cell": 0.0, "die": 0.0})
    codes = {corner: 1 for corner in trim_record.CORNERS}
    rows, rates = sweeps.supply_record(found_at([1.2]), codes)
    vmins = {row["corner"]: row["vmin"] for row in rows if "vmin" in row}
    # ss has inputs at 1.2 V only: 1.3 V gave none, so no supply counts
    assert vmins["ss"] is None
    monkeypatch.setattr(sweeps, "SUPPLIES", (0.9, 1.0, 1.1, 1.2, 1.3))
    rows, _ = sweeps.supply_record(found_at([0.9, 1.0, 1.1, 1.2, 1.3]), codes)
    vmins = {row["corner"]: row["vmin"] for row in rows if "vmin" in row}
    assert vmins["ss"] == 1.1
    assert any(row.get("result", "").startswith("block run failed") for row in rows if row["corner"] == "tt")


def test_access_beyond_the_cycle_fails_the_supply(monkeypatch):
    monkeypatch.setattr(model, "march_passes", lambda path, die, code: True)
    monkeypatch.setattr(model, "failure_rates", lambda path, code: {"cell": 0.0, "die": 0.0})
    monkeypatch.setattr(sweeps, "SUPPLIES", (1.1, 1.2))
    codes = {corner: 1 for corner in trim_record.CORNERS}
    # 1.1 V: the wordline comes 25 ns after the clock, so Q misses the 20 ns cycle
    found = {("ss", 1.1): inputs(1.1, corner="ss", t_clk_rwl=25e-9, t_clk_rwlr=25e-9),
             ("ss", 1.2): inputs(1.2, corner="ss")}
    rows, _ = sweeps.supply_record(found, codes, {"ss_vdd_1.0": "path: clk no rise"})
    results = {row["vdd"]: row["result"] for row in rows if row["corner"] == "ss" and "vdd" in row}
    assert results == {1.1: "fail, access beyond the cycle", 1.2: "pass"}
    assert [row["vmin"] for row in rows if row["corner"] == "ss" and "vmin" in row] == [1.2]


def test_failure_reasons_come_from_the_run_logs(tmp_path):
    failed = tmp_path / "spec" / "model_inputs" / "ss_vdd_0.8"
    passed = tmp_path / "spec" / "model_inputs" / "ss_vdd_1.1"
    failed.mkdir(parents=True)
    passed.mkdir(parents=True)
    (failed / "command.log").write_text("model_inputs: path: clk no rise through 0.4000 after 1.000 ns\n")
    (passed / "command.log").write_text("model_inputs: done\n")
    (passed / "model_inputs.json").write_text("{}")
    assert sweeps.failures(tmp_path) == {"ss_vdd_0.8": "path: clk no rise through 0.4000 after 1.000 ns"}


def test_hold_vmin_and_missing_hold():
    hold = {"vret": [0.7, 0.5, 0.3], "snm_mean": [0.2, 0.1, -0.01], "snm_sigma": [0.01, 0.01, 0.01]}
    found = {("ss", 1.1): dict(inputs(1.1, corner="ss"), hold=hold)}
    rows = {row["corner"]: row for row in sweeps.hold_record(found)}
    assert rows["ss"]["vmin_hold"] == 0.5
    assert rows["tt"]["vmin_hold"] is None


def test_collect_skips_garbled_inputs(tmp_path):
    good = tmp_path / "a" / "model_inputs.json"
    bad = tmp_path / "b" / "model_inputs.json"
    good.parent.mkdir()
    bad.parent.mkdir()
    good.write_text(json.dumps(inputs(1.3, corner="ff")))
    bad.write_text('{"vdd": ')
    found = sweeps.collect(tmp_path)
    assert list(found) == [("ff", 1.3)]


def test_probability_floor():
    assert sweeps.probability(3e-4) == "3.0e-04"
    assert sweeps.probability(1e-30) == "< 1e-12"
