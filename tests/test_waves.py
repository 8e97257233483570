# ============================================================================
# test_waves.py : wave reading and crossing measures
# ============================================================================

import numpy
import pytest

from resumeram.waves import MissingEdge, WaveError, read
from synthetic import ramp, write


@pytest.fixture
def edges(tmp_path):
    time = numpy.linspace(0, 10e-9, 1001)
    columns = {"v(a)": ramp(time, 2e-9, 0.0, 1.2, 1e-9), "v(b)": ramp(time, 6e-9, 1.2, 0.0, 1e-9)}
    return read(write(tmp_path / "wave.txt", time, columns))


# known answers
def test_rise_crossing_at_half_swing(edges):
    assert edges.cross("v(a)", 0.6, "rise") == pytest.approx(2.5e-9, rel=1e-3)


def test_fall_crossing_at_quarter_swing(edges):
    assert edges.cross("v(b)", 0.3, "fall") == pytest.approx(6.75e-9, rel=1e-3)


def test_average_and_integral(edges):
    assert edges.average("v(a)", 4e-9, 8e-9) == pytest.approx(1.2, rel=1e-6)
    assert edges.integral("v(a)", 2e-9, 3e-9) == pytest.approx(0.6e-9, rel=1e-3)


# swapped edges and windows
def test_swapped_edge_is_missing(edges):
    with pytest.raises(MissingEdge):
        edges.cross("v(a)", 0.6, "fall")
    with pytest.raises(MissingEdge):
        edges.cross("v(b)", 0.6, "rise")


def test_edge_outside_window_is_missing(edges):
    with pytest.raises(MissingEdge):
        edges.cross("v(a)", 0.6, "rise", start=3e-9)


def test_value_outside_run_fails(edges):
    with pytest.raises(WaveError):
        edges.at("v(a)", 11e-9)
    with pytest.raises(WaveError):
        edges.average("v(a)", 5e-9, 12e-9)


def test_unknown_vector_fails(edges):
    with pytest.raises(WaveError):
        edges["v(c)"]


# missing and garbled files
def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveError):
        read(tmp_path / "none.txt")


@pytest.mark.parametrize("text", [
    "",
    "1e-9 0.5\n2e-9 0.6\n",
    "time v(a)\n0 0.1\n1e-9 0.x\n",
    "time v(a)\n0 0.1\n1e-9 nan\n",
    "time v(a)\n0 0.1\n1e-9 0.2 0.3\n",
    "time v(a)\n1e-9 0.1\n0 0.2\n",
    "time v(a)\n0 0.1\n",
    "time v(a) v(a)\n0 0.1 0.1\n1e-9 0.2 0.2\n",
])
def test_garbled_file_fails(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(WaveError):
        read(path)


def test_required_vector_missing_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(a)\n0 0.1\n1e-9 0.2\n")
    with pytest.raises(WaveError):
        read(path, required=["v(b)"])


# a crossing inside the window whose simulator points lie on both sides of a window end
@pytest.fixture
def coarse(tmp_path):
    time = numpy.array([0.0, 1e-9, 3e-9, 4e-9, 6e-9, 8e-9, 9e-9, 10e-9])
    columns = {"v(a)": numpy.interp(time, [0, 2e-9, 4e-9, 10e-9], [0.0, 0.0, 1.2, 1.2]),
               "v(b)": numpy.interp(time, [0, 5e-9, 9e-9, 10e-9], [1.2, 1.2, 0.0, 0.0])}
    return read(write(tmp_path / "wave.txt", time, columns))


def test_crossing_before_a_window_end_between_points(coarse):
    # v(a) crosses 0.6 V at 3 ns, between its points at 3 and 4 ns: inside a window that ends at 3.5 ns
    assert coarse.cross("v(a)", 0.6, "rise", 0, 3.5e-9) == pytest.approx(3e-9, rel=1e-6)
    # v(b) crosses 0.6 V at 7 ns, between its points at 6 and 8 ns: inside a window that starts at 6.5 ns
    assert coarse.cross("v(b)", 0.6, "fall", 6.5e-9, 10e-9) == pytest.approx(7e-9, rel=1e-6)


def test_crossing_after_a_window_end_is_missing(coarse):
    with pytest.raises(MissingEdge):
        coarse.cross("v(a)", 0.6, "rise", 0, 2.9e-9)
    with pytest.raises(MissingEdge):
        coarse.cross("v(b)", 0.6, "fall", 7.1e-9, 10e-9)
