# ============================================================================
# test_measure.py : error counts and access times on ideal waveforms
# ============================================================================

import pytest

from resumeram import measure, stimulus
from resumeram.waves import MissingEdge, read
from synthetic import VDD, macro, write


def short_reads():
    clocks = [stimulus.Clock(10e-9 + 20e-9 * i, "read", address, 0) for i, address in enumerate([0, 1, 0])]
    return stimulus.Sequence("reads", clocks, 70e-9, cells={0: 0x00FF, 1: 0xFF00}, q_start=0xFF00)


def waves_of(tmp_path, sequence, **options):
    return read(write(tmp_path / "wave.txt", *macro(sequence, **options)))


# error counts
def test_clean_reads_have_no_error(tmp_path):
    sequence = short_reads()
    assert measure.read_errors(waves_of(tmp_path, sequence), sequence, VDD) == 0


def test_each_wrong_bit_counts(tmp_path):
    sequence = short_reads()
    waves = waves_of(tmp_path, sequence, flips={1: 0x0101})
    assert measure.read_errors(waves, sequence, VDD) == 2


def test_late_q_is_an_error(tmp_path):
    sequence = short_reads()
    waves = waves_of(tmp_path, sequence, access=25e-9)
    assert measure.read_errors(waves, sequence, VDD) > 0


# access times
def test_access_time_known_answer(tmp_path):
    sequence = short_reads()
    worst = measure.access_times(waves_of(tmp_path, sequence, access=3e-9), sequence, VDD)
    # the ideal CLK and Q both reach half swing 0.1 ns into their 0.2 ns ramps
    assert worst["rise"] == pytest.approx(3.1e-9, rel=0.02)
    assert worst["fall"] == pytest.approx(3.1e-9, rel=0.02)


@pytest.mark.parametrize("slow, fast", [(3, 12), (12, 3)])
def test_access_takes_slowest_bit_in_both_orders(tmp_path, slow, fast):
    sequence = short_reads()
    waves = waves_of(tmp_path, sequence, access=2e-9, skew={slow: 4e-9, fast: 1e-9})
    worst = measure.access_times(waves, sequence, VDD)
    assert max(worst.values()) == pytest.approx(6.1e-9, rel=0.02)


def test_q_that_never_moves_fails(tmp_path):
    sequence = short_reads()
    waves = waves_of(tmp_path, sequence, flips={0: 0x00FF ^ 0xFF00})
    with pytest.raises(MissingEdge):
        measure.access_times(waves, sequence, VDD)


# sequences
def test_read_before_write_is_refused():
    with pytest.raises(stimulus.SequenceError):
        stimulus.Sequence("bad", [stimulus.Clock(10e-9, "read", 3)], 40e-9).reads()


@pytest.mark.parametrize("clock", [
    stimulus.Clock(10e-9, "write", 16, 0),
    stimulus.Clock(10e-9, "write", 0, 0x10000),
    stimulus.Clock(10e-9, "erase", 0, 0),
    stimulus.Clock(1e-9, "write", 0, 0),
])
def test_bad_clock_is_refused(clock):
    with pytest.raises(stimulus.SequenceError):
        stimulus.Sequence("bad", [clock], 40e-9)


def test_clock_in_sleep_is_ignored():
    clocks = [stimulus.Clock(10e-9, "write", 0, 0x1234), stimulus.Clock(40e-9, "write", 0, 0x4321),
              stimulus.Clock(80e-9, "read", 0)]
    sequence = stimulus.Sequence("sleepy", clocks, 100e-9, sleep=[(30e-9, 60e-9)])
    assert [entry.expected for entry in sequence.reads()] == [0x1234]


def test_checkerboard_reads_every_word_both_ways():
    reads = stimulus.checkerboard().reads()
    assert len(reads) == 32
    assert {entry.clock.address for entry in reads} == set(range(16))
    assert reads[0].expected == 0x5555 and reads[16].expected == 0xAAAA


def test_committed_stimulus_is_current(tmp_path):
    stimulus.write_all(tmp_path)
    for made in tmp_path.iterdir():
        committed = stimulus.pathlib.Path(__file__).parent.parent / "benches" / "stim" / made.name
        assert committed.read_text() == made.read_text(), f"{made.name} is stale: run make stimulus"


# run statistics
def test_usage_known_answer():
    text = "Total analysis time (seconds) = 512.250 \n\nMaximum ngspice program size =   2950.5 MB.\n"
    assert measure.usage(text) == {"ngspice_seconds": 512.25, "ngspice_peak_mb": 2950.5}


@pytest.mark.parametrize("text", ["", "Total elapsed time (seconds) = 1.0\n", "Maximum ngspice program size = 3 MB\n"])
def test_usage_missing_fails(text):
    with pytest.raises(measure.MeasureError):
        measure.usage(text)
