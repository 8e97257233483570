# ============================================================================
# test_sizing.py : W/L = IDSMAX / (2 IC n u0Cox phiT^2) by hand
# ============================================================================

import math

import pytest

from resumeram import sizing


def test_equation_against_hand_case():
    # 1 uA at IC 0.03, n 1.3746, u0Cox 300 uA/V2, phiT 25.85 mV:
    # 2 * 0.03 * 1.3746 * 300e-6 * 25.85e-3^2 = 1.6533e-8 A, so W/L = 60.48
    ratio = sizing.aspect_ratio(1e-6, 0.03, 1.3746, 300e-6, 25.85e-3)
    assert ratio == pytest.approx(60.50, rel=1e-3)


def test_ratio_scales_with_current_and_inversely_with_ic():
    base = sizing.aspect_ratio(6e-6, 10.0, 1.5, 350e-6, 0.0235)
    assert sizing.aspect_ratio(12e-6, 10.0, 1.5, 350e-6, 0.0235) == pytest.approx(2 * base)
    assert sizing.aspect_ratio(6e-6, 20.0, 1.5, 350e-6, 0.0235) == pytest.approx(base / 2)


@pytest.mark.parametrize("bad", [0.0, -1.0, math.nan, math.inf])
def test_bad_inputs_raise(bad):
    with pytest.raises(ValueError):
        sizing.aspect_ratio(1e-6, bad, 1.4, 300e-6, 0.0259)


def test_width_below_minimum_moves_length():
    width, length = sizing.width_and_length(0.6, 0.30)
    assert width == sizing.MIN_WIDTH_UM
    assert length == pytest.approx(0.70, abs=0.01)


def test_width_at_chosen_length():
    width, length = sizing.width_and_length(700.0, 0.18)
    assert (width, length) == (pytest.approx(126.0), 0.18)
