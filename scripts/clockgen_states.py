#!/usr/bin/env python3
# Johnson counter state walk

import itertools
import pathlib
import sys

LIMIT_CLOCKS = 8

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from clockgen_schematic import DECODE  # noqa: E402


def next_state(state):
    """Data inputs of the four flip-flops, as drawn."""
    q0, q1, q2, q3 = state
    return (1 - q3, q0, q1 & (q0 | q2), q2)


def literal(net, state):
    """Value of a decode input such as q2 or qb3."""
    bit = state[int(net[-1])]
    return 1 - bit if net.startswith("qb") else bit


def phases(state):
    return [k for k, (a, b) in enumerate(DECODE) if literal(a, state) and literal(b, state)]


def legal_cycle():
    """States from reset back to reset, or None if the walk never returns."""
    cycle = [(0, 0, 0, 0)]
    while True:
        following = next_state(cycle[-1])
        if following == cycle[0]:
            return cycle
        if following in cycle or len(cycle) > 16:
            return None
        cycle.append(following)


def recovery_clocks(state, cycle):
    """Clocks from state into the cycle."""
    clocks = 0
    while state not in cycle and clocks <= 16:
        state = next_state(state)
        clocks += 1
    return clocks


def bench_walk(cycle):
    """Recovery clocks in the clockgen bench's order: bit k of the start index is q_k."""
    return [recovery_clocks(tuple((index >> bit) & 1 for bit in range(4)), cycle) for index in range(16)]


def name(state):
    return "".join(str(bit) for bit in state)


def main():
    failures = 0

    # Walk the legal cycle from reset
    cycle = legal_cycle()
    if cycle is None:
        print("FAIL: reset state does not return to 0000")
        return 1
    print("legal cycle (q0 q1 q2 q3): " + " -> ".join(name(s) for s in cycle))
    if len(cycle) != 8:
        print(f"FAIL: cycle has {len(cycle)} states, not 8")
        failures += 1

    # Check one phase per legal state, in order
    for step, state in enumerate(cycle):
        decoded = phases(state)
        if decoded != [step]:
            print(f"FAIL: state {name(state)} decodes phases {decoded}, expected [{step}]")
            failures += 1
    print("decode: each legal state gives exactly its own phase, 0000 gives phase 0")

    # Walk every state into the cycle
    worst = 0
    for state in itertools.product((0, 1), repeat=4):
        clocks = 0
        current = state
        path = [name(current)]
        while current not in cycle and clocks <= 16:
            current = next_state(current)
            clocks += 1
            path.append(name(current))
        note = "" if state in cycle else f"  decodes phases {phases(state)}"
        print(f"  {name(state)}: {clocks} clocks  {' -> '.join(path)}{note}")
        worst = max(worst, clocks)
    print(f"worst recovery = {worst} clocks (limit {LIMIT_CLOCKS})")
    print("clockgen bench line: compose walk values " + " ".join(str(n) for n in bench_walk(cycle)))
    if worst > LIMIT_CLOCKS:
        print("FAIL: some state does not reach the legal cycle in time")
        failures += 1

    print("PASS" if failures == 0 else f"FAIL: {failures} problems")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
