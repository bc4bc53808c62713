import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "model"))

import system  # noqa: E402
from spicedeck import SpiceError  # noqa: E402


def test_each_range_gets_its_own_deck():
    text = "title\n.control\nforeach level 1 0\n  alterparam range = $level\nend\n.endc\n.end\n"
    decks = system.range_decks(text)
    assert set(decks) == {"high", "low"}
    assert "foreach level 1\n" in decks["high"] and "foreach level 0\n" not in decks["high"]
    assert "foreach level 0\n" in decks["low"] and "foreach level 1\n" not in decks["low"]


@pytest.mark.parametrize("text", ["title\nforeach level 0 1\n.end\n",
                                  "title\nforeach level 1 0\nforeach level 1 0\n.end\n"])
def test_a_deck_without_its_one_range_loop_fails(text):
    with pytest.raises(SpiceError):
        system.range_decks(text)


def test_the_deck_itself_splits():
    decks = system.range_decks(system.DECK.read_text())
    assert all(text.count("foreach level") == 1 for text in decks.values())


def test_trim_code_from_the_log():
    assert system.trim_code("No. of Data Rows : 1\ntrim code 3\nsettle_max = 1e-9\n", "high") == 3


@pytest.mark.parametrize("log", ["No. of Data Rows : 1\n", "trim code 3\ntrim code 4\n", "trim code x\n"])
def test_trim_code_missing_twice_or_garbled_fails(log):
    with pytest.raises(SpiceError):
        system.trim_code(log, "low")
