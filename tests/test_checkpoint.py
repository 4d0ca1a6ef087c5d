"""Tests of benches/mdllbench.py run_ngspice_with_checkpoint on a small RC deck (ngspice itself): the transient
pauses at the checkpoint with the record so far, then either resumes to its stop time or quits there; an error
before the checkpoint, a deck without its one tran and wrdata, and a time-out fail."""

from __future__ import annotations

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import mdllbench as mb  # noqa: E402

# a 100 MHz sine into 1 kohm and 1 pF (a 1 ns pole): ideal parts of a test deck, not of the IP
RC = ["* checkpoint test: RC low-pass", "v1 in 0 sin(0 1 100meg)", "r1 in out 1k", "c1 out 0 1p", ".control",
      "set wr_singlescale", "set wr_vecnames", "tran 10p 50n 0 100p", "wrdata full.txt v(out)", "quit", ".endc"]


def last_time(path):
    return float(np.loadtxt(path, skiprows=1, ndmin=2)[-1, 0])


def test_the_run_pauses_then_resumes_to_its_stop(tmp_path):
    seen = []

    def decide(part):
        seen.append(last_time(part))
        return True

    assert mb.run_ngspice_with_checkpoint(RC, tmp_path, "rc", 25e-9, "part.txt", decide, minutes=1) is True
    assert len(seen) == 1 and 25e-9 <= seen[0] < 26e-9           # the record so far ends at the pause
    assert last_time(tmp_path / "full.txt") == pytest.approx(50e-9)
    record = np.loadtxt(tmp_path / "full.txt", skiprows=1)
    # the amplitude of a 100 MHz sine through a 1 ns pole: 1 / sqrt(1 + (2 pi 0.1)^2) = 0.847
    assert np.max(np.abs(record[record[:, 0] > 30e-9, 1])) == pytest.approx(0.847, abs=0.01)
    assert record[0, 0] == 0.0                                    # the whole record, from the start


def test_the_run_quits_at_the_checkpoint_when_told(tmp_path):
    assert mb.run_ngspice_with_checkpoint(RC, tmp_path, "rc", 20e-9, "part.txt", lambda part: False, minutes=1) is False
    assert 20e-9 <= last_time(tmp_path / "part.txt") < 21e-9
    assert not (tmp_path / "full.txt").exists()


def test_an_error_before_the_checkpoint_fails(tmp_path):
    broken = [line.replace("r1 in out 1k", "r1 in out 1k\nx1 in out nosuchcell") for line in RC]
    with pytest.raises(mb.BenchError, match="nosuchcell|rror"):
        mb.run_ngspice_with_checkpoint(broken, tmp_path, "rc", 20e-9, "part.txt", lambda part: True, minutes=1)


def test_a_deck_without_one_tran_and_wrdata_fails(tmp_path):
    with pytest.raises(mb.BenchError, match="one tran"):
        mb.run_ngspice_with_checkpoint([l for l in RC if not l.startswith("wrdata")], tmp_path, "rc", 20e-9,
                                       "part.txt", lambda part: True)


def test_a_run_past_its_minutes_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(mb, "DECK_MINUTES", 0)     # the benches' floor under a deck's time-out, off for this test
    slow = [line.replace("tran 10p 50n 0 100p", "tran 1p 200u 0 1p") for line in RC]
    with pytest.raises(mb.BenchError, match="timed out"):
        mb.run_ngspice_with_checkpoint(slow, tmp_path, "rc", 150e-6, "part.txt", lambda part: True, minutes=0.05)


def test_commands_from_decide_run_before_the_resume(tmp_path):
    """decide() answers Resume([...]): its commands run at the pause, then the run goes on with them. Here an
    `alter` turns on a test pacer (a B-source gated by a DC source, across its own 1 pF, connected to nothing
    else), and the transient's step falls from its largest (100 ps) to a few ps after the pause only."""
    pacer = ["vctl ctl 0 0", "bpace pace 0 v = v(ctl)*sin(2*pi*10e9*time)", "cpace pace 0 1p"]
    deck = RC[:4] + pacer + RC[4:]
    seen = []

    def decide(part):
        seen.append(np.diff(np.loadtxt(part, skiprows=1, ndmin=2)[:, 0]))
        return mb.Resume(["alter vctl dc = 1"])

    assert mb.run_ngspice_with_checkpoint(deck, tmp_path, "rc", 25e-9, "part.txt", decide, minutes=1) is True
    time = np.loadtxt(tmp_path / "full.txt", skiprows=1)[:, 0]
    steps = np.diff(time)
    before, after = steps[(time[1:] > 5e-9) & (time[1:] < 24e-9)], steps[time[1:] > 27e-9]
    assert np.median(seen[0][-50:]) == pytest.approx(100e-12, rel=0.05)       # the largest step until the pause
    assert np.median(before) == pytest.approx(100e-12, rel=0.05)
    assert np.max(after) < 25e-12                                               # the pacer sets the step after it
    assert last_time(tmp_path / "full.txt") == pytest.approx(50e-9)


def test_a_second_checkpoint_turns_the_pacer_off_again(tmp_path):
    """Resume(commands, pause_at): the run pauses again there and decide() is asked again; the pacer turned on at
    the first pause (25 ns) and off at the second (35 ns) sets the step only in between."""
    pacer = ["vctl ctl 0 0", "bpace pace 0 v = v(ctl)*sin(2*pi*10e9*time)", "cpace pace 0 1p"]
    deck = RC[:4] + pacer + RC[4:]
    ends = []

    def decide(part):
        ends.append(last_time(part))
        if len(ends) == 1:
            return mb.Resume(["alter vctl dc = 1"], pause_at=35e-9)
        return mb.Resume(["alter vctl dc = 0"])

    assert mb.run_ngspice_with_checkpoint(deck, tmp_path, "rc", 25e-9, "part.txt", decide, minutes=1) is True
    assert len(ends) == 2 and 25e-9 <= ends[0] < 26e-9 and 35e-9 <= ends[1] < 36e-9
    time = np.loadtxt(tmp_path / "full.txt", skiprows=1)[:, 0]
    steps, at = np.diff(time), time[1:]
    assert np.max(steps[(at > 27e-9) & (at < 34e-9)]) < 25e-12
    assert np.median(steps[at > 40e-9]) == pytest.approx(100e-12, rel=0.05)
    assert last_time(tmp_path / "full.txt") == pytest.approx(50e-9)
    record = np.loadtxt(tmp_path / "full.txt", skiprows=1)
    assert np.max(np.abs(record[record[:, 0] > 40e-9, 1])) == pytest.approx(0.847, abs=0.01)


def test_a_deck_time_out_is_never_under_the_floor(tmp_path, monkeypatch):
    # a bench's short time-out is raised to DECK_MINUTES: the run below would time out at 0.05 minutes (3 s), but
    # ends within its floor of 1 minute
    monkeypatch.setattr(mb, "DECK_MINUTES", 1)
    assert mb.run_ngspice_with_checkpoint(RC, tmp_path, "rc", 20e-9, "part.txt", lambda part: True, minutes=0.0001) is True


def test_a_mistyped_command_fails(tmp_path):
    # ngspice ignores a control command it does not know ("no such command available in ngspice") and goes on:
    # the run's record would then lack what the command was to do
    deck = [line for line in RC]
    deck.insert(deck.index(next(line for line in deck if line.startswith("tran "))), "altr v1 dc = 1")
    with pytest.raises(mb.BenchError, match="no such command"):
        mb.run_ngspice_with_checkpoint(deck, tmp_path, "rc", 20e-9, "part.txt", lambda part: True, minutes=1)
