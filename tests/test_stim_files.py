# ============================================================================
# test_stim_files.py : the committed bench stimulus is what the generator writes
# ============================================================================

import pathlib

import pytest

from resumeram import stimulus

STIM = pathlib.Path(__file__).resolve().parent.parent / "benches" / "stim"


@pytest.mark.parametrize("name", sorted(stimulus.SEQUENCES))
def test_committed_stimulus_is_current(name):
    committed = STIM / f"{name}.inc"
    assert committed.is_file(), f"{committed} is missing; run make stimulus"
    assert committed.read_text() == stimulus.SEQUENCES[name]().include(stimulus.CELL_NODE), \
        f"{committed} differs from resumeram/stimulus.py; run make stimulus"


def test_retention_reads_both_polarities_in_every_column():
    sequence = stimulus.retention()
    words = [sequence.cells[entry.clock.address] for entry in sequence.reads()]
    assert len(words) == 2 and words[0] ^ words[1] == stimulus.MASK


def test_readback_reads_every_word():
    assert sorted(entry.clock.address for entry in stimulus.retention_readback().reads()) == list(range(stimulus.WORDS))
