# ============================================================================
# test_decks.py : whole-macro decks save what they write
# ============================================================================

import pathlib
import re

import pytest

BENCHES = pathlib.Path(__file__).resolve().parent.parent / "benches"
MACRO_DECKS = ["checkerboard", "checkerboard_short", "access", "rbl_margin", "retention", "retention_readback", "wake",
               "energy"]
# the project's own includes, which may hold a deck's saves and writes; the macro and the kit are not read
OWN_INCLUDES = re.compile(r"^\.include\s+(common/\S+)", re.IGNORECASE | re.MULTILINE)


def deck_text(path):
    """A deck with the project's common includes spliced in where they stand."""
    text = path.read_text()
    return OWN_INCLUDES.sub(lambda match: deck_text(path.parent / match.group(1)), text)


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
    saved, written = saved_and_written(deck_text(BENCHES / f"{bench}.sp"))
    assert written, f"{bench} writes no wave data"
    assert saved, f"{bench} keeps every node: it has no .save"
    assert written <= saved, f"{bench} writes unsaved vectors {sorted(written - saved)}"


def test_unsaved_vector_is_found():
    saved, written = saved_and_written(".save v(a)\n.control\nwrdata w.txt v(a) v(b)\n.endc\n")
    assert written - saved == {"v(b)"}


def test_saves_in_an_include_are_read(tmp_path):
    (tmp_path / "common").mkdir()
    (tmp_path / "common" / "run.inc").write_text(".save v(a)\n.control\nwrdata w.txt v(a) v(c)\n.endc\n")
    (tmp_path / "deck.sp").write_text("* deck\n.include common/run.inc\n.end\n")
    saved, written = saved_and_written(deck_text(tmp_path / "deck.sp"))
    assert saved == {"v(a)"} and written == {"v(a)", "v(c)"}


def test_missing_include_fails(tmp_path):
    (tmp_path / "deck.sp").write_text("* deck\n.include common/absent.inc\n.end\n")
    with pytest.raises(FileNotFoundError):
        deck_text(tmp_path / "deck.sp")
