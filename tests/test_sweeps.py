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
    assert any(row.get("result", "").startswith("no inputs") for row in rows if row["corner"] == "tt")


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
