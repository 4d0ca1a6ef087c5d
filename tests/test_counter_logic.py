"""Enumeration of the select counter's next-state logic (circuits/mdll_count.sp's header equations).

The counter is a 5-bit self-correcting Johnson counter of q1..q5 clocked by RING:
    q1' = NOT(q4 AND en4 OR q5 AND en5)   en4 = NOT N1, en5 = N0 OR N1
    q2' = q1,  q3' = q2 AND (q1 OR q3),  q4' = q3,  q5' = q4
The header claims: from every one of the 32 states the counter reaches its legal cycle within 10 clocks, the cycle
is N long for N = 8, 9, 10 with the window state 10000 once in it, and from the reset state 11000 the state 10000
comes after exactly N - 1 clocks. These tests enumerate that, and show that a wrong equation is caught.
"""

import itertools

import pytest

MODES = {8: (0, 0), 9: (1, 0), 10: (0, 1)}   # N -> (N0, N1)


def step(state, n0, n1, q3_rule=None):
    q1, q2, q3, q4, q5 = state
    en4, en5 = 1 - n1, n0 | n1
    d1 = 1 - ((q4 & en4) | (q5 & en5))
    d3 = q3_rule(q1, q2, q3) if q3_rule else q2 & (q1 | q3)
    return (d1, q1, d3, q3, q4)


def orbit(state, n0, n1, clocks, q3_rule=None):
    states = [state]
    for _ in range(clocks):
        states.append(step(states[-1], n0, n1, q3_rule))
    return states


def legal_cycle(n0, n1, q3_rule=None):
    """The cycle reached from state 10000."""
    start = (1, 0, 0, 0, 0)
    seen, state = [], start
    while state not in seen:
        seen.append(state)
        state = step(state, n0, n1, q3_rule)
    return seen[seen.index(state):]


@pytest.mark.parametrize("n", [8, 9, 10])
def test_cycle_is_n_long_with_one_window_state(n):
    cycle = legal_cycle(*MODES[n])
    assert len(cycle) == n
    assert cycle.count((1, 0, 0, 0, 0)) == 1


@pytest.mark.parametrize("n", [8, 9, 10])
def test_every_state_reaches_the_cycle_within_ten_clocks(n):
    cycle = set(legal_cycle(*MODES[n]))
    for state in itertools.product((0, 1), repeat=5):
        path = orbit(state, *MODES[n], 10)
        assert path[-1] in cycle, f"N = {n}: {state} is not in the cycle after 10 clocks"


@pytest.mark.parametrize("n", [8, 9, 10])
def test_reset_state_reaches_the_window_after_n_minus_one_clocks(n):
    path = orbit((1, 1, 0, 0, 0), *MODES[n], 2 * n)
    first = path.index((1, 0, 0, 0, 0))
    assert first == n - 1
    # and the window recurs every n clocks after it
    assert path[first + n] == (1, 0, 0, 0, 0)


def test_a_wrong_equation_is_caught():
    # q3' = q2 (the plain Johnson shift, no self-correction): some state never reaches the N = 10 cycle
    plain = lambda q1, q2, q3: q2  # noqa: E731
    cycle = set(legal_cycle(0, 1, plain))
    stuck = [state for state in itertools.product((0, 1), repeat=5)
             if orbit(state, 0, 1, 10, plain)[-1] not in cycle]
    assert stuck
    # and an off-by-one reset state (11100) reaches the window a clock early, which the reset test would see
    path = orbit((1, 1, 1, 0, 0), 0, 1, 20)
    assert path.index((1, 0, 0, 0, 0)) == 8
