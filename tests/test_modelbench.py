"""Tests of the model bench's DAC deck reading (benches/modelbench.py read_dac): a deck whose operating point
fell back to the pseudo-transient, or whose levels are missing, fails; and how many block simulations run at a time."""

from __future__ import annotations

import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import mdllbench as mb  # noqa: E402
from mdllbench import measure  # noqa: E402
import modelbench  # noqa: E402


def levels_log(codes=range(32), extra=""):
    return extra + "".join(f"dac_level {c} {0.55 + 0.015 * c:.6f}\n" for c in codes)


def test_a_pseudo_transient_operating_point_fails(tmp_path):
    corner = SimpleNamespace(folder=tmp_path, vdd=1.8)
    log = levels_log(extra="Note: Starting source stepping\nWarning: source stepping failed\n"
                           "Note: Transient op started\nNote: Transient op finished successfully\n")
    with pytest.raises(mb.BenchError, match="pseudo-transient"):
        modelbench.read_dac(corner, log)


def test_missing_levels_fail(tmp_path):
    corner = SimpleNamespace(folder=tmp_path, vdd=1.8)
    with pytest.raises(mb.BenchError, match="not 0..31"):
        modelbench.read_dac(corner, levels_log(range(31)))
    # with every level printed (ngspice's own note run onto one line) the reading goes on to the waveform file,
    # which is missing here
    with pytest.raises(Exception) as raised:
        modelbench.read_dac(corner, levels_log().replace("dac_level 7 0.655000", "dac_level 7 0.655000Note: x"))
    assert "not 0..31" not in str(raised.value)


def ring_netlist(tmp_path):
    """A stand-in for the drawn ring's flat extraction: the decks read only whether its mux is flat."""
    path = tmp_path / "n.spice"
    path.write_text(".subckt mdll_ring VDD VSS REF SEL RUN EN VCTRL VBN VBP B0 B1 B2 B3 B4 RING\n.ends\n")
    return path


def test_the_deck_holds_the_counter_in_reset_with_en_high(tmp_path):
    corner = SimpleNamespace(name="tt", vdd=1.8, temp=27.0, header=tmp_path / "h.spice",
                             netlist=ring_netlist(tmp_path), folder=tmp_path)
    deck = modelbench.dac_deck(corner, modelbench.core_ports())
    assert "v_rstb rstb_l 0 0" in deck and "v_run run_l 0 0" in deck
    en = next(line for line in deck if line.startswith("v_en "))
    assert en.startswith("v_en en_l 0 pwl(0 1.8 ")


def test_the_sweep_and_start_decks_release_the_counter_then_raise_run(tmp_path):
    corner = SimpleNamespace(name="tt", vdd=1.8, temp=27.0, header=tmp_path / "h.spice",
                             netlist=ring_netlist(tmp_path), folder=tmp_path)
    ports = modelbench.core_ports()
    sweep, schedule = modelbench.sweep_deck(corner, ports, 16, [24, 25], "sweep_c16_24")
    start = modelbench.start_deck(corner, ports, 16, 25)
    for deck in (sweep, start):
        assert "v_rstb rstb_l 0 pulse(0 1.8 5.000e-10 50p 50p 1 2)" in deck
        assert "v_run run_l 0 pulse(0 1.8 1.000e-09 50p 50p 1 2)" in deck
        assert "v_en en_l 0 1.8" in deck
        assert not any(line.startswith(("v_rstb rstb_l 0 1.8", "v_run run_l 0 1.8")) for line in deck)
    assert any("wrdata sweep_c16_24.txt" in line for line in sweep)
    # the first band is read from FIRST_LEAD, each later one BAND_SETTLE after its switch
    (b0, _, s0, e0), (b1, t1, s1, e1) = schedule
    assert (b0, s0, b1) == (24, modelbench.FIRST_LEAD, 25)
    assert t1 == pytest.approx(e0) and s1 - t1 == pytest.approx(modelbench.BAND_SETTLE)


def test_extract_refuses_a_width_it_does_not_know(tmp_path):
    corner = SimpleNamespace(folder=tmp_path, vdd=1.8)
    with pytest.raises(mb.BenchError, match="at a time"):
        modelbench.extract(corner, jobs=3)


def test_run_side_by_side_returns_every_result_and_raises_the_first_failure():
    assert mb.run_side_by_side({"a": lambda: 1, "b": lambda: 2}, 2) == {"a": 1, "b": 2}
    ran = []

    def fails(word):
        def call():
            ran.append(word)
            raise mb.BenchError(word)
        return call

    with pytest.raises(mb.BenchError, match="first"):
        mb.run_side_by_side({"x": fails("first"), "y": fails("second"), "z": lambda: ran.append("z")}, 1)
    assert sorted(ran) == ["first", "second", "z"]       # every call ran to its end


def deck_corner(tmp_path):
    return SimpleNamespace(name="tt", vdd=1.8, temp=27.0, header=tmp_path / "h.spice", netlist=ring_netlist(tmp_path),
                           folder=tmp_path)


def test_the_rule_fails_below_fifty_points_a_cycle():
    modelbench.STEPS_READ.clear()
    modelbench.check_steps("sweep_c16_0", 50)
    assert modelbench.STEPS_READ == {"sweep_c16_0": 50}
    with pytest.raises(mb.BenchError, match="under the step rule's 50"):
        modelbench.check_steps("sweep_c16_8", 49)


def test_the_tune_read_counts_points_per_cycle_from_the_run(tmp_path):
    # a 1 GHz ring on a 10 ps grid (100 points a cycle) read over two band windows
    corner = deck_corner(tmp_path)
    time = np.arange(0, 60e-9, 10e-12)
    ring = 0.9 + 0.9 * np.sin(2 * np.pi * 1e9 * time)
    rows = "\n".join(f" {t:.9e} {r:.6f} 0.8 0" for t, r in zip(time, ring))
    (tmp_path / "s.txt").write_text(" time v(xcore.ring) v(xcore.vctrl) v(ref)\n" + rows + "\n")
    modelbench.STEPS_READ.clear()
    periods, mean = modelbench.read_sweep(corner, "s", [(0, 0.0, 8e-9, 18e-9), (1, 18e-9, 24e-9, 34e-9)])
    assert periods[0] == pytest.approx(1e-9, rel=1e-6) and periods[1] == pytest.approx(1e-9, rel=1e-6)
    assert modelbench.STEPS_READ["s"] == 100
    # the same ring on a 25 ps grid: 40 points a cycle, under the rule
    coarse = time[::5]
    rows = "\n".join(f" {t:.9e} {0.9 + 0.9 * np.sin(2 * np.pi * 1e9 * t):.6f} 0.8 0" for t in coarse)
    (tmp_path / "s.txt").write_text(" time v(xcore.ring) v(xcore.vctrl) v(ref)\n" + rows + "\n")
    with pytest.raises(mb.BenchError):
        modelbench.read_sweep(corner, "s", [(0, 0.0, 8e-9, 18e-9)])
    (tmp_path / "s.txt").write_text(" time v(xcore.ring) v(xcore.vctrl) v(ref)\n")
    with pytest.raises(Exception):
        modelbench.read_sweep(corner, "s", [(0, 0.0, 8e-9, 18e-9)])


# ---------------------------------------------------------------- scripts/measure.py points_per_cycle

def test_points_per_cycle_known_answer():
    # a 1 GHz sine on a 10 ps grid: 100 time points in every cycle; 20 ps in the second half: 50 there
    fine = np.arange(0, 20e-9, 10e-12)
    coarse = np.arange(20e-9, 40e-9 + 1e-15, 20e-12)
    time = np.concatenate([fine, coarse])
    ring = np.sin(2 * np.pi * 1e9 * time - 0.3)
    rises = measure.crossings(time, ring, 0.0, "rise")
    assert measure.points_per_cycle(time, rises, 2e-9, 18e-9) == 100
    assert measure.points_per_cycle(time, rises, 22e-9, 38e-9) == 50
    assert measure.points_per_cycle(time, rises, 2e-9, 38e-9) == 50     # the fewest over the window
    # extra points around each edge (as ngspice's error control puts them) add to a cycle's count
    extra = np.sort(np.concatenate([fine, rises[rises < 19e-9] + 1e-13]))
    assert measure.points_per_cycle(extra, rises, 2e-9, 18e-9) == 101


def test_points_per_cycle_rejects_garbled_or_missing_input():
    time = np.arange(0, 10e-9, 10e-12)
    rises = np.arange(0.5e-9, 10e-9, 1e-9)
    with pytest.raises(measure.MeasureError):
        measure.points_per_cycle(time[::-1], rises, 1e-9, 5e-9)          # time out of order
    with pytest.raises(measure.MeasureError):
        measure.points_per_cycle(time, rises[::-1], 1e-9, 5e-9)          # edges out of order
    with pytest.raises(measure.MeasureError):
        measure.points_per_cycle(time, rises, 20e-9, 30e-9)              # no cycle in the window
    with pytest.raises(measure.MeasureError):
        measure.points_per_cycle(time, rises, 5e-9, 5e-9)                # empty window
    with pytest.raises(measure.MeasureError):
        measure.points_per_cycle(time, [], 1e-9, 5e-9)
    with pytest.raises(measure.MeasureError):
        measure.points_per_cycle(np.array([0.0, np.nan, 1e-9]), rises, 1e-9, 5e-9)


def test_ngspice_account_reads_the_rusage_lines():
    # as ngspice 45 prints them
    log = "No. of Data Rows : 3171\nTotal elapsed time (seconds) = 54.215 \nTransient timepoints = 3173\n" \
          "Accepted timepoints = 3171\nRejected timepoints = 2\nTotal analysis time (seconds) = 50.7716\n" \
          "Transient analysis time = 50.2603\n"
    assert modelbench.ngspice_account(log) == (3171, 50.7716)
    assert modelbench.ngspice_account("ngspice-45 done\n") == (None, None)


# ---------------------------------------------------------------- the design study on the measured plant

def test_design_choice_takes_the_most_locked_then_the_least_error_in_any_order():
    results = {"today": ({8: 2, 9: 1, 10: 0}, {8: 30.0, 9: 40.0, 10: 90.0}, 3),
               "gain_1": ({8: 8, 9: 7, 10: 6}, {8: 9.0, 9: 20.0, 10: 12.0}, 21),
               "boost_0": ({8: 7, 9: 7, 10: 7}, {8: 5.0, 9: 6.0, 10: 11.0}, 21),
               "filter_20.0": ({8: 0, 9: 0, 10: 0}, {8: 1.0, 9: 1.0, 10: 1.0}, 0)}
    for order in (list(results), list(results)[::-1]):
        chosen = modelbench.design_choice({k: results[k] for k in order})
        # 21 starts each: the smaller worst error (11 against 20 ps) wins; a swapped key would take filter's 1 ps
        assert chosen == ("boost_0", 21, 11.0)
    with pytest.raises(modelbench.loop.LoopError):
        modelbench.design_choice({})


def test_design_names_scale_the_measured_filter():
    names = modelbench.design_names({"measured": {"dac_tau": 30e-9}})
    assert names[:len(modelbench.DESIGN_LOGIC)] == list(modelbench.DESIGN_LOGIC)
    assert names[len(modelbench.DESIGN_LOGIC):] == ["filter_18.0", "filter_45.0"]


def test_study_register_writes_and_their_cases():
    from model import rtl_loop, study
    assert study.register_writes("today") == []
    # GAIN = {wake_shift 5, gain_final}: 0x51 for gain_final 1; ACODE = {boost, fixed 0, code 16}: 0x10 for boost 0
    assert study.register_writes("gain_1+boost_0") == [(0x1, 0x51), (0x5, 0x10)]
    assert study.register_writes("boost_3") == [(0x5, 0xD0)]
    with pytest.raises(study.replay.ReplayError):
        study.register_writes("gain_8")
    case = {"params": "p.json", "phases": [{"cycles": 70}, {"standby": 1}]}
    written = study.with_writes(case, study.register_writes("gain_1+boost_0"))
    phases = written["phases"]
    assert phases[0] == {"cycles": rtl_loop.WRITE_FROM}
    assert [p.get("write") for p in phases if "write" in p] == [[1, 0x51], [5, 0x10]]
    # the cycles are kept: 70 in all before the standby phase
    assert sum(p.get("cycles", 0) for p in phases[:-1]) == 70 and phases[-1] == {"standby": 1}
    assert case["phases"][0] == {"cycles": 70}          # the case given is not changed
    assert study.with_writes(case, []) is case
    with pytest.raises(study.replay.ReplayError):
        study.with_writes({"phases": [{"cycles": 4}]}, [(1, 0x51)])
