# ============================================================================
# test_model_inputs.py : netlist reader and run parsing of the model inputs
# ============================================================================

import math
import pathlib

import numpy as np
import pytest

from resumeram import model_inputs
from resumeram.model_inputs import InputError

CASES = pathlib.Path(__file__).parent / "cases"
ARRAY = (CASES / "model_array.spice").read_text()


# ---------------------------------------------------------------------------
# wire capacitance
# ---------------------------------------------------------------------------

def test_net_sum_is_exact():
    assert model_inputs.net_capacitance(ARRAY, "RBL[1]") == pytest.approx(13.0e-15, rel=1e-12)


def test_prefix_nets_are_kept_apart():
    assert model_inputs.net_capacitance(ARRAY, "RBL[15]") == pytest.approx(7.5e-15, rel=1e-12)
    assert model_inputs.net_capacitance(ARRAY, "RBL[10]") == pytest.approx(3e-15, rel=1e-12)


def test_continuation_line_is_read():
    assert model_inputs.net_capacitance(ARRAY, "RBLR") == pytest.approx(0.84342e-15 + 2.3541e-14, rel=1e-12)
    assert model_inputs.net_capacitance(ARRAY, "RWLR") == pytest.approx(0.84342e-15 + 1e-12, rel=1e-12)


def test_missing_net_fails():
    with pytest.raises(InputError, match="RBL\\[0\\]"):
        model_inputs.net_capacitance(ARRAY, "RBL[0]")


def test_missing_array_fails():
    without = ARRAY.replace(".subckt array", ".subckt array_old")
    with pytest.raises(InputError, match="no .subckt array"):
        model_inputs.net_capacitance(without, "RBL[1]")


def test_array_without_capacitors_fails():
    bare = "\n".join(line for line in ARRAY.splitlines() if not line.lower().startswith(("c", "+ 2.35")))
    with pytest.raises(InputError, match="no extracted capacitor"):
        model_inputs.net_capacitance(bare, "RBLR")


def test_unterminated_array_fails():
    with pytest.raises(InputError, match="no .ends"):
        model_inputs.net_capacitance(ARRAY.replace(".ends array", ""), "RBL[1]")


@pytest.mark.parametrize("text, value", [("10f", 1e-14), ("2.5e-15", 2.5e-15), ("1p", 1e-12), ("3MEG", 3e6),
                                         ("4.7nF", 4.7e-9), ("0.5", 0.5), ("-2m", -2e-3)])
def test_spice_numbers(text, value):
    assert model_inputs.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "f10", "e5", "nan", "1..2"])
def test_bad_spice_numbers_fail(text):
    with pytest.raises(InputError):
        model_inputs.spice_number(text)


def test_cell_devices_drop_wiring():
    cell = model_inputs.cell_devices(ARRAY)
    lines = cell.splitlines()
    assert lines[0] == ".subckt bitcell_devices WWL RWL WBL WBLB RBL VDDA VSS"
    assert lines[-1] == ".ends bitcell_devices"
    assert [line.split()[0] for line in lines[1:-1]] == ["X0", "X1", "X2"]
    assert "as=0.09875" in lines[3]


# ---------------------------------------------------------------------------
# run output
# ---------------------------------------------------------------------------

def test_table_is_read(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("v-sweep i(a) i(b)\n0 1e-9 2e-9\n0.01 2e-9 3e-9\n0.02 3e-9 4e-9\n")
    table = model_inputs.read_table(path, ("a", "b"), rows=3)
    assert table["b"].tolist() == [2e-9, 3e-9, 4e-9]


@pytest.mark.parametrize("case, message", [("model_garbled.txt", "wrong number"), ("model_nan.txt", "NaN"),
                                           ("model_text.txt", "wrong number|non-numeric")])
def test_garbled_tables_fail(case, message):
    with pytest.raises(InputError, match=message):
        model_inputs.read_table(CASES / case, ("stack", "other"))


def test_table_with_wrong_columns_fails():
    with pytest.raises(InputError, match="columns"):
        model_inputs.read_table(CASES / "model_nan.txt", ("stack",))


def test_short_table_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("v-sweep i(a)\n0 1e-9\n0.01 2e-9\n0.02 3e-9\n")
    with pytest.raises(InputError, match="rows"):
        model_inputs.read_table(path, ("a",), rows=111)


def test_missing_table_fails(tmp_path):
    with pytest.raises(InputError, match="not written"):
        model_inputs.read_table(tmp_path / "none.txt", ("a",))


def test_failed_measure_in_log_fails():
    with pytest.raises(InputError, match="out of interval"):
        model_inputs.check_log((CASES / "model_log_failed.txt").read_text(), "dc_currents")


def test_clean_log_passes_with_warnings():
    model_inputs.check_log((CASES / "model_log_clean.txt").read_text(), "dc_currents")


def test_unfinished_log_fails():
    text = (CASES / "model_log_clean.txt").read_text().replace("dc_currents = done", "")
    with pytest.raises(InputError, match="did not finish"):
        model_inputs.check_log(text, "dc_currents")


def test_unfilled_placeholder_fails():
    assert model_inputs.fill("vdd {{vdd}} {vdd}", {"vdd": 1.1}) == "vdd 1.1 {vdd}"
    with pytest.raises(InputError, match="seed"):
        model_inputs.fill(".option seed={{seed}}", {})


# ---------------------------------------------------------------------------
# waveforms and results
# ---------------------------------------------------------------------------

def test_crossing_interpolates():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9])
    wave = np.array([1.2, 1.2, 0.2, 0.2])
    assert model_inputs.crossing(time, wave, 0.7, "fall") == pytest.approx(1.5e-9)


def test_missing_crossing_fails():
    time = np.array([0.0, 1e-9, 2e-9])
    with pytest.raises(InputError, match="no rise"):
        model_inputs.crossing(time, np.array([0.0, 0.1, 0.2]), 0.6, "rise")


def test_butterfly_lobes():
    # two straight half-cell curves offset along w by 0.2 and 0.1 on either side
    u = np.linspace(-0.5, 0.5, 1001)
    root = math.sqrt(2.0)
    gap = np.where(u < 0, 0.2, -0.1)
    sweep_q = ((u + 0.5 * gap) / root, (0.5 * gap - u) / root)
    sweep_qb = ((u - 0.5 * gap) / root, (-0.5 * gap - u) / root)
    assert model_inputs.snm_lobes(u, sweep_q, sweep_qb) == pytest.approx(0.1 / root)


@pytest.mark.parametrize("value", [math.nan, math.inf, [], [1.0, math.nan], {"x": [math.inf]}, None])
def test_non_finite_output_fails(value):
    with pytest.raises(InputError):
        model_inputs.check_finite({"key": value})


def test_environment_must_be_set(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(InputError, match="SIGNOFF_HEADER"):
        model_inputs.environment()


# ---------------------------------------------------------------------------
# wordline table and waveforms
# ---------------------------------------------------------------------------

def write_wordline_table(folder, vdd, current):
    points = model_inputs.sweep_points(vdd)
    names = [f"level{i}" for i in range(model_inputs.WORDLINE_LEVELS)]
    lines = ["v-sweep " + " ".join(f"i(vi{i})" for i in range(len(names)))]
    for row in range(points):
        volts = row * model_inputs.STEP
        lines.append(" ".join([f"{volts:.6e}", *(f"{current(volts, i):.6e}" for i in range(len(names)))]))
    (folder / "dc_wordline.txt").write_text("\n".join(lines) + "\n")


def test_wordline_table_rows_follow_the_levels(tmp_path):
    write_wordline_table(tmp_path, 1.2, lambda volts, level: 1e-6 * level * volts)
    table = model_inputs.parse_wordline(tmp_path, 1.2)
    assert table["w"][0] == 0.0 and table["w"][-1] == pytest.approx(1.2)
    assert table["i_stack_wl"][10][60] == pytest.approx(1e-6 * 10 * 0.6)


def test_wordline_table_that_falls_with_level_fails(tmp_path):
    write_wordline_table(tmp_path, 1.2, lambda volts, level: 1e-6 * (50 - level) * volts)
    with pytest.raises(model_inputs.InputError):
        model_inputs.parse_wordline(tmp_path, 1.2)


def test_wordline_wave_starts_before_the_rise():
    time_axis = np.linspace(0, 10e-9, 1001)
    wave = np.clip((time_axis - 4e-9) / 1e-9, 0, 1) * 1.2
    out = model_inputs.wordline_wave(time_axis, wave, 1e-9, 1.2, 8e-9)
    # 1 % of VDD is reached 10 ps after 4 ns; the wave starts 50 ps before that, timed from the CLK edge at 1 ns
    assert out["t"][0] == pytest.approx(2.96e-9, abs=2e-12)
    assert out["v"][0] == pytest.approx(0.0)
    assert np.interp(3.5e-9, out["t"], out["v"]) == pytest.approx(0.6, abs=1e-3)
    with pytest.raises(model_inputs.InputError):
        model_inputs.wordline_wave(time_axis, np.zeros_like(time_axis), 1e-9, 1.2, 8e-9)
