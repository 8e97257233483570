# ============================================================================
# test_char.py : extraction of slope, m0, DIBL and IS on known sweeps
# ============================================================================

import math
import pathlib

import numpy as np
import pytest

from resumeram import char

CASES = pathlib.Path(__file__).parent / "cases"

SLOPE_MV_DEC = 80.0
DIBL_MV_V    = 60.0
TEMP_C       = 27.0
VDS_LO       = 0.05
VDS_HI       = 1.1
ISPEC        = 1e-6
VT0          = 0.45


def write_sweep(path, vgs, id_lo, id_hi, vsb=0.0, temp=TEMP_C, w_um=1.0, l_um=0.5, header=None):
    names = header or char.COLUMNS
    rows = [" ".join(names)]
    for gate, low, high in zip(vgs, id_lo, id_hi):
        values = {"vgs": gate, "vsb": vsb, "vds_lo": VDS_LO, "id_lo": low, "vds_hi": VDS_HI,
                  "id_hi": high, "temp": temp, "w_um": w_um, "l_um": l_um}
        rows.append(" ".join(f"{values[name]:.9e}" for name in char.COLUMNS))
    path.write_text("\n".join(rows) + "\n")
    return path


def exponential(vgs, dibl_mv_v=DIBL_MV_V):
    """I = I0 10^((VGS + DIBL VDS) / S) (1 - exp(-VDS / phiT))."""
    phi_t = char.thermal_voltage(TEMP_C)

    def current(vds):
        return 1e-12 * 10 ** ((vgs + 1e-3 * dibl_mv_v * vds) / (1e-3 * SLOPE_MV_DEC)) * (1 - np.exp(-vds / phi_t))
    return current(VDS_LO), current(VDS_HI)


def charge_based(vgs):
    """I = IS ln^2(1 + exp((VGS - VT0 + DIBL VDS) / (2 n phiT))), forward part only."""
    phi_t = char.thermal_voltage(TEMP_C)
    n = 1e-3 * SLOPE_MV_DEC / (phi_t * math.log(10))

    def current(vds):
        forward = np.logaddexp(0, (vgs - VT0 + 1e-3 * DIBL_MV_V * vds) / (2 * n * phi_t)) ** 2
        reverse = np.logaddexp(0, (vgs - VT0 + 1e-3 * DIBL_MV_V * vds - n * vds) / (2 * n * phi_t)) ** 2
        return ISPEC * 2.0 * (forward - reverse)
    return current(VDS_LO), current(VDS_HI)


@pytest.fixture
def vgs():
    return np.linspace(0.0, 0.6, 121)


# ---------------------------------------------------------------------------
# Recovery of known values
# ---------------------------------------------------------------------------

def test_exponential_slope_m0_dibl(tmp_path, vgs):
    path = write_sweep(tmp_path / "exp.txt", vgs, *exponential(vgs))
    result = char.extract(char.load_sweep(path))
    phi_t = char.thermal_voltage(TEMP_C)
    assert result["slope_mv_dec"] == pytest.approx(SLOPE_MV_DEC, rel=0.01)
    assert result["m0"] == pytest.approx(1e-3 * SLOPE_MV_DEC / (phi_t * math.log(10)) - 1, rel=0.02)
    assert result["dibl_mv_v"] == pytest.approx(DIBL_MV_V, abs=2.0)


def test_dibl_sign_follows_the_shift(tmp_path, vgs):
    path = write_sweep(tmp_path / "neg.txt", vgs, *exponential(vgs, dibl_mv_v=-DIBL_MV_V))
    assert char.extract(char.load_sweep(path))["dibl_mv_v"] == pytest.approx(-DIBL_MV_V, abs=2.0)


def test_swapped_curves_give_negative_dibl(tmp_path, vgs):
    low, high = exponential(vgs)
    path = write_sweep(tmp_path / "swap.txt", vgs, high * (1 - math.exp(-VDS_LO / char.thermal_voltage(TEMP_C))), low)
    assert char.extract(char.load_sweep(path))["dibl_mv_v"] < 0


def test_charge_based_specific_current(tmp_path):
    vgs = np.linspace(0.0, 1.2, 241)
    path = write_sweep(tmp_path / "ekv.txt", vgs, *charge_based(vgs), w_um=2.0, l_um=0.5)
    result = char.extract(char.load_sweep(path))
    assert result["slope_mv_dec"] == pytest.approx(SLOPE_MV_DEC, rel=0.02)
    assert result["dibl_mv_v"] == pytest.approx(DIBL_MV_V, abs=3.0)
    assert result["ispec_square"] == pytest.approx(2.0 * ISPEC / 4.0, rel=0.1)
    assert result["vt0"] == pytest.approx(VT0 - 1e-3 * DIBL_MV_V * VDS_HI, abs=0.01)


# ---------------------------------------------------------------------------
# Bad input
# ---------------------------------------------------------------------------

def test_missing_file_raises(tmp_path):
    with pytest.raises(char.SweepError, match="no such sweep"):
        char.load_sweep(tmp_path / "absent.txt")


def test_empty_file_raises(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    with pytest.raises(char.SweepError, match="empty"):
        char.load_sweep(path)


@pytest.mark.parametrize("case, message", [
    ("char_header_only.txt",   "points"),
    ("char_truncated.txt",     "truncated"),
    ("char_non_numeric.txt",   "non-numeric"),
    ("char_nan.txt",           "NaN"),
    ("char_non_monotonic.txt", "strictly increasing"),
    ("char_negative.txt",      "not positive"),
    ("char_columns.txt",       "columns missing"),
])
def test_garbled_cases_raise(case, message):
    with pytest.raises(char.SweepError, match=message):
        char.load_sweep(CASES / case)


def test_flat_sweep_raises(tmp_path, vgs):
    flat = np.full_like(vgs, 1e-9)
    path = write_sweep(tmp_path / "flat.txt", vgs, flat, flat)
    with pytest.raises(char.SweepError):
        char.extract(char.load_sweep(path))
