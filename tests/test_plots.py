# ============================================================================
# test_plots.py : values, run folders and curves of the datasheet plots
# ============================================================================

import random

import numpy
import pytest

from resumeram import plots
from resumeram.waves import Waves, WaveError, read

CORNERS = {"tt": {"vdd": 1.2, "temp": 27.0, "vret": 0.7}, "ss": {"vdd": 1.1, "temp": 0.0, "vret": 0.7}}
HEADER = "row,where,value,unit,netlist"
ACCESS = plots.Run("access_time", "access", ("ss", "tt"), {"vdd": (1.1, 1.2), "temp": (0, 70)})


def access_rows():
    rows = []
    for corner, conditions in ACCESS.points():
        value = 10 * conditions["vdd"] + conditions["temp"] / 100 + (1 if corner == "ss" else 0)
        rows.append(f"access_time,{corner} temp={conditions['temp']:.1f} vdd={conditions['vdd']},{value:g},ns,schematic")
    return rows


def values_file(tmp_path, rows, header=HEADER):
    path = tmp_path / "values.csv"
    path.write_text("\n".join([header, *rows]) + "\n")
    return path


# values.csv
def test_known_values(tmp_path):
    path = values_file(tmp_path, access_rows() + ["sense_slack,ss temp=0.0 vdd=1.1,1.85,ns,schematic"])
    points = plots.read_values(path, ["access_time"], CORNERS)
    assert len(points) == 8
    assert points[plots.point_key("ss", {"temp": 0, "vdd": 1.1}, CORNERS)] == pytest.approx(12.0)
    assert points[plots.point_key("tt", {"temp": 70, "vdd": 1.2}, CORNERS)] == pytest.approx(12.7)


def test_corner_conditions_fill_a_bare_where(tmp_path):
    path = values_file(tmp_path, ["wake_time,ss,24.3182,ns,schematic"])
    points = plots.read_values(path, ["wake_time"], CORNERS)
    assert points == {plots.point_key("ss", {"vdd": 1.1, "temp": 0}, CORNERS): 24.3182}


def test_rows_of_one_figure_must_agree(tmp_path):
    rows = ["retention_current,tt temp=0.0,3.1,nA,schematic", "retention_skewed,tt temp=0.0,3.1,nA,schematic"]
    assert len(plots.read_values(values_file(tmp_path, rows), ["retention_current", "retention_skewed"], CORNERS)) == 1
    rows[1] = "retention_skewed,tt temp=0.0,4.0,nA,schematic"
    with pytest.raises(plots.PlotError, match="another row"):
        plots.read_values(values_file(tmp_path, rows), ["retention_current", "retention_skewed"], CORNERS)


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="no values file"):
        plots.read_values(tmp_path / "values.csv", ["access_time"], CORNERS)


@pytest.mark.parametrize("rows, header, message", [
    (["access_time,ss temp=0.0 vdd=1.1,,ns,schematic"], HEADER, "not a number"),
    (["access_time,ss temp=0.0 vdd=1.1,nan,ns,schematic"], HEADER, "not finite"),
    (["access_time,ss temp=0.0 vdd=1.1,9.0,ns"], HEADER, "fields"),
    (["access_time,ss temp=cold,9.0,ns,schematic"], HEADER, "NAME=NUMBER"),
    (["access_time,temp=0.0,9.0,ns,schematic"], HEADER, "no corner"),
    (["access_time,xx temp=0.0,9.0,ns,schematic"], HEADER, "unknown corner"),
    (["access_time,ss temp=0.0,9.0,ns,schematic"], "row;where;value", "header"),
    (["sense_slack,ss temp=0.0 vdd=1.1,1.85,ns,schematic"], HEADER, "no value of rows"),
    ([], HEADER, "no value of rows"),
])
def test_garbled_values_fail(tmp_path, rows, header, message):
    with pytest.raises(plots.PlotError, match=message):
        plots.read_values(values_file(tmp_path, rows, header), ["access_time"], CORNERS)


def test_missing_point_fails(tmp_path):
    points = plots.read_values(values_file(tmp_path, access_rows()[1:]), ["access_time"], CORNERS)
    with pytest.raises(plots.PlotError, match="no value at ss"):
        plots.require(points, ACCESS, CORNERS)


def test_points_ordered_whatever_the_rows(tmp_path):
    ordered = plots.series(plots.read_values(values_file(tmp_path, access_rows()), ["access_time"], CORNERS),
                           ("corner", "temp"), "vdd")
    rows = access_rows()
    random.Random(7).shuffle(rows)
    shuffled = plots.series(plots.read_values(values_file(tmp_path, rows), ["access_time"], CORNERS),
                            ("corner", "temp"), "vdd")
    assert list(shuffled) == [("ss", 0.0), ("ss", 70.0), ("tt", 0.0), ("tt", 70.0)]
    assert shuffled == ordered
    assert [vdd for vdd, _ in shuffled[("tt", 70.0)]] == [1.1, 1.2]
    assert shuffled[("ss", 0.0)] == [(1.1, pytest.approx(12.0)), (1.2, pytest.approx(13.0))]


def test_temperature_curves_ordered(tmp_path):
    rows = [f"retention_current,ff temp={temp:.1f},{value},nA,schematic" for temp, value in ((70, 90), (0, 2), (50, 30), (27, 8))]
    corners = CORNERS | {"ff": {"vdd": 1.3, "temp": 70.0, "vret": 0.7}}
    curves = plots.series(plots.read_values(values_file(tmp_path, rows), ["retention_current"], corners),
                          ("corner", "vdd"), "temp")
    assert curves == {("ff", 1.3): [(0.0, 2.0), (27.0, 8.0), (50.0, 30.0), (70.0, 90.0)]}


def test_where_parsed():
    assert plots.parse_where("ss temp=0.0 vdd=1.1") == ("ss", {"temp": 0.0, "vdd": 1.1})
    assert plots.parse_where("tt") == ("tt", {})
    with pytest.raises(plots.PlotError):
        plots.parse_where("tt vdd")


# run folders
def test_folder_names_read_back():
    assert plots.folder_conditions("ss_temp_0.0_vdd_1.1", "ss") == {"temp": 0.0, "vdd": 1.1}
    assert plots.folder_conditions("tt_vret_0.7", "tt") == {"vret": 0.7}
    assert plots.folder_conditions("ss", "ss") == {}
    assert plots.folder_conditions("ss_temp_0_sample_3", "tt") is None
    assert plots.folder_conditions("ss_temp", "ss") is None


def test_run_folder_found_once(tmp_path, monkeypatch):
    monkeypatch.setattr(plots, "BUILD", tmp_path)
    run = plots.Run("butterfly", "hold_snm", ("tt",), {"vret": (0.7, 0.6)}, samples=0)
    for name in ("tt_vret_0.7", "tt_vret_0.6"):
        (tmp_path / "butterfly" / "spec" / "hold_snm" / name).mkdir(parents=True)
    assert plots.run_folder(run, "tt", {"vret": 0.6}).name == "tt_vret_0.6"
    with pytest.raises(plots.PlotError, match="0 run folders"):
        plots.run_folder(run, "tt", {"vret": 0.5})


def test_command_of_a_run():
    run = plots.RUNS["retention_current"]
    words = run.command()
    assert words[:4] == ["signoff", "sim", "signoff/resumeram.toml", "retention"]
    assert words[words.index("--corner") + 1] == "ff,tt"
    assert words[words.index("-j") + 1] == "2"
    assert "temp=0,27,50,70" in words and "vret=0.7" in words
    assert len(run.points()) == 8


def cells_file(tmp_path, labels):
    path = tmp_path / "cells.spice"
    text = ["* The cells of bench test"]
    for label in labels:
        name = label.split(",")[0]
        text += [f"* {label}", f".subckt {name} A B", "* a comment inside", ".ends", ""]
    path.write_text("\n".join(text))
    return path


def test_core_provenance(tmp_path):
    kinds = plots.netlist_kinds(cells_file(tmp_path, ["array, extracted by Magic", "decoder", "timer"]))
    assert kinds == {"array": "extracted", "decoder": "schematic", "timer": "schematic"}
    assert plots.provenance(kinds) == plots.CORE


def test_bitcell_provenance(tmp_path):
    assert plots.provenance(plots.netlist_kinds(cells_file(tmp_path, ["bitcell, extracted by Magic"]))) == plots.BITCELL


def test_schematic_array_is_refused(tmp_path):
    with pytest.raises(plots.PlotError, match="neither"):
        plots.provenance(plots.netlist_kinds(cells_file(tmp_path, ["array", "decoder"])))


def test_missing_cells_file_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="no cells file"):
        plots.netlist_kinds(tmp_path / "cells.spice")


# printed figures and failed runs
def test_printed_figure(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("No. of Data Rows : 990\nsnm_mv = 250.208\nsnm_low_mv = 250.208\n")
    assert plots.printed(log, "snm_mv") == pytest.approx(250.208)
    log.write_text("hold_snm: butterfly incomplete, points 10 10, span 0.1\n")
    with pytest.raises(plots.PlotError, match="0 lines"):
        plots.printed(log, "snm_mv")
    with pytest.raises(plots.PlotError, match="no run log"):
        plots.printed(tmp_path / "absent.log", "snm_mv")


@pytest.mark.parametrize("line, failed", [
    ("row wake_readback_hot, not measured: 1 of 1 runs gave no value", True),
    ("wake ss temp=70: ngspice: exit code -15; see run.log", True),
    ("hold_snm tt vret=0.05: no line 'name = number' was printed", True),
    ("access ss temp=0.0 vdd=1.1: t_access_ns=9.023, errors=0", False),
    ("row access_time, met on the schematic: 9.023 ns (at most 12) at ss temp=0.0 vdd=1.1", False),
])
def test_failed_run_lines(line, failed):
    assert bool(plots.RUN_FAILED.search(line)) == failed


# waveform files
def butterfly_file(tmp_path, rows=200, header=" ".join(plots.BUTTERFLY)):
    lines = [header]
    for index in range(rows):
        u = -0.5 + index / rows
        lines.append(f"{u:.6e} {max(u, 0):.6e} {max(-u, 0):.6e} {max(u, 0) / 2:.6e} {max(-u, 0) / 2:.6e}")
    path = tmp_path / "butterfly.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_known_butterfly(tmp_path):
    curves = plots.read_butterfly(butterfly_file(tmp_path))
    q, qb = curves["q_forced"]
    assert len(q) == 200 and q[-1] == pytest.approx(0.495) and qb[0] == pytest.approx(0.5)
    assert curves["qb_forced"][0][-1] == pytest.approx(0.2475)


@pytest.mark.parametrize("options, message", [
    ({"rows": 20}, "at least 100"),
    ({"rows": 0}, "at least 100"),
    ({"header": "v-sweep v(q) v(qb)"}, "header"),
])
def test_garbled_butterfly_fails(tmp_path, options, message):
    with pytest.raises(plots.PlotError, match=message):
        plots.read_butterfly(butterfly_file(tmp_path, **options))


def test_butterfly_with_a_word_fails(tmp_path):
    path = butterfly_file(tmp_path)
    path.write_text(path.read_text().replace("e-01", "e-0x", 1))
    with pytest.raises(plots.PlotError, match="not a number"):
        plots.read_butterfly(path)


def test_missing_butterfly_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="no butterfly file"):
        plots.read_butterfly(tmp_path / "butterfly.txt")


def test_empty_wave_file_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("")
    with pytest.raises(WaveError):
        read(path)
    path.write_text(" time v(clk) v(sleep)\n")
    with pytest.raises(WaveError, match="fewer than two"):
        read(path)


# generated files
def test_csv_says_where_it_comes_from(tmp_path):
    path = tmp_path / "plot.csv"
    plots.write_csv(path, "Bench access at ss; schematic periphery with the extracted core.", ["a", "b"], [[1, 2]])
    first, header, row = path.read_text().split("\n")[:3]
    assert first.startswith("# Generated by make plots (resumeram/plots.py)") and "Bench access" in first
    assert header == "a,b" and row == "1,2"
    with pytest.raises(plots.PlotError):
        plots.write_csv(path, "two\nlines", ["a"], [])


# sleep of the retention bench
def retention_waves(tau):
    sequence = plots.stimulus.SEQUENCES["retention"]()
    (rise, fall), = sequence.sleep[:1]
    time = numpy.linspace(0.0, sequence.stop, 20001)
    asleep = (time >= rise) & (time < fall)
    vdda = numpy.where(asleep, 0.7 + 0.5 * numpy.exp(-(time - rise) / tau), 1.2)
    columns = {"v(vdd)": numpy.full_like(time, 1.2), "v(sleep)": numpy.where(asleep, 1.2, 0.0),
               "v(vret)": numpy.full_like(time, 0.7), "v(xmacro.vdda)": vdda}
    return Waves(time, columns), sequence


def test_settled_sleep_has_no_drift():
    waves, sequence = retention_waves(20e-9)
    assert abs(plots.sleep_drift(waves, sequence)) < plots.SETTLED_DRIFT


def test_slow_discharge_is_drift():
    waves, sequence = retention_waves(250e-9)
    assert plots.sleep_drift(waves, sequence) < -plots.SETTLED_DRIFT
