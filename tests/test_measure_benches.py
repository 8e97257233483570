# ============================================================================
# test_measure_benches.py : retention, energy, margin and wake figures
# ============================================================================

import numpy
import pytest

from resumeram import measure, stimulus
from resumeram.waves import Waves, WaveError
from synthetic import VDD, macro, ramp


def waves_from(sequence, **extra):
    time, columns = macro(sequence)
    for name, make in extra.items():
        columns[name] = make(time)
    return Waves(time, {name.lower(): values for name, values in columns.items()})


def sleepy():
    clocks = [stimulus.Clock(10e-9, "read", 0), stimulus.Clock(600e-9, "read", 1)]
    return stimulus.Sequence("sleepy", clocks, 640e-9, sleep=[(50e-9, 550e-9)], cells={0: 0x1234, 1: 0xEDCB},
                             q_start=0xEDCB)


# retention
def retention_waves(settle=100e-9, vret_amps=200e-9, vddm_amps=10e-9, vdd_amps=50e-9, held=0.69):
    sequence = sleepy()

    def vdda(time):
        falling = ramp(time, 50e-9, VDD, held, settle)
        return numpy.where(time < 550e-9, falling, ramp(time, 550e-9, 0.7, VDD, 5e-9))

    asleep = lambda time: (time > 50e-9) & (time < 550e-9)
    return sequence, waves_from(sequence, **{
        "v(vret)": lambda time: numpy.full_like(time, 0.7), "v(xmacro.vdda)": vdda,
        "i(vvret)": lambda time: numpy.where(asleep(time), -vret_amps, 1e-12),
        "i(vvddm)": lambda time: numpy.where(asleep(time), -vddm_amps, -1e-6),
        "i(vvdd)": lambda time: numpy.where(asleep(time), -vdd_amps, -1e-6)})


def test_retention_counts_vret_and_header():
    sequence, waves = retention_waves()
    figures = measure.retention(waves, sequence, [])
    assert figures["i_retention_na"] == pytest.approx(210, rel=0.01)
    assert figures["i_periphery_na"] == pytest.approx(50, rel=0.01)
    assert figures["vret_drop_mv"] == pytest.approx(10, abs=0.5)
    assert figures["errors"] == 0


@pytest.mark.parametrize("vret_amps, vddm_amps", [(200e-9, -10e-9), (-10e-9, 200e-9)])
def test_retention_counts_a_sinking_pin_by_magnitude(vret_amps, vddm_amps):
    sequence, waves = retention_waves(vret_amps=vret_amps, vddm_amps=vddm_amps)
    assert measure.retention(waves, sequence, [])["i_retention_na"] == pytest.approx(210, rel=0.01)


def test_retention_window_waits_for_vdda():
    sequence, waves = retention_waves(settle=300e-9)
    # within 20 mV of VRET 0.7 V once 0.48 V of the 0.51 V ramp is done
    assert measure.settled_window(waves, sequence, VDD)[1] == pytest.approx(50e-9 + 300e-9 * 0.48 / 0.51, abs=2e-9)


def test_retention_without_settling_gives_no_sleep_figure():
    sequence, waves = retention_waves(settle=480e-9)
    report = []
    figures = measure.retention(waves, sequence, report)
    assert "i_retention_na" not in figures and "vret_drop_mv" not in figures
    assert report and "never came within" in report[-1] or "settled only" in report[-1]


@pytest.mark.parametrize("amps", [-2e-6, 2e-6])
def test_active_vret_current_by_magnitude(amps):
    sequence, waves = retention_waves()
    waves.columns["i(vvret)"] = numpy.where(waves.time > 625e-9, -amps, waves.columns["i(vvret)"])
    figures = measure.retention(waves, sequence, [])
    assert figures["vret_active_abs_na"] == pytest.approx(2000, rel=0.01)
    assert figures["vret_active_na"] == pytest.approx(amps * 1e9, rel=0.01)


def test_retention_without_current_fails():
    sequence, waves = retention_waves()
    del waves.columns["i(vvret)"]
    with pytest.raises(WaveError):
        measure.retention(waves, sequence, [])


# energy
def test_energy_known_answer():
    clocks = [stimulus.Clock(10e-9 + 20e-9 * i, op, 0, 0x00FF) for i, op in enumerate(["write", "read"] * 2)]
    sequence = stimulus.Sequence("pairs", clocks, 90e-9)
    waves = waves_from(sequence, **{"v(vddm)": lambda time: numpy.full_like(time, VDD),
                                    "v(vret)": lambda time: numpy.full_like(time, 0.7),
                                    "i(vvdd)": lambda time: numpy.full_like(time, -10e-6),
                                    "i(vvddm)": lambda time: numpy.full_like(time, -5e-6),
                                    "i(vvret)": lambda time: numpy.zeros_like(time)})
    # 15 uA at 1.2 V for 82 ns over two pairs
    assert measure.energy(waves, sequence, [])["e_pair_pj"] == pytest.approx(15e-6 * VDD * 82e-9 / 2 * 1e12, rel=0.01)


# bitline margin
def trip_columns(time, trip):
    """The bench's trip copy: a ramp from VDD down at 0.1 V/ns from 2 ns, switching as it passes trip."""
    ramp_level = numpy.clip(VDD - (time - 2e-9) * 1e8, 0, VDD)
    crossing = 2e-9 + (VDD - trip) / 1e8
    return {"v(rbl_t)": ramp_level, "v(xtrip.so)": ramp(time, crossing - 0.1e-9, 0, VDD)}


def margin_waves(trip=0.8, high=1.1, low=0.6):
    sequence = stimulus.rbl_margin()
    # SAE high from 14 to 16 ns, so the latches close as the low bitlines reach low
    extra = {"v(xmacro.sae)": lambda time: ramp(time, 14e-9, 0, VDD) - ramp(time, 16e-9, 0, VDD)}
    for bit in range(stimulus.BITS):
        if sequence.cells[stimulus.MARGIN_ROW] >> bit & 1:
            # falls from VDD at 1 V/ns from 14 ns to low at 16.1 ns
            extra[f"v(xmacro.rbl{bit})"] = lambda time: numpy.clip(VDD - (time - 14e-9) * 1e9 * (VDD - low) / 2.1, 0, VDD)
        else:
            extra[f"v(xmacro.rbl{bit})"] = lambda time: numpy.full_like(time, high)
    sequence, waves = sequence, waves_from(sequence, **extra)
    waves.columns |= trip_columns(waves.time, trip)
    return sequence, waves


def test_margin_high_side_known_answer():
    sequence, waves = margin_waves(trip=0.8, high=1.0)
    figures = measure.rbl_margin(waves, sequence, [])
    assert figures["trip_v"] == pytest.approx(0.8, abs=0.01)
    assert figures["margin_high_mv"] == pytest.approx(200, abs=10)


def test_margin_low_side_is_taken_as_the_latches_close():
    # at SAE rise the low bitlines are still near VDD, so a margin taken there is negative
    sequence, waves = margin_waves(trip=0.8, high=1.2, low=0.5)
    figures = measure.rbl_margin(waves, sequence, [])
    assert figures["margin_low_mv"] == pytest.approx(300, abs=15)


def test_margin_without_sae_fall_fails():
    sequence, waves = margin_waves()
    waves.columns["v(xmacro.sae)"] = ramp(waves.time, 14e-9, 0, VDD)
    with pytest.raises(WaveError):
        measure.rbl_margin(waves, sequence, [])


def test_margin_takes_the_smaller_side_both_ways():
    sequence, waves = margin_waves(trip=0.8, high=0.9, low=0.4)
    figures = measure.rbl_margin(waves, sequence, [])
    assert figures["margin_mv"] == pytest.approx(figures["margin_high_mv"]) and figures["margin_high_mv"] < 150
    sequence, waves = margin_waves(trip=0.8, high=1.2, low=0.7)
    figures = measure.rbl_margin(waves, sequence, [])
    assert figures["margin_mv"] == pytest.approx(figures["margin_low_mv"]) and figures["margin_low_mv"] < 150


# wake
def wake_waves(ready_delay):
    sequence = stimulus.wake()

    def ready(time):
        level = numpy.full_like(time, VDD)
        for rise, fall in sequence.sleep:
            level = numpy.where((time >= rise) & (time < fall + ready_delay), 0.0, level)
        return level

    extra = {"v(ready)": ready, "v(xmacro.vdda)": lambda time: numpy.full_like(time, VDD),
             "v(vret)": lambda time: numpy.full_like(time, 0.7)}
    for row in (0, 3):
        extra[f"v(xmacro.rwl{row})"] = lambda time, row=row: sum(
            ramp(time, clock.time + 4e-9, 0, VDD) - ramp(time, clock.time + 8e-9, 0, VDD)
            for clock in sequence.clocks if clock.address == row and clock.op == "read")
    for bit in range(stimulus.BITS):
        extra[f"v(xmacro.rbl{bit})"] = lambda time: numpy.full_like(time, VDD)
    time, columns = macro(sequence, access=6e-9)
    columns |= {name: make(time) for name, make in extra.items()}
    return sequence, Waves(time, columns)


def test_wake_known_answer():
    sequence, waves = wake_waves(ready_delay=10e-9)
    figures = measure.wake(waves, sequence, [])
    # ideal Q is valid 6.1 ns after the read clocked 5.5 ns after SLEEP falls
    assert figures["t_wake_ns"] == pytest.approx(11.6, abs=0.2)
    assert figures["errors"] == 0
    assert figures["vdda_at_rwl"] == pytest.approx(1.0)


def test_wake_first_clock_inside_rule_fails():
    sequence, waves = wake_waves(ready_delay=10e-9)
    # SLEEP reaches the pin 1.5 ns late, so the first clock follows it by 4 ns
    late = numpy.interp(waves.time - 1.5e-9, waves.time, waves.columns["v(sleep)"])
    waves.columns["v(sleep)"] = late
    with pytest.raises(measure.MeasureError, match="first clock"):
        measure.wake(waves, sequence, [])


def test_wake_second_clock_inside_rule_fails():
    sequence, waves = wake_waves(ready_delay=stimulus.READY_BOUND + 5e-9)
    with pytest.raises(measure.MeasureError):
        measure.wake(waves, sequence, [])


# wordline glitches
def glitch_waves(bump=0.0, late=0.0, at=100e-9):
    sequence = stimulus.checkerboard_short()
    extra = {}
    for kind in ("rwl", "wwl"):
        for row in range(stimulus.WORDS):
            def line(time, kind=kind, row=row):
                level = numpy.zeros_like(time)
                for clock in sequence.clocks:
                    if clock.address == row and clock.op == ("read" if kind == "rwl" else "write"):
                        level += ramp(time, clock.time + 8e-9 + late, 0, VDD) - ramp(time, clock.time + 12e-9 + late, 0, VDD)
                if kind == "rwl" and row == 3:
                    level += ramp(time, at, 0, bump, 0.01e-9) - ramp(time, at + 0.2e-9, 0, bump, 0.01e-9)
                return level
            extra[f"v(xmacro.{kind}{row})"] = line
    return sequence, waves_from(sequence, **extra)


def test_glitch_on_unselected_row_known_answer():
    sequence, waves = glitch_waves(bump=0.25)
    assert measure.wordline_glitch(waves, sequence, VDD) == pytest.approx(0.25, abs=0.005)


def test_start_up_kick_is_no_glitch():
    sequence, waves = glitch_waves(bump=0.15, at=0.0)
    assert measure.wordline_glitch(waves, sequence, VDD) == pytest.approx(0.0, abs=0.001)


def test_glitch_just_after_the_start_counts():
    sequence, waves = glitch_waves(bump=0.15, at=5.5e-9)
    assert measure.wordline_glitch(waves, sequence, VDD) == pytest.approx(0.15, abs=0.005)


def test_late_selected_pulse_is_no_glitch():
    sequence, waves = glitch_waves(late=14e-9)
    assert measure.wordline_glitch(waves, sequence, VDD) == pytest.approx(0.0, abs=0.001)


# access split, clock edge and wordline pulses
def split_waves(trips=None, dec=2e-9, rwl=3.5e-9, sae=6e-9, access=7e-9, trip=0.75):
    """Bitlines fall 0.3 V/ns from the wordline edge, each at its own start, and every sense output rises
    0.2 ns after SAE."""
    sequence = stimulus.access()
    entry = sequence.reads()[1]
    trips = trips or {}
    time, columns = macro(sequence, access=access)
    start = entry.clock.time
    columns["v(xmacro.dec_done)"] = ramp(time, start + dec, 0, VDD)
    columns["v(xmacro.rwl15)"] = ramp(time, start + rwl, 0, VDD)
    columns["v(xmacro.sae)"] = ramp(time, start + sae, 0, VDD)
    for bit in range(stimulus.BITS):
        begin = start + rwl + trips.get(bit, 0.0)
        columns[f"v(xmacro.rbl{bit})"] = numpy.clip(VDD - (time - begin) * 1e9 * 0.3, 0, VDD)
        columns[measure.SENSE_NODE.format(bit=bit).lower()] = ramp(time, start + sae + 0.1e-9, 0, VDD)
    columns |= trip_columns(time, trip)
    return entry, Waves(time, columns)


def test_access_split_known_answer():
    entry, waves = split_waves()
    split = measure.access_split(waves, entry, VDD)
    assert split["clk_to_dec_done"] == pytest.approx(2.0e-9, abs=0.05e-9)
    assert split["dec_done_to_rwl"] == pytest.approx(1.5e-9, abs=0.05e-9)
    # 0.45 V of swing to the 0.75 V trip at 0.3 V/ns is 1.5 ns, from the wordline start 0.1 ns before its half
    assert split["rwl_to_trip"] == pytest.approx(1.4e-9, abs=0.05e-9)
    assert split["trip_to_sae"] == pytest.approx(1.1e-9, abs=0.05e-9)
    assert split["sae_to_q"] == pytest.approx(1.1e-9, abs=0.05e-9)
    # the sense outputs switch at 6.2 ns, 2.7 ns into the fall: 0.81 V below VDD
    assert split["rbl_at_so"] == pytest.approx(VDD - 0.81, abs=0.02)


@pytest.mark.parametrize("slow, fast", [(0, 15), (15, 0)])
def test_access_split_takes_the_slowest_trip_both_orders(slow, fast):
    entry, waves = split_waves(trips={slow: 0.5e-9, fast: -0.5e-9})
    split = measure.access_split(waves, entry, VDD)
    assert split["rwl_to_trip"] == pytest.approx(1.9e-9, abs=0.05e-9)
    # the lowest bitline at the switch is the fast column, 3.2 ns into its fall
    assert split["rbl_at_so"] == pytest.approx(VDD - 0.96, abs=0.02)


def test_trip_level_known_answer():
    time = numpy.linspace(0, 20e-9, 4001)
    waves = Waves(time, trip_columns(time, 0.8))
    assert measure.trip_level(waves, VDD) == pytest.approx(0.8, abs=0.005)


def test_trip_level_without_switching_fails():
    time = numpy.linspace(0, 20e-9, 4001)
    columns = trip_columns(time, 0.8)
    columns["v(xtrip.so)"] = numpy.zeros_like(time)
    with pytest.raises(measure.MissingEdge):
        measure.trip_level(Waves(time, columns), VDD)


def test_access_split_without_decoder_edge_fails():
    entry, waves = split_waves()
    waves.columns["v(xmacro.dec_done)"] = numpy.zeros_like(waves.time)
    with pytest.raises(measure.MissingEdge):
        measure.access_split(waves, entry, VDD)


def test_rise_time_known_answer():
    time = numpy.linspace(0, 10e-9, 2001)
    waves = Waves(time, {"v(clk)": ramp(time, 2e-9, 0, VDD, width=1e-9)})
    assert measure.rise_time(waves, "v(clk)", VDD, 0, 10e-9) == pytest.approx(0.8e-9, abs=0.02e-9)


def test_rise_time_of_a_falling_edge_fails():
    time = numpy.linspace(0, 10e-9, 2001)
    waves = Waves(time, {"v(clk)": ramp(time, 2e-9, VDD, 0, width=1e-9)})
    with pytest.raises(measure.MissingEdge):
        measure.rise_time(waves, "v(clk)", VDD, 0, 10e-9)


@pytest.mark.parametrize("count", [0, 1, 2, 3])
def test_pulses_counted(count):
    time = numpy.linspace(0, 20e-9, 4001)
    level = sum(ramp(time, 2e-9 + 5e-9 * i, 0, VDD) - ramp(time, 4e-9 + 5e-9 * i, 0, VDD) for i in range(count))
    waves = Waves(time, {"v(rwl)": level + numpy.zeros_like(time)})
    assert measure.pulses(waves, "v(rwl)", VDD, 0, 20e-9) == count


def test_one_wordline_pulse_per_operation():
    sequence, waves = glitch_waves()
    assert set(measure.wordline_pulses(waves, sequence, VDD)) == {1}


def test_relaunched_wordline_counts_twice():
    sequence, waves = glitch_waves()
    clock = sequence.clocks[0]
    name = f"v(xmacro.wwl{clock.address})"
    waves.columns[name] = waves.columns[name] + ramp(waves.time, clock.time + 14e-9, 0, VDD) - ramp(waves.time, clock.time + 16e-9, 0, VDD)
    counts = measure.wordline_pulses(waves, sequence, VDD)
    assert counts[0] == 2 and max(counts[1:]) == 1


def test_energy_split_by_supply_and_operation():
    clocks = [stimulus.Clock(10e-9 + 20e-9 * i, op, 0, 0x00FF) for i, op in enumerate(["write", "read"] * 2)]
    sequence = stimulus.Sequence("pairs", clocks, 90e-9)
    # 10 uA from VDD in write cycles only, 5 uA from VDDM in read cycles only
    writing = lambda time: sum((time >= clock.time - 2e-9) & (time < clock.time + 18e-9) for clock in clocks if clock.op == "write")
    reading = lambda time: sum((time >= clock.time - 2e-9) & (time < clock.time + 18e-9) for clock in clocks if clock.op == "read")
    waves = waves_from(sequence, **{"v(vddm)": lambda time: numpy.full_like(time, VDD),
                                    "v(vret)": lambda time: numpy.full_like(time, 0.7),
                                    "i(vvdd)": lambda time: -10e-6 * writing(time),
                                    "i(vvddm)": lambda time: -5e-6 * reading(time),
                                    "i(vvret)": lambda time: numpy.zeros_like(time)})
    figures = measure.energy(waves, sequence, [])
    assert figures["e_pair_vdd_pj"] == pytest.approx(10e-6 * VDD * 20e-9 * 1e12, rel=0.02)
    assert figures["e_pair_vddm_pj"] == pytest.approx(5e-6 * VDD * 20e-9 * 1e12, rel=0.02)
    assert figures["e_write_pj"] == pytest.approx(figures["e_pair_vdd_pj"], rel=0.02)
    assert figures["e_read_pj"] == pytest.approx(figures["e_pair_vddm_pj"], rel=0.02)
    assert figures["e_pair_vret_pj"] == pytest.approx(0, abs=1e-6)


def test_energy_without_pairs_fails():
    clocks = [stimulus.Clock(10e-9, "write", 0, 1), stimulus.Clock(30e-9, "write", 1, 2)]
    sequence = stimulus.Sequence("writes", clocks, 50e-9)
    waves = waves_from(sequence, **{"v(vddm)": lambda time: numpy.full_like(time, VDD),
                                    "v(vret)": lambda time: numpy.full_like(time, 0.7),
                                    "i(vvdd)": lambda time: numpy.full_like(time, -1e-6),
                                    "i(vvddm)": lambda time: numpy.zeros_like(time),
                                    "i(vvret)": lambda time: numpy.zeros_like(time)})
    with pytest.raises(measure.MeasureError):
        measure.energy(waves, sequence, [])


# headroom at the sense switch
def headroom_waves(vdsat_at_top=0.40, slope=0.1, thermal=0.0235):
    """The trip ramp falls 0.1 V/ns from 2 ns; the stack's VDSAT falls with its drain level."""
    time = numpy.linspace(0, 20e-9, 2001)
    ramp_level = numpy.clip(VDD - (time - 2e-9) * 1e8, 0, VDD)
    columns = {"v(rbl_t)": ramp_level, "v(phit)": numpy.full_like(time, thermal),
               measure.STACK_VDSAT.lower(): vdsat_at_top - slope * (VDD - ramp_level)}
    return Waves(time, columns)


def test_headroom_at_switch_known_answer():
    # VDSAT at a drain of 0.6 V is 0.40 - 0.1 * (VDD - 0.6) = 0.34 V, so the margin is 0.26 V or 11.1 phiT
    figures = measure.headroom_at_switch(headroom_waves(), 0.6, VDD)
    assert figures["stack_vdsat_mv"] == pytest.approx(1e3 * (0.40 - 0.1 * (VDD - 0.6)), abs=1)
    assert figures["headroom_at_switch_phit"] == pytest.approx((0.2 + 0.1 * (VDD - 0.6)) / 0.0235, rel=0.01)


def test_headroom_at_switch_goes_negative_below_vdsat():
    figures = measure.headroom_at_switch(headroom_waves(), 0.2, VDD)
    assert figures["headroom_at_switch_phit"] == pytest.approx((0.2 - (0.40 - 0.1 * (VDD - 0.2))) / 0.0235, rel=0.01)


def test_headroom_at_switch_reads_vdsat_at_the_switch_level():
    # a VDSAT taken at the wrong drain level moves the figure by a phiT or more
    high, low = (measure.headroom_at_switch(headroom_waves(slope=0.3), level, VDD) for level in (0.9, 0.5))
    assert high["stack_vdsat_mv"] - low["stack_vdsat_mv"] == pytest.approx(120, abs=2)


@pytest.mark.parametrize("rbl", [-0.1, 0.0, VDD + 0.1])
def test_headroom_at_switch_rejects_a_level_outside_the_supply(rbl):
    with pytest.raises(measure.MeasureError):
        measure.headroom_at_switch(headroom_waves(), rbl, VDD)


def test_headroom_at_switch_without_vdsat_fails():
    waves = headroom_waves()
    del waves.columns[measure.STACK_VDSAT.lower()]
    with pytest.raises(WaveError):
        measure.headroom_at_switch(waves, 0.6, VDD)
