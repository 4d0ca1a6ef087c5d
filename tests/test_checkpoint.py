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


def test_a_run_past_its_minutes_fails(tmp_path):
    slow = [line.replace("tran 10p 50n 0 100p", "tran 1p 200u 0 1p") for line in RC]
    with pytest.raises(mb.BenchError, match="timed out"):
        mb.run_ngspice_with_checkpoint(slow, tmp_path, "rc", 150e-6, "part.txt", lambda part: True, minutes=0.05)
