"""Tests of the agreement bench's closed-loop checkpoints (benches/agree.py kick_check_decision, early_miss,
expected_kick_edge) and its deck CPU reading (proc_cpu_seconds, DeckCpu): synthetic records with known
answers. The decision is held to lock_before_kick's on the whole record up to the kicked cycle: locked, a miss
at the first counted cycle, at the last, at the kicked cycle, just before the counted ones, none; both signs,
the tolerance's edge, a cycle with no ring edge, and a doubled window."""

from __future__ import annotations

import math
import subprocess
import sys
import time
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))

import agree  # noqa: E402
import mdllbench as mb  # noqa: E402
import measure as m  # noqa: E402

T = mb.T_REF
T_NOM = 1 / (agree.N * mb.F_REF)
T_FIRST = 75.45e-9
VDD = 1.8
CORNER = SimpleNamespace(vdd=VDD, name="tt")
T_CHECK = T_FIRST + (agree.KICK_AFTER + agree.CHECK_AFTER) * T
T_KICK = T_FIRST + agree.KICKED * T - 0.17e-9       # REF's edge at the pin, as in the runs
OUT_DELAY = 60e-12                                  # CKOUT after the ring node (the output buffer)


def ring_edges(errors_ps, extra_window=None):
    """Ring (= output) rising edges and SEL windows of a made-up closed loop: the injected ring edge on each REF
    edge t_first + k T (k = 0 .. 60), the injected cycle ending errors_ps[k] late, the other cycles even up to
    the next REF edge; each SEL window from 0.5 ns before its edge to 0.5 ns after it. extra_window: a window
    (start, end) more, holding one ring edge."""
    rises, windows = [], []
    for k in range(61):
        edge = T_FIRST + k * T
        second = edge + T_NOM + errors_ps.get(k, 0.0) * 1e-12
        rest = np.linspace(second, edge + T, agree.N, endpoint=False)
        rises += [edge] + list(rest)
        windows.append((edge - 0.5e-9, edge + 0.5e-9))
    if extra_window is not None:
        windows.append(extra_window)
    return np.array(sorted(rises)), sorted(windows)


def write_record(path, rises, windows, t_end):
    """A wrdata file of v(xcore.ring), v(ckout) (the ring's wave OUT_DELAY later) and v(xcore.sel) up to t_end:
    20 ps edges that cross half the supply at the given times."""
    times = [0.0]
    for r in rises:
        times += [r - 10e-12, r + 10e-12, r + OUT_DELAY - 10e-12, r + OUT_DELAY + 10e-12]
    for a, b in windows:
        times += [a - 10e-12, a + 10e-12, b - 10e-12, b + 10e-12]
    times = np.array(sorted(set(t for t in times if t <= t_end) | {t_end}))
    times = np.unique(np.round(times, 16))

    def square(rises_at, t):
        # high from each rise to half a nominal period later, 20 ps ramps
        value = np.zeros_like(t)
        for r in rises_at:
            value = np.maximum(value, np.clip((t - r) / 20e-12 + 0.5, 0, 1) * np.clip((r + T_NOM / 2 - t) / 20e-12 + 0.5, 0, 1))
        return value * VDD

    def gate(t):
        value = np.zeros_like(t)
        for a, b in windows:
            value = np.maximum(value, np.clip((t - a) / 20e-12 + 0.5, 0, 1) * np.clip((b - t) / 20e-12 + 0.5, 0, 1))
        return value * VDD

    ring = square(rises, times)
    out = square(rises + OUT_DELAY, times)
    sel = gate(times)
    lines = ["time v(xcore.ring) v(ckout) v(xcore.sel)"]
    lines += [f"{t:.12e} {a:.6e} {o:.6e} {s:.6e}" for t, a, o, s in zip(times, ring, out, sel)]
    Path(path).write_text("\n".join(lines) + "\n")


def errors_of(rises, windows):
    return m.injected_errors(rises + OUT_DELAY, rises, windows, T_NOM)


def run_decision(tmp_path, errors_ps, extra_window=None):
    """The checkpoints as the runner makes them: the record cut at each pause, decide() asked; returns (the stop:
    'miss' with its cycle, 'check' with at_check's answer), and today's answer (lock_before_kick on the whole
    record to t_check)."""
    rises, windows = ring_edges(errors_ps, extra_window)
    seen = {}

    def at_check(part):
        errors = errors_of(*cut(rises, windows, T_CHECK))
        seen["check"] = locked(errors)
        return seen["check"]

    def on_miss(part, miss):
        seen["miss"] = miss

    decide, pauses = agree.kick_check_decision(CORNER, T_FIRST, T_CHECK, at_check, on_miss)
    assert pauses[-1] == T_CHECK and len(pauses) == agree.BEFORE
    for pause in pauses:
        part = tmp_path / "part.txt"
        write_record(part, *cut(rises, windows, pause), pause)
        answer = decide(part)
        if not isinstance(answer, mb.Resume):
            break
        assert answer.pause_at > pause
    today = locked(errors_of(*cut(rises, windows, T_CHECK)))
    return seen, today


def cut(rises, windows, t_end):
    return rises[rises <= t_end], [(a, b) for a, b in windows if b <= t_end]


def locked(errors):
    try:
        agree.lock_before_kick({"errors": errors, "t_kick": T_KICK, "t_first": T_FIRST})
    except m.MeasureError:
        return False
    return True


def settled_then(**misses):
    """Large errors over the first 20 cycles (the loop pulling in), then within 15 ps (alternating 9 and -12 ps),
    with the given cycles' errors (ps) replaced."""
    errors = {k: (120.0 if k < 20 else (9.0 if k % 2 else -12.0)) for k in range(61)}
    return errors | {int(k[1:]): v for k, v in misses.items()}


def test_locked_runs_to_the_check_and_is_locked(tmp_path):
    seen, today = run_decision(tmp_path, settled_then())
    assert "miss" not in seen and seen["check"] is True and today is True


def test_a_miss_at_the_first_counted_cycle_stops_there(tmp_path):
    first = agree.KICKED - agree.BEFORE + 1
    seen, today = run_decision(tmp_path, settled_then(**{f"k{first}": -21.0}))
    assert seen["miss"][0] == first and seen["miss"][2] == pytest.approx(-21e-12, abs=0.05e-12)
    assert "check" not in seen and today is False


def test_a_miss_at_the_last_early_cycle_and_at_the_kicked_cycle(tmp_path):
    seen, today = run_decision(tmp_path, settled_then(**{f"k{agree.KICKED - 1}": 16.0}))
    assert seen["miss"][0] == agree.KICKED - 1 and seen["miss"][2] > 0 and today is False
    # the kicked cycle's own window (it opens before the kick's edge) is judged at the check, by today's rule
    seen, today = run_decision(tmp_path, settled_then(**{f"k{agree.KICKED}": -30.0}))
    assert "miss" not in seen and seen["check"] is False and today is False


def test_a_miss_just_before_the_counted_cycles_is_no_miss(tmp_path):
    # cycle KICKED - BEFORE lies outside the last BEFORE up to the kick: today's rule finds the loop locked
    seen, today = run_decision(tmp_path, settled_then(**{f"k{agree.KICKED - agree.BEFORE}": 40.0}))
    assert "miss" not in seen and seen["check"] is True and today is True


def test_no_lock_at_all_stops_at_the_first_counted_cycle(tmp_path):
    seen, today = run_decision(tmp_path, {k: 38.0 * (-1) ** k for k in range(61)})
    assert seen["miss"][0] == agree.KICKED - agree.BEFORE + 1 and today is False


def test_the_tolerance_edge_and_both_signs():
    rises, windows = ring_edges(settled_then(k50=14.9, k51=-14.9))
    errors = errors_of(*cut(rises, windows, T_CHECK))
    assert agree.early_miss(errors, T_FIRST, T_CHECK, T_NOM) is None
    for value in (15.2, -15.2):
        rises, windows = ring_edges(settled_then(k52=value))
        miss = agree.early_miss(errors_of(*cut(rises, windows, T_CHECK)), T_FIRST, T_CHECK, T_NOM)
        assert miss[0] == 52 and math.copysign(1, miss[2]) == math.copysign(1, value)


def test_a_window_with_no_ring_edge_is_a_miss_and_a_doubled_window_no_verdict():
    rises, windows = ring_edges(settled_then())
    # window 50 moved off its ring edge: no ring rise inside it, an error of +inf
    windows = [(a + 0.55e-9, b + 0.2e-9) if abs(a - (T_FIRST + 50 * T - 0.5e-9)) < 1e-12 else (a, b) for a, b in windows]
    miss = agree.early_miss(errors_of(*cut(rises, windows, T_CHECK)), T_FIRST, T_CHECK, T_NOM)
    assert miss[0] == 50 and miss[2] == math.inf
    # a second window on REF edge 51 (around a free-running ring edge, 3 ns on): not one a reference edge, no verdict
    rises, windows = ring_edges(settled_then(k53=30.0), extra_window=(T_FIRST + 51 * T + 2.6e-9, T_FIRST + 51 * T + 3.4e-9))
    edge = rises[np.argmin(np.abs(rises - (T_FIRST + 51 * T + 3e-9)))]
    assert abs(edge - (T_FIRST + 51 * T + 3e-9)) < 0.4e-9
    assert agree.early_miss(errors_of(*cut(rises, windows, T_CHECK)), T_FIRST, T_CHECK, T_NOM) is None


def test_a_cycle_not_complete_yet_is_not_judged():
    rises, windows = ring_edges(settled_then(k49=-40.0))
    # the record ends 0.6 ns after REF edge 49: its output period is not complete (+inf), and not judged yet
    t_end = T_FIRST + 49 * T + 0.6e-9
    assert agree.early_miss(errors_of(*cut(rises, windows, t_end)), T_FIRST, t_end, T_NOM) is None
    t_end = T_FIRST + 49 * T + agree.PAUSE_AFTER_EDGE
    assert agree.early_miss(errors_of(*cut(rises, windows, t_end)), T_FIRST, t_end, T_NOM)[0] == 49
    with pytest.raises(m.MeasureError):
        agree.early_miss([], T_FIRST, t_end, 0.0)


def test_expected_kick_edge_extends_the_reference():
    refs = [5e-9 + k * T for k in range(10)]                   # the last at 95 ns
    # the record holds the edges: the same answer as kick_edge
    assert agree.expected_kick_edge(refs, 27.5e-9) == pytest.approx(agree.kick_edge(refs, 27.5e-9))
    # the record ends before the pin: the second edge after it, 125 ns for a pin at 107.5 ns, 135 ns a period on
    assert agree.expected_kick_edge(refs, 107.5e-9) == pytest.approx(125e-9)
    assert agree.expected_kick_edge(refs, 117.5e-9) == pytest.approx(135e-9)
    assert agree.expected_kick_edge(refs[:-1], 107.5e-9) == pytest.approx(125e-9)
    with pytest.raises(m.MeasureError, match="not a reference period"):
        agree.expected_kick_edge([5e-9 + 2 * k * T for k in range(10)], 307.5e-9)
    with pytest.raises(m.MeasureError, match="fewer than three"):
        agree.expected_kick_edge(refs[:2], 107.5e-9)
    with pytest.raises(m.MeasureError):
        agree.expected_kick_edge(list(reversed(refs)), 107.5e-9)


def test_proc_cpu_seconds_reads_user_and_system():
    fields = ["S", "1", "1", "1", "0", "-1", "4194304", "100", "0", "0", "0", "250", "50", "0", "0", "20", "0"]
    line = "4242 (ngspice -i x) " + " ".join(fields)
    assert mb.proc_cpu_seconds(line, 100) == pytest.approx(3.0)        # 250 + 50 ticks
    assert mb.proc_cpu_seconds(line, 50) == pytest.approx(6.0)
    swapped = fields[:11] + ["50", "250"] + fields[13:]
    assert mb.proc_cpu_seconds("4242 (ngspice) " + " ".join(swapped), 100) == pytest.approx(3.0)
    with pytest.raises(m.MeasureError):
        mb.proc_cpu_seconds("4242 (ngspice) S 1 2", 100)
    with pytest.raises(m.MeasureError):
        mb.proc_cpu_seconds("no such line", 100)
    with pytest.raises(m.MeasureError):
        mb.proc_cpu_seconds(line, 0)
    assert mb.proc_cpu_seconds(Path("/proc/self/stat").read_text(), 100) >= 0


def test_deck_cpu_reads_its_child_alone(tmp_path):
    # a child that spends 0.5 CPU seconds, then waits idle; a second child on another "deck" spends more
    busy = ("import time, sys\nwhile time.process_time() < float(sys.argv[1]): pass\ntime.sleep(1.2)")
    with agree.DeckCpu("mine.sp") as cpu:
        other = subprocess.Popen([sys.executable, "-c", busy, "1.0", "other.sp"])
        mine = subprocess.Popen([sys.executable, "-c", busy, "0.5", "mine.sp"])
        while mine.poll() is None:
            time.sleep(0.1)
        other.wait()
    assert 0.45 <= cpu.seconds <= 0.8
