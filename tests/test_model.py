# ============================================================================
# test_model.py : read-path model on synthetic block inputs
# ============================================================================

import json
import math

import numpy
import pytest
from scipy import special

from resumeram import model

VDD = 1.2
TRIP = 0.8


def inputs(**changes):
    """Constant currents, so every time is C times a swing over a current."""
    volts = numpy.linspace(0.0, VDD, 121)
    data = {"corner": "tt", "vdd": VDD, "temp": 27, "v": volts.tolist(), "k": 8,
            "trip": TRIP, "trip_sigma": 0.02, "read_sigma_ln": 0.04,
            "i_stack": [20e-6] * 121, "i_read_other": [0.0] * 121, "i_read0": [0.0] * 121,
            "i_replica_stacks": [160e-6] * 121, "i_replica_other": [0.0] * 121,
            "c_rbl_wire": 10e-15, "c_rbl_devices": 10e-15, "c_rblr_wire": 60e-15, "c_rblr_devices": 20e-15,
            "c_trim_unit": 4e-15,
            "t_clk_rwl": 2.0e-9, "t_clk_rwlr": 2.1e-9, "t_replica_sae": 0.5e-9, "t_replica_sae_sigma": 20e-12,
            "t_sae_width": 1.0e-9, "t_sae_q_rise": 0.3e-9, "t_sae_q_fall": 0.35e-9, "t_stage": 0.1e-9,
            "t_so_q": 0.2e-9}
    data.update(changes)
    return data


# ---------------------------------------------------------------------------
# discharge integral
# ---------------------------------------------------------------------------

def test_discharge_of_an_exponential_current():
    # i = i0 exp(v/v0): C times the integral of dv/i from a to b is C v0/i0 (exp(-a/v0) - exp(-b/v0))
    volts = numpy.linspace(0.0, VDD, 241)
    i0, v0, capacitance = 5e-6, 0.12, 25e-15
    current = i0 * numpy.exp(volts / v0)
    exact = capacitance * v0 / i0 * (math.exp(-TRIP / v0) - math.exp(-VDD / v0))
    assert model.discharge_time(capacitance, volts, current, VDD, TRIP) == pytest.approx(exact, rel=0.01)


def test_discharge_that_stalls_is_infinite():
    volts = numpy.linspace(0.0, VDD, 121)
    current = numpy.where(volts > 1.0, -1e-6, 1e-6)
    assert model.discharge_time(1e-15, volts, current, VDD, TRIP) == math.inf


def test_discharge_must_fall():
    with pytest.raises(model.ModelError):
        model.discharge_time(1e-15, numpy.linspace(0, VDD, 121), numpy.ones(121), TRIP, VDD)


def step_wordline(time=1e-9, current=20e-6):
    volts = numpy.linspace(0.0, VDD, 121)
    return model.Wordline([time - 1e-13, time], [0, VDD], volts, [numpy.zeros(121), numpy.full(121, current)],
                          [0, VDD]), volts


def test_discharge_under_a_step_wordline():
    wordline, volts = step_wordline()
    times = model.discharge(20e-15, wordline, numpy.zeros(121), VDD, TRIP + numpy.array([-0.05, 0.0, 0.05]),
                            [0.5, 1.0, 2.0])
    for row, scale in enumerate([0.5, 1.0, 2.0]):
        for column, offset in enumerate([-0.05, 0.0, 0.05]):
            expected = 1e-9 + 20e-15 * (VDD - TRIP - offset) / (scale * 20e-6)
            assert times[row, column] == pytest.approx(expected, rel=2e-3)


def test_discharge_follows_a_rising_wordline():
    # current in proportion to the wordline, which ramps from 0 to VDD over 1 ns from 1 ns: the bitline falls
    # as (i0/C) t^2 / (2 x 1 ns), so 0.4 V takes sqrt(2 x 1 ns x 0.4 C / i0)
    volts = numpy.linspace(0.0, VDD, 121)
    times = numpy.linspace(1e-9, 2e-9, 101)
    wordline = model.Wordline(times, (times - 1e-9) / 1e-9 * VDD, volts,
                              [numpy.zeros(121), numpy.full(121, 20e-6)], [0, VDD])
    crossing = model.discharge(20e-15, wordline, numpy.zeros(121), VDD, [TRIP], 1.0)[0]
    assert crossing == pytest.approx(1e-9 + numpy.sqrt(2 * 1e-9 * 0.4 * 20e-15 / 20e-6), rel=0.01)


def test_discharge_of_a_bitline_that_never_reaches_the_trip():
    wordline, volts = step_wordline()
    # the keeper's 30 uA beats the cell's 20 uA
    assert numpy.isinf(model.discharge(20e-15, wordline, numpy.full(121, -30e-6), VDD, [TRIP], 1.0)).all()


# ---------------------------------------------------------------------------
# read path against hand-computed times
# ---------------------------------------------------------------------------

def test_access_by_hand():
    path = model.ReadPath(inputs())
    # replica: 80 fF over 0.4 V at 160 uA is 0.2 ns; SAE at 2.1 + 0.2 + 0.5 = 2.8 ns; Q falls 0.35 ns later
    assert path.replica(0) == pytest.approx(0.2e-9, rel=1e-3)
    assert path.sae(0) == pytest.approx(2.8e-9, rel=1e-3)
    assert path.access(0) == pytest.approx(3.15e-9, rel=1e-3)
    # data bitline: 20 fF over 0.4 V at 20 uA is 0.4 ns
    assert path.bitline() == pytest.approx(0.4e-9, rel=1e-3)


def test_trim_codes_add_load_in_order():
    path = model.ReadPath(inputs())
    times = [path.replica(code) for code in model.CODES]
    assert numpy.all(numpy.diff(times) > 0)
    # one unit of 4 fF over 0.4 V at 160 uA
    assert path.segments(3)["trim_step"] == pytest.approx(10e-12, rel=1e-3)


def test_code_table_overrides_the_unit():
    codes = [0, 1, 2, 3, 8, 9, 10, 11]
    path = model.ReadPath(inputs(c_trim_codes=[value * 1e-15 for value in codes]))
    assert path.c_rblr(4) - path.c_rblr(0) == pytest.approx(8e-15)


def test_higher_trip_is_reached_sooner():
    path = model.ReadPath(inputs())
    assert path.bitline(offset=0.05) == pytest.approx(20e-15 * 0.35 / 20e-6, rel=1e-3)
    assert path.bitline(offset=-0.05) > path.bitline() > path.bitline(offset=0.05)


def test_late_cell_sets_access():
    # a cell too weak for SAE: Q follows its own trip, stage and latch
    path = model.ReadPath(inputs(i_stack=[2e-6] * 121))
    assert path.access(0) == pytest.approx(2.0e-9 + 4.0e-9 + 0.1e-9 + 0.2e-9, rel=1e-3)


def test_keeper_slows_the_bitline():
    slow = model.ReadPath(inputs(i_read_other=[-10e-6] * 121))
    assert slow.bitline() == pytest.approx(2 * model.ReadPath(inputs()).bitline(), rel=1e-3)


# ---------------------------------------------------------------------------
# failures and the trim search
# ---------------------------------------------------------------------------

def weak_inputs(**changes):
    # the latch closes at 3.0 ns at code 0 and each code adds 40 fF, 0.1 ns; a nominal cell switches at 2.5 ns
    return inputs(c_trim_unit=40e-15, t_sae_width=0.2e-9, **changes)


def quiet_die():
    """A die with every cell, column, replica and SAE chain at nominal."""
    die = model.Die(1)
    die.cells[:] = 0.0
    die.columns[:] = 0.0
    die.replica_stacks = die.chain = 0.0
    return die


def test_weak_cell_fails_low_codes():
    path = model.ReadPath(weak_inputs())
    die = quiet_die()
    # a cell at 1/3.2 of nominal switches at 2.0 + 1.28 + 0.1 = 3.38 ns; the latch closes at 3.0 + 0.1 code ns
    die.cells[5, 9] = math.log(1 / 3.2) / 0.04
    assert model.march_passes(path, die, 3) is False
    assert model.march_passes(path, die, 4) is True
    fails, droops = die.read_failures(path, 0)
    assert fails.sum() == 1 and fails[5, 9] and not droops
    code, passing = model.trim_search(path, die)
    assert passing == [4, 5, 6, 7] and code == 5


def test_trim_search_saturates_and_fails():
    path = model.ReadPath(weak_inputs())
    die = quiet_die()
    # switches at 3.62 ns, between the closes of codes 6 and 7
    die.cells[0, 0] = math.log(1 / 3.8) / 0.04
    assert model.trim_search(path, die) == (7, [7])
    die.cells[0, 0] = math.log(1 / 10) / 0.04
    assert model.trim_search(path, die) == (None, [])


def test_march_finds_each_failing_cell_once_per_read_of_one():
    fails = numpy.zeros((16, 16), dtype=bool)
    fails[3, 4] = fails[12, 0] = True
    found = model.march_c(model.ModelMemory(fails))
    # a cell that reads 1 as 0 is seen by the two r1 elements
    assert sorted({(word, bit) for _, word, bit, _ in found}) == [(3, 4), (12, 0)]
    assert {element for element, *_ in found} == {2, 4}


def test_droop_fails_every_zero():
    found = model.march_c(model.ModelMemory(numpy.zeros((16, 16), dtype=bool), droops=True))
    assert {element for element, *_ in found} == {1, 3, 5}


def test_failure_rate_falls_with_code():
    path = model.ReadPath(weak_inputs(read_sigma_ln=0.4))
    rates = [model.failure_rates(path, code)["die"] for code in (0, 2, 4)]
    assert rates[0] > rates[1] > rates[2]
    assert 0.0 <= rates[2] < 1.0


def test_failure_rate_of_a_lone_margin():
    # no die or column spread: a cell fails when its bitline takes over 0.9 ns, below 0.444 of nominal current
    path = model.ReadPath(weak_inputs(trip_sigma=0.0, t_replica_sae_sigma=0.0, read_sigma_ln=0.4))
    rates = model.failure_rates(path, 0)
    cell = special.ndtr(math.log(0.4 / 0.9) / 0.4)
    assert rates["cell"] == pytest.approx(cell, rel=0.02)
    assert rates["die"] == pytest.approx(1 - (1 - cell) ** 256, rel=0.02)


def test_hold_failure_and_march_with_sleep():
    hold = {"vret": [0.7, 0.3], "snm_mean": [0.18, 0.02], "snm_sigma": [0.02, 0.02]}
    assert model.hold_failure(hold, 0.3) == pytest.approx(0.1587, abs=1e-3)
    die = model.Die(3)
    die.hold[:] = 0.0
    assert model.hold_passes(hold, 0.7, die) and model.hold_passes(hold, 0.3, die)
    # one cell below zero SNM is seen whichever state it falls into
    die.hold[2, 2] = -1.5
    for prefers in (0, 1):
        die.prefers[2, 2] = prefers
        assert not model.hold_passes(hold, 0.3, die)
        assert model.hold_passes(hold, 0.7, die)


# ---------------------------------------------------------------------------
# bad inputs
# ---------------------------------------------------------------------------

def test_missing_input_fails():
    data = inputs()
    del data["t_clk_rwlr"]
    with pytest.raises(model.ModelError, match="t_clk_rwlr"):
        model.ReadPath(data)


def test_garbled_inputs_fail(tmp_path):
    with pytest.raises(model.ModelError):
        model.ReadPath(inputs(trip="high"))
    with pytest.raises(model.ModelError):
        model.ReadPath(inputs(c_rbl_wire=float("nan")))
    with pytest.raises(model.ModelError):
        model.ReadPath(inputs(i_stack=[1e-6] * 50))
    with pytest.raises(model.ModelError):
        model.ReadPath(inputs(trip=1.5))
    broken = tmp_path / "inputs.json"
    broken.write_text('{"vdd": 1.2,')
    with pytest.raises(model.ModelError):
        model.load(broken)
    with pytest.raises(model.ModelError):
        model.load(tmp_path / "absent.json")
    good = tmp_path / "good.json"
    good.write_text(json.dumps(inputs()))
    assert model.load(good)["vdd"] == VDD
