"""Overhead script on simulator logs and decks with known content."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import overhead  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
NAMES = [f"macro_ua_{level}" for level in overhead.LEVELS]


def test_reads_each_level():
    found = overhead.read_figures((CASES / "overhead_macro_log.txt").read_text(), NAMES)
    assert found == {"macro_ua_1.3": 2.4123, "macro_ua_1.4": 2.6008}


def test_adds_the_logic_to_each_level():
    found = overhead.read_figures((CASES / "overhead_macro_log.txt").read_text(), NAMES)
    assert overhead.totals(found, 1.5) == {"1.3": pytest.approx(3.9123), "1.4": pytest.approx(4.1008)}


def test_missing_level_fails():
    text = (CASES / "overhead_macro_log.txt").read_text().replace("macro_ua_1.4 = 2.6008\n", "")
    with pytest.raises(overhead.OverheadError, match="macro_ua_1.4"):
        overhead.read_figures(text, NAMES)


def test_garbled_value_fails():
    text = (CASES / "overhead_macro_log.txt").read_text().replace("2.6008", "2.6o08")
    with pytest.raises(overhead.OverheadError, match="garbled"):
        overhead.read_figures(text, NAMES)


def test_repeated_value_fails():
    text = (CASES / "overhead_macro_log.txt").read_text() + "macro_ua_1.4 = 9.9\n"
    with pytest.raises(overhead.OverheadError):
        overhead.read_figures(text, NAMES)


def test_deck_gets_the_includes_after_its_title(tmp_path):
    source = tmp_path / "deck.sp"
    source.write_text("title line\n.include cells/ldo.sp\n.include /abs/file.sp\nr1 a 0 1k\n")
    lines = overhead.deck_text(source, ["/h/header.spice", "/h/cells.spice"]).splitlines()
    assert lines[0] == "title line"
    assert lines[1:3] == [".include /h/header.spice", ".include /h/cells.spice"]
    assert lines[3] == f".include {overhead.ROOT / 'cells/ldo.sp'}"
    assert lines[4] == ".include /abs/file.sp"
    assert lines[5] == "r1 a 0 1k"


def test_shipped_decks_print_what_the_script_reads():
    assert "logic_ua = " in (overhead.DECKS / "logic.sp").read_text()
    assert "macro_ua_$level = " in (overhead.DECKS / "macro.sp").read_text()
