"""The deck variants of doc/cpu_split.py, which splits a characterisation's processor time."""

import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "doc" / "cpu_split.py"
spec = importlib.util.spec_from_file_location("cpu_split", SCRIPT)
cpu_split = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cpu_split)

DECK = """* two points
.control
set filetype=binary
alter cload = 1e-15
tran 1e-12 1e-9 0 2e-11
write point0.raw v(in) v(out)
alter cload = 2e-15
tran 1e-12 2e-9 0 4e-11
wrdata point1.txt v(in) v(out)
quit
.endc
.end
"""


def test_variants():
    decks = cpu_split.variants(DECK)
    assert decks["full"] == DECK
    assert "write" not in decks["no_write"] and "wrdata" not in decks["no_write"]
    assert decks["no_write"].count("tran ") == 2
    assert "tran " not in decks["load"] and decks["load"].count("alter ") == 2
    assert decks["load"].rstrip().endswith(".end")


@pytest.mark.parametrize("deck", [
    DECK.replace("tran 1e-12 1e-9 0 2e-11\n", "").replace("tran 1e-12 2e-9 0 4e-11\n", ""),
    DECK.replace("write point0.raw v(in) v(out)\n", "").replace("wrdata point1.txt v(in) v(out)\n", ""),
    "",
], ids=["no_transient", "no_write", "empty"])
def test_variants_refuse_a_deck_without_both(deck):
    with pytest.raises(cpu_split.SplitError):
        cpu_split.variants(deck)
