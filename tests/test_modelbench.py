"""Tests of the model bench's DAC deck reading (benches/modelbench.py read_dac): a deck whose operating point
fell back to the pseudo-transient, or whose levels are missing, fails; and how many block simulations run at a time."""

from __future__ import annotations

import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import mdllbench as mb  # noqa: E402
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


def test_the_deck_holds_the_counter_in_reset_with_en_high(tmp_path):
    corner = SimpleNamespace(name="tt", vdd=1.8, temp=27.0, header=tmp_path / "h.spice",
                             netlist=tmp_path / "n.spice", folder=tmp_path)
    deck = modelbench.dac_deck(corner, modelbench.core_ports())
    assert "v_rstb rstb_l 0 0" in deck and "v_run run_l 0 0" in deck
    en = next(line for line in deck if line.startswith("v_en "))
    assert en.startswith("v_en en_l 0 pwl(0 1.8 ")


def test_the_sweep_and_start_decks_release_the_counter_then_raise_run(tmp_path):
    corner = SimpleNamespace(name="tt", vdd=1.8, temp=27.0, header=tmp_path / "h.spice",
                             netlist=tmp_path / "n.spice", folder=tmp_path)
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


def test_block_jobs_widens_only_with_the_idle_cores_for_it():
    assert modelbench.block_jobs(8.0) == modelbench.WIDE_JOBS
    assert modelbench.block_jobs(modelbench.WIDE_JOBS - 0.1) == 2
    # the caller's own simulations take their cores first
    assert modelbench.block_jobs(6.0, beside=2) == modelbench.WIDE_JOBS
    assert modelbench.block_jobs(5.9, beside=2) == 2
    assert modelbench.block_jobs(-3.0) == 2


def test_idle_cores_is_the_machine_less_its_load(monkeypatch):
    monkeypatch.setattr(mb.os, "getloadavg", lambda: (2.5, 0.0, 0.0))
    monkeypatch.setattr(mb.os, "sched_getaffinity", lambda pid: set(range(8)))
    assert mb.idle_cores() == pytest.approx(5.5)
    monkeypatch.setattr(mb.os, "getloadavg", lambda: (11.0, 0.0, 0.0))
    assert mb.idle_cores() == pytest.approx(-3.0)
    assert modelbench.block_jobs(mb.idle_cores()) == 2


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
