# ============================================================================
# test_decks.py : whole-macro decks save what they write
# ============================================================================

import pathlib
import re

import pytest

BENCHES = pathlib.Path(__file__).resolve().parent.parent / "benches"
MACRO_DECKS = ["checkerboard", "checkerboard_short", "access", "rbl_margin", "retention", "wake", "energy"]


def saved_and_written(text):
    text = re.sub(r"\n\+", " ", text)
    saved, written = set(), set()
    for line in text.split("\n"):
        words = line.split()
        if words and words[0].lower() == ".save":
            saved |= {word.lower() for word in words[1:]}
        elif words and words[0].lower() == "wrdata":
            written |= {word.lower() for word in words[2:]}
    return saved, written


@pytest.mark.parametrize("bench", MACRO_DECKS)
def test_deck_saves_every_written_vector(bench):
    saved, written = saved_and_written((BENCHES / f"{bench}.sp").read_text())
    assert written, f"{bench} writes no wave data"
    assert saved, f"{bench} keeps every node: it has no .save"
    assert written <= saved, f"{bench} writes unsaved vectors {sorted(written - saved)}"


def test_unsaved_vector_is_found():
    saved, written = saved_and_written(".save v(a)\n.control\nwrdata w.txt v(a) v(b)\n.endc\n")
    assert written - saved == {"v(b)"}
