# ============================================================================
# test_datasheet.py : datasheet tables from a sign-off report
# ============================================================================

import pytest

from resumeram import datasheet


def report(**texts):
    items = [{"name": name, "status": "pass", "text": "1.5 ns (at most 12) at ss temp=0; 2 values from 1 to 1.5"}
             for name, *_ in datasheet.ROWS]
    for item in items:
        if item["name"] in texts:
            item["text"] = texts[item["name"]]
    figures = {"spec.hold_snm_0v6": 127.7, "spec.periphery_leakage": 3321.3}
    return {"checks": {"spec": {"items": items}}, "figures": figures}


def test_rows_give_worst_limit_and_corner():
    lines = datasheet.results(report(access_time="9.023 ns (at most 12) at ss temp=0; 2 values from 6.64 to 9.02"))
    access = next(line for line in lines if line.startswith("Access time"))
    assert "at most 12" in access and "9.023" in access and "ss temp=0" in access and "met" in access
    assert any("127.7" in line and "stretch" in line for line in lines)


def test_row_without_a_figure_fails():
    with pytest.raises(datasheet.DatasheetError, match="model_access"):
        datasheet.results(report(model_access="there is no [[bench]] named model yet"))
    broken = report()
    del broken["figures"]["spec.hold_snm_0v6"]
    with pytest.raises(datasheet.DatasheetError):
        datasheet.results(broken)


def test_trim_logs_give_each_corner(tmp_path):
    for corner in ("tt", "ss", "ff", "sf", "fs"):
        folder = tmp_path / "spec" / "trim" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text("trim_code = 1\nmodel_access_ns = 4.1\nmodel_sae_ns = 3.5\n"
                                            "model_trim_step_ps = 6.6\n")
    lines = datasheet.model_corners(tmp_path)
    assert sum(line.startswith(("tt ", "ss ", "ff ", "sf ", "fs ")) for line in lines) == 5
    (tmp_path / "spec" / "trim" / "fs" / "command.log").write_text("trim_code = 1\n")
    with pytest.raises(datasheet.DatasheetError, match="model_access_ns"):
        datasheet.model_corners(tmp_path)


def test_cornerless_rows_and_tiny_values():
    lines = datasheet.results(report(bist_setup_slack="1.57 ns (at least 0) at tt",
                                     trim_code6_yield="4.5e-29 % (at most 1) at tt; 5 values from 4.5e-29 to 4.5e-29"))
    slack = next(line for line in lines if line.startswith("Controller setup"))
    assert "slow and fast Liberty" in slack and " tt " not in slack
    assert any(line.startswith("Dice misreading") and "< 1e-12" in line for line in lines)
