"""Clock generator bench: the state walk typed into the deck matches the drawn logic"""
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

from clockgen_states import next_state  # noqa: E402


def walk():
    """Clocks from each start state (bit k of the index is q_k) to the legal cycle."""
    cycle = [(0, 0, 0, 0)]
    while next_state(cycle[-1]) != cycle[0]:
        cycle.append(next_state(cycle[-1]))
    counts = []
    for index in range(16):
        state = tuple((index >> bit) & 1 for bit in range(4))
        clocks = 0
        while state not in cycle:
            state = next_state(state)
            clocks += 1
        counts.append(clocks)
    return counts


def test_deck_walk_matches_logic():
    deck = (ROOT / "benches" / "clockgen.sp").read_text()
    match = re.search(r"^\s*compose walk values ([\d ]+)$", deck, re.M)
    assert match, "benches/clockgen.sp has no 'compose walk values' line"
    typed = [int(x) for x in match.group(1).split()]
    assert typed == walk()


def test_walk_reaches_cycle_within_limit():
    assert max(walk()) <= 8
