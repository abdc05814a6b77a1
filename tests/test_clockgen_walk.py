"""Clock generator bench: the state walk typed into the deck matches the drawn logic"""
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

from clockgen_states import LIMIT_CLOCKS, bench_walk, legal_cycle  # noqa: E402


def test_deck_walk_matches_logic():
    deck = (ROOT / "benches" / "clockgen.sp").read_text()
    match = re.search(r"^\s*compose walk values ([\d ]+)$", deck, re.M)
    assert match, "benches/clockgen.sp has no 'compose walk values' line"
    typed = [int(x) for x in match.group(1).split()]
    assert typed == bench_walk(legal_cycle())


def test_walk_reaches_cycle_within_limit():
    assert max(bench_walk(legal_cycle())) <= LIMIT_CLOCKS
