# ============================================================================
# test_model_bench.py : model bench, trim bench and trim record
# ============================================================================

import numpy
import pytest

from resumeram import model, model_bench, stimulus, trim, trim_bench, trim_record
from resumeram.waves import Waves

VDD = 1.2
TRIP = 0.8
STEP = 0.01e-9


def ramp(time, start, level_from, level_to, width=0.2e-9):
    share = numpy.clip((time - start) / width, 0.0, 1.0)
    return level_from + share * (level_to - level_from)


def access_waves(sae_delay=3.0e-9, q_delay=3.5e-9, q_fall_delay=None, replica_delay=0.3e-9):
    """Access bench data with known segments: each read of word 15 raises RWL 2 ns after its clock edge, RWLR
    2.1 ns after, a bitline trip 0.5 ns after RWL, RBLR's 0.3 ns after RWLR, SAE and Q at the given delays."""
    sequence = stimulus.access()
    time = numpy.arange(0.0, sequence.stop, STEP)
    zero = numpy.zeros_like(time)
    columns = {"v(vdd)": zero + VDD, "v(clk)": zero.copy(), "v(xmacro.dec_done)": zero.copy(),
               "v(xmacro.rwl15)": zero.copy(), "v(xmacro.rwl0)": zero.copy(), "v(xmacro.rwlr)": zero.copy(),
               "v(xmacro.sae)": zero.copy(), "v(xmacro.rblr)": zero + VDD}
    # trip copy on a slow ramp: its output rises as the ramp passes 0.8 V
    columns["v(rbl_t)"] = numpy.interp(time, [0, 2e-9, sequence.stop], [VDD, VDD, 0.0])
    columns["v(xtrip.so)"] = numpy.where(columns["v(rbl_t)"] < TRIP, VDD, 0.0)
    for bit in range(16):
        columns[f"v(xmacro.rbl{bit})"] = zero + VDD
        columns[f"v(xmacro.xsense{bit}.so)"] = zero.copy()
        columns[f"v(q{bit})"] = zero + VDD
    for entry in sequence.reads():
        edge = entry.clock.time
        columns["v(clk)"] += ramp(time, edge - 0.1e-9, 0, VDD) - ramp(time, edge + entry.clock.high, 0, VDD)
        columns["v(xmacro.dec_done)"] += ramp(time, edge + 0.9e-9, 0, VDD) - ramp(time, edge + 8e-9, 0, VDD)
        columns["v(xmacro.rwlr)"] += ramp(time, edge + 2.0e-9, 0, VDD) - ramp(time, edge + 8e-9, 0, VDD)
        columns["v(xmacro.rblr)"] -= ramp(time, edge + 2.1e-9 + replica_delay - 0.1e-9, 0, 1.0)
        columns["v(xmacro.rblr)"] += ramp(time, edge + 9e-9, 0, 1.0)
        columns["v(xmacro.sae)"] += ramp(time, edge + sae_delay - 0.1e-9, 0, VDD) - ramp(time, edge + 7e-9, 0, VDD)
        if entry.expected:
            columns["v(xmacro.rwl15)"] += ramp(time, edge + 1.9e-9, 0, VDD) - ramp(time, edge + 8e-9, 0, VDD)
            for bit in range(16):
                columns[f"v(xmacro.rbl{bit})"] -= ramp(time, edge + 2.5e-9 - 0.1e-9, 0, 1.0)
                columns[f"v(xmacro.rbl{bit})"] += ramp(time, edge + 9e-9, 0, 1.0)
                columns[f"v(xmacro.xsense{bit}.so)"] += ramp(time, edge + 2.6e-9, 0, VDD) - ramp(time, edge + 9e-9, 0, VDD)
        else:
            columns["v(xmacro.rwl0)"] += ramp(time, edge + 1.9e-9, 0, VDD) - ramp(time, edge + 8e-9, 0, VDD)
        level = VDD if entry.expected else 0.0
        moment = q_delay if entry.expected or q_fall_delay is None else q_fall_delay
        for bit in range(16):
            previous = VDD if entry.previous else 0.0
            columns[f"v(q{bit})"] = numpy.where(time >= edge + moment - 0.1e-9,
                                                ramp(time, edge + moment - 0.1e-9, previous, level), columns[f"v(q{bit})"])
    return Waves(time, columns)


def test_transistor_segments_of_a_known_read():
    segments = model_bench.transistor_segments(access_waves(), access_waves(replica_delay=0.29e-9))
    expected = {"clk_to_rwl": 2.0, "clk_to_rwlr": 2.1, "rwl_to_trip": 0.5, "rwlr_to_replica_trip": 0.3,
                "replica_trip_to_sae": 0.6, "trip_to_sae": 0.5, "sae_to_q": 0.5, "access": 3.5}
    for name, value in expected.items():
        assert segments[name] * 1e9 == pytest.approx(value, abs=0.02), name
    assert segments["trim_step"] * 1e12 == pytest.approx(10, abs=3)


def test_latest_q_edge_sets_access_either_way():
    falling = model_bench.transistor_segments(access_waves(q_fall_delay=3.8e-9), access_waves())
    rising = model_bench.transistor_segments(access_waves(q_delay=3.8e-9, q_fall_delay=3.5e-9), access_waves())
    for segments in (falling, rising):
        assert segments["access"] * 1e9 == pytest.approx(3.8, abs=0.02)
        assert segments["sae_to_q"] * 1e9 == pytest.approx(0.8, abs=0.02)
    assert rising["rwl_to_trip"] * 1e9 == pytest.approx(0.5, abs=0.02)


def test_trim_step_sign_follows_the_code():
    # RBLR later at the trimmed code than at the code below gives a positive step, whatever SAE does
    segments = model_bench.transistor_segments(access_waves(replica_delay=0.32e-9, sae_delay=2.9e-9), access_waves())
    assert segments["trim_step"] * 1e12 == pytest.approx(20, abs=3)
    segments = model_bench.transistor_segments(access_waves(), access_waves(replica_delay=0.32e-9))
    assert segments["trim_step"] * 1e12 == pytest.approx(-20, abs=3)


def test_compare_reports_each_error_against_access():
    measured = {"clk_to_rwl": 2e-9, "rwl_to_trip": 0.5e-9, "trim_step": 10e-12, "sae_to_q": 0.5e-9, "access": 4e-9}
    predicted = dict(measured, clk_to_rwl=2.4e-9, access=5e-9)
    figures = model_bench.compare(predicted, measured)
    assert figures["clk_to_rwl_error_pct"] == pytest.approx(10.0)
    assert figures["access_error_pct"] == pytest.approx(25.0)
    assert figures["model_trim_step_ps"] == pytest.approx(10.0)
    assert figures["segments_within_budget"] == 0
    # a model that halves every segment is off by half the access time
    halved = {name: value / 2 for name, value in measured.items()}
    assert model_bench.compare(halved, measured)["access_error_pct"] == pytest.approx(50.0)
    assert model_bench.compare(measured, measured)["segments_within_budget"] == 1


def test_access_deck_makes_includes_absolute_and_drops_code7():
    text = model_bench.access_deck("/h.spice", "/n.spice", "/c.spice")
    lines = text.splitlines()
    assert lines[1:4] == [".include /h.spice", ".include /n.spice", ".include /c.spice"]
    includes = [line.split()[1] for line in lines if line.startswith(".include")]
    assert all(path.startswith("/") for path in includes)
    assert any(path.endswith("spice/resumeram.spice") for path in includes)
    assert "wave_code7" not in text and "trim_offset = 7" not in text
    assert "wrdata wave_trim.txt" in text and "wrdata wave_below.txt" in text and "rusage" in text


def test_kit_cells_copies_what_is_used(tmp_path, monkeypatch):
    library = tmp_path / "cells.spice"
    library.write_text(".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\nX0 a b\n.ends\n"
                       ".subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X\nX1 c d\n.ends\n")
    monkeypatch.setattr(model_bench, "KIT_CELLS", library)
    out = tmp_path / "used.spice"
    model_bench.kit_cells("x1 a 0 0 v v y sky130_fd_sc_hd__inv_1\n", out)
    assert "inv_1" in out.read_text() and "buf_2" not in out.read_text()
    with pytest.raises(model_bench.BenchError):
        model_bench.kit_cells("x1 a sky130_fd_sc_hd__nand9_1\n", out)


# ---------------------------------------------------------------------------
# trim record
# ---------------------------------------------------------------------------

def test_record_round_trip(tmp_path):
    path = tmp_path / "codes.sp"
    codes = {"tt": 1, "ss": 3, "ff": 0, "sf": 7, "fs": 2}
    trim_record.write_codes(codes, ["tt: a note"], path)
    assert trim_record.read_codes(path) == codes
    assert "Generated by make trim" in path.read_text()


def test_committed_record_reads():
    codes = trim_record.read_codes()
    assert sorted(codes) == sorted(trim_record.CORNERS)


def test_bad_records_fail(tmp_path):
    path = tmp_path / "codes.sp"
    with pytest.raises(trim_record.RecordError):
        trim_record.read_codes(path)
    path.write_text(".param trim_table = {process_index == 0 ? 1 : 2}\n")
    with pytest.raises(trim_record.RecordError):
        trim_record.read_codes(path)
    path.write_text(".param trim_table = {process_index == 0 ? 1 : process_index == 1 ? 9 : "
                    "process_index == 2 ? 1 : process_index == 3 ? 1 : 1}\n")
    with pytest.raises(trim_record.RecordError):
        trim_record.read_codes(path)
    with pytest.raises(trim_record.RecordError):
        trim_record.write_codes({"tt": 1}, [], path)


def test_confirmation_reads_the_trim_table_log(tmp_path):
    lines = []
    for code in range(8):
        lines += [f"slack_weak_c{code} = {-0.2 + 0.1 * code:.3f}", f"read_ok_c{code} = {1 if code else 0}"]
    (tmp_path / "run.log").write_text("\n".join(lines) + "\n")
    results = trim.confirm(tmp_path, range(8))
    assert [results[code]["passes"] for code in range(8)] == [False, False, False, True, True, True, True, True]
    (tmp_path / "run.log").write_text("slack_weak_c0 = 0.1\n")
    with pytest.raises(trim.TrimError):
        trim.confirm(tmp_path, range(8))
    (tmp_path / "run.log").write_text("slack_weak_c0 = 0.1\nslack_weak_c0 = 0.2\nread_ok_c0 = 1\n")
    with pytest.raises(trim.TrimError):
        trim.confirm(tmp_path, [0])


def test_trim_bench_figures_on_a_leading_replica():
    from test_model import quiet_die, weak_inputs
    path = model.ReadPath(weak_inputs())
    die = quiet_die()
    die.cells[1, 1] = numpy.log(1 / 3.2) / 0.04
    result = trim_bench.figures(path, die, recorded=5)
    assert result["trim_code"] == 5 and result["trim_mismatch"] == 0 and result["trim_covered"] == 1
    assert result["highest_failing_code"] == 3
    result = trim_bench.figures(path, die, recorded=2)
    assert result["trim_mismatch"] == 3


def test_agreement_table(tmp_path):
    lines = []
    for name, _ in model_bench.SEGMENTS:
        unit = "ps" if name == "trim_step" else "ns"
        lines += [f"model_{name}_{unit} = 2.5", f"tran_{name}_{unit} = 2.0", f"{name}_error_pct = 12.5"]
    log = tmp_path / "command.log"
    log.write_text("\n".join(lines) + "\n")
    table = model_bench.agreement(log, "tt")
    assert "access time (ns)       2.500 2.000       12.50   15" in table
    log.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(model_bench.BenchError, match="access_error_pct"):
        model_bench.agreement(log, "tt")
