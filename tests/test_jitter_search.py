"""Tests of the jitter estimate's operating-point search and kick schedule (model/jitter.py) on known answers.

The band search against an exhaustive search on rings whose period falls linearly, or not, with the band;
the code's interpolation, its slope and sign; the kick schedule's spacing and its slack for a slower ring.
"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import jitter as J  # noqa: E402


def ring(period0=2.146e-9, step=0.0434e-9, curve=0.0):
    """Frequency of band b: a period that falls linearly with the band (curve bends it)."""
    return lambda b: 1 / (period0 - step * b - curve * step * b * b / 31)


def nearest(f, bands=32, f0=1e9):
    return min(range(bands), key=lambda b: abs(math.log(f(b) / f0)))


def counting(f):
    calls = []

    def read(picks):
        calls.append(list(picks))
        return [f(b) for b in picks]
    return read, calls


def test_band_search_finds_the_exhaustive_answer_in_three_rounds():
    f = ring()                                   # 983 MHz at band 26, 1026 MHz at 27
    read, calls = counting(f)
    band, freq = J.band_search(read, 32)
    assert band == nearest(f) == 26
    assert calls[0] == [10, 21]                  # the thirds first
    assert calls[1] == [26, 27]                  # then around the period's interpolation
    assert len(calls) == 2 and sum(map(len, calls)) == 4
    assert freq[26] <= 1e9 < freq[27]


@pytest.mark.parametrize("period0, step, curve", [(2.146e-9, 0.0434e-9, 0.0), (1.9e-9, 0.03e-9, 0.5),
                                                   (2.5e-9, 0.05e-9, -0.3), (1.3e-9, 0.012e-9, 0.0),
                                                   (1.05e-9, 0.002e-9, 0.0), (0.99e-9, 0.01e-9, 0.0),
                                                   (3.0e-9, 0.01e-9, 0.0)])
def test_band_search_matches_an_exhaustive_search(period0, step, curve):
    # every shape, including a ring that never reaches 1 GHz (band 31) or always exceeds it (band 0)
    f = ring(period0, step, curve)
    read, calls = counting(f)
    band, _ = J.band_search(read, 32)
    assert band == nearest(f)
    assert sum(map(len, calls)) <= 8             # never more runs than the ternary search took


def test_band_search_rejects_a_ring_that_falls_with_the_band_and_bad_reads():
    with pytest.raises(J.JitterError):
        J.band_search(lambda picks: [1.3e9 - 0.02e9 * b for b in picks], 32)       # a falling ring
    with pytest.raises(J.JitterError):
        J.band_search(lambda picks: [float("nan") for _ in picks], 32)
    with pytest.raises(J.JitterError):
        J.band_search(lambda picks: [1e9], 32)                                      # one value for two bands


def test_next_bands_stays_inside_the_bracket():
    assert J.next_bands({}, -1, 32) == [10, 21]
    f = ring()
    # the interpolation lands at 26.9: the bands around it
    assert J.next_bands({10: f(10), 21: f(21)}, 21, 32) == [26, 27]
    # nothing left between neighbours, and nothing outside the bracket is picked
    assert J.next_bands({26: f(26), 27: f(27)}, 26, 27) == []
    assert all(25 < b < 28 for b in J.next_bands({10: f(10), 21: f(21)}, 25, 28))


def test_code_for_interpolates_and_catches_a_swapped_or_flat_curve():
    # 904 MHz + 8 MHz a code: 1 GHz at code 12
    curve = {16: 1032e6, 8: 968e6, 24: 1096e6}
    code, slope, f_code = J.code_for(curve)
    assert code == 12 and slope == pytest.approx(8e6) and f_code == pytest.approx(1000e6)
    # above the middle point the upper segment is used
    code, slope, _ = J.code_for({16: 990e6, 8: 950e6, 24: 1030e6})
    assert code == 18 and slope == pytest.approx(5e6)
    # out of range: clamped to the code range, the slope of the end segment
    assert J.code_for({16: 1.5e9, 8: 1.4e9, 24: 1.6e9})[0] == 0
    with pytest.raises(J.JitterError):
        J.code_for({16: 1032e6, 8: 1096e6, 24: 968e6})     # swapped: falls with the code
    with pytest.raises(J.JitterError):
        J.code_for({16: 1032e6, 8: 968e6})                  # a point missing


def test_kick_schedule_blocks_steps_and_signs():
    period = 1e-9
    by_node, ordered = J.kick_schedule(["a", "b", "c"], period, 9e-9, per_node=10, spacing=2)
    assert len(ordered) == 30 and all(len(v) == 10 for v in by_node.values())
    assert [n for _, _, n in ordered] == ["a"] * 10 + ["b"] * 10 + ["c"] * 10
    times = np.array([t for t, _, _ in ordered])
    assert np.allclose(np.diff(times), 2.1 * period)
    assert [q > 0 for _, q, _ in ordered[:4]] == [True, False, True, False]
    for node in "abc":
        phases = np.sort([((t - 9e-9) / period) % 1 for t, _, n in ordered if n == node])
        assert np.allclose(np.diff(phases), 0.1)     # every 0.1 of a cycle, each node
    with pytest.raises(J.JitterError):
        J.kick_schedule(["a"], 0.0, 9e-9)


def test_kick_schedule_leaves_a_settled_edge_for_a_ring_4_percent_slow_not_6():
    period = 1e-9
    _, ordered = J.kick_schedule(["a", "b", "c"], period, 9e-9, per_node=10, spacing=2)
    times = np.array([t for t, _, _ in ordered])
    for slow, fine in ((1.04, True), (1.06, False)):
        free = 0.1e-9 + np.arange(100) * slow * period
        if fine:
            shifts, _ = J.kick_shifts(free, free, times)
            assert np.allclose(shifts, 0)
        else:
            with pytest.raises(J.JitterError):
                J.kick_shifts(free, free, times)


def test_merged_deck_keeps_both_analyses_and_refuses_another_circuit():
    from model import jitter_decks as D
    head = ["* a", ".include h", "r1 a 0 1k"]
    first = head + [".control", "set x", "tran 2p 1n", "wrdata a.txt v(a)", "quit", ".endc"]
    second = ["* b", ".include h", "r1 a 0 1k", "idc_a 0 a dc 0"] + [".control", "set x", "tran 5p 2n",
                                                                        "wrdata b.txt v(a)", "quit", ".endc"]
    merged = D.merged_deck(first, second)
    assert merged[:4] == ["* a", ".include h", "r1 a 0 1k", "idc_a 0 a dc 0"]
    control = merged[merged.index(".control") + 1:]
    assert control == ["set x", "tran 2p 1n", "wrdata a.txt v(a)", "destroy all", "tran 5p 2n", "wrdata b.txt v(a)",
                       "quit", ".endc"]
    with pytest.raises(D.DeckError):
        D.merged_deck(first, ["* b", ".include h", "r1 a 0 2k", ".control", "set x", "quit", ".endc"])
    with pytest.raises(D.DeckError):
        D.merged_deck(first, second[:-1])


def test_run_tran_moves_the_stop_that_failed(monkeypatch, tmp_path):
    decks = []

    def fake_run(deck, folder, name, minutes=15):
        decks.append(deck)
        if len(decks) == 1:
            raise J.JitterError("doAnalyses: TRAN:  Timestep too small; time = 1.300370e-08, timestep = 1e-22")
        return "ok"
    monkeypatch.setattr(J, "_run", fake_run)
    assert J._run_tran(lambda a, b: (a, b), (7.3634e-08, 1.30037e-08), tmp_path, "t", log=lambda *x: None) == "ok"
    assert decks[1][0] == 7.3634e-08 and decks[1][1] == pytest.approx(1.30037e-08 + 7.3e-12)


# ---------------------------------------------------------------- the band search's reads of slow bands

def fake_simulator(monkeypatch, period_of_band, first_rise=2.2e-9, t_step=10e-12):
    """_run_tran writing, for every `wrdata` of the deck, a ring whose RING crosses VDD/2 rising at first_rise + k T
    (T = period_of_band(band), 0.8 % faster a DAC code over 16); returns the list of (deck name, stop)."""
    runs = []

    def fake(build, t_stop, folder, name, minutes=15, log=print):
        stop = t_stop[0] if isinstance(t_stop, (tuple, list)) else t_stop
        runs.append((name, stop))
        for line in build(stop):
            if line.startswith("wrdata "):
                data = line.split()[1]
                band = int(data.split("_b")[1].split("_")[0].split(".")[0])
                code = int(data.split("_c")[1].split(".")[0]) if "_c" in data else 16
                t = np.arange(0.0, stop, t_step)
                v = 0.9 + 0.9 * np.sin(2 * np.pi * (t - first_rise) / period_of_band(band) * (1 + 0.008 * (code - 16)))
                table = np.column_stack([t] + [v] * (len(line.split()) - 2))
                header = "time " + " ".join(line.split()[2:])
                np.savetxt(Path(folder) / data, table, header=header, comments="")
        return "ok"
    monkeypatch.setattr(J, "_run_tran", fake)
    return runs


def project_info():
    from model import jitter_decks as D
    cells = "\n".join((ROOT / "circuits" / name).read_text()
                      for name in ("mdll_mux.sp", "mdll_stage.sp", "mdll_band.sp", "mdll_ring.sp", "mdll_dac.sp"))
    return D.ring_info(cells, (ROOT / "circuits" / "mdll_core.sp").read_text())


def test_a_slow_band_with_two_edges_in_the_short_window_is_read_again_longer(monkeypatch, tmp_path):
    # band 10 at 550 MHz (1.818 ns) with rises at 2.2 + k T: 7.65 and 9.47 ns only in 6..10 ns, so it is run
    # again to SEEK_LONG_STOP; a ring 1 GHz at band 27 (period linear in the band)
    period = ring(period0=2.146e-9, step=(2.146e-9 - 1e-9) / 27)
    period_of_band = lambda band: 1 / period(band)
    runs = fake_simulator(monkeypatch, period_of_band)
    corner = J.CornerEnv("tt", 1.8, 27.0, tmp_path / "h.spice", tmp_path / "c.spice")
    steps, logs = {}, []
    band, code, slope, f_code = J.find_operating_point(project_info(), corner, tmp_path / "std.spice", tmp_path,
                                                       logs.append, steps)
    assert (band, code) == (27, 16)
    assert ("seek1_long", J.SEEK_LONG_STOP) in runs              # band 10 alone, to the longer stop
    assert runs[0] == ("seek1", J.SEEK_STOP)
    assert min(steps.values()) >= J.STEP_RULE and "seek_b10" in steps
    assert any(line.startswith("band 10 code 16:") and "6..14 ns" in line for line in logs)     # its own window
    assert any(line.startswith("band 21 code 16:") and "6..10 ns" in line for line in logs)
    rises = J._rises_within(tmp_path / "seek_b10.txt", "t_ring", 1.8, J.SEEK_FROM, J.SEEK_LONG_STOP)
    assert rises >= 3


def test_rises_within_counts_a_known_ring_and_the_long_stop_holds_three_edges_at_375_mhz(tmp_path):
    t = np.arange(0.0, 15e-9, 10e-12)
    for first in np.linspace(0.0, 2.6e-9, 14):                   # every phase of a 375 MHz ring
        v = 0.9 + 0.9 * np.sin(2 * np.pi * (t - first) * 375e6)
        np.savetxt(tmp_path / "r.txt", np.column_stack([t, v]), header="time v(t_ring)", comments="")
        assert J._rises_within(tmp_path / "r.txt", "t_ring", 1.8, J.SEEK_FROM, J.SEEK_LONG_STOP) >= 3
    v = 0.9 + 0.9 * np.sin(2 * np.pi * (t - 2.2e-9) / 1.818e-9)
    np.savetxt(tmp_path / "r.txt", np.column_stack([t, v]), header="time v(t_ring)", comments="")
    assert J._rises_within(tmp_path / "r.txt", "t_ring", 1.8, J.SEEK_FROM, J.SEEK_STOP) == 2
    with pytest.raises(Exception):
        J._rises_within(tmp_path / "missing.txt", "t_ring", 1.8, 0, 1)
