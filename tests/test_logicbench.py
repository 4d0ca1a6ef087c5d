"""Tests of the logic bench's readings (benches/logicbench.py): known answers on made-up records."""

from __future__ import annotations

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import logicbench as lb  # noqa: E402

P = 10000   # ps a reference period


def record(changes, marks, cycles=600, windows=None):
    names = ["k"] + list(lb.rtl_loop.PINS) + ["early", "running", "vctrl", "period", "disturb"] + list(lb.rtl_loop.PROBES)
    rows = [[k] + [0] * (len(names) - 1) for k in range(cycles)]
    return lb.Rec({"pins": names, "cycles": rows, "changes": changes, "marks": marks,
                   "windows": windows if windows is not None else [[k * 1e-8, 0.0, 1, 0] for k in range(cycles)]})


def refloss_record(flag_after_periods, level="high"):
    """Locked, REF stopped at cycle 300 (after its rising edge, or its falling edge), back at cycle 320."""
    t_last = 300 * P if level == "high" else 300 * P + P // 2
    t_flag = t_last + int(flag_after_periods * P)
    t_back = 320 * P + P // 2 if level == "high" else 321 * P
    changes = [(1, name, 0) for name in lb.rtl_loop.PINS] + [
        (200 * P, "inj", 1), (250 * P, "lock", 1), (250 * P, "state", lb.S_TRACK),
        (t_flag, "ref_lost", 1), (t_flag, "inj", 0), (t_flag, "lock", 0),
        (t_back + 2 * P, "state", lb.S_HOLD), (t_back + 6 * P, "ref_lost", 0),
        (t_back + 8 * P, "state", lb.S_CLOSE), (t_back + 9 * P, "inj", 1), (t_back + 40 * P, "lock", 1)]
    changes.sort(key=lambda c: c[0])
    marks = [{"k": 0, "until": "lock", "reached": True}, {"k": 250, "cycles": 50},
             {"k": 300, "ref": f"stop_{level}"}, {"k": 300, "cycles": 20}, {"k": 320, "ref": "resume"},
             {"k": 320, "until": "lock", "max": 400, "reached": True}, {"k": 370, "cycles": 200}]
    return record(changes, marks)


@pytest.mark.parametrize("level", ["high", "low"])
def test_reference_loss_delay_from_the_last_edge(level):
    why, info = lb.check_refloss(refloss_record(3.6, level), None, 2, level)
    assert why == []
    assert f"ref_lost 3.60 reference periods after the last edge (REF stopped {level})" in info[0]
    why, info = lb.check_recovery(refloss_record(3.6, level), None, 2, level)
    assert why == [] and "lock 40.0 cycles" in info[0]


def test_a_late_reference_loss_flag_fails():
    why, _ = lb.check_refloss(refloss_record(4.3), None, 2, "high")
    assert any("past 4" in w for w in why)


def test_block_imbalance_known_answer():
    early = [1] * 16 + [0, 1] * 8 + [1] * 12 + [0] * 4
    imb = lb.block_imbalances(early, 0, len(early))
    assert imb[0] == 16 and imb[16] == 0 and imb[32] == 8
    assert len(imb) == len(early) - 15


def test_pin_values_and_first_change():
    rec = record([(1, "lock", 0), (500, "lock", 1), (900, "lock", 0)], [])
    assert rec.value_at("lock", 499) == 0 and rec.value_at("lock", 500) == 1
    assert rec.first("lock", 0, 600) == 900
    with pytest.raises(ValueError):
        rec.value_at("band", 10)


def test_injected_share_both_ways():
    info = []
    windows = [[k * 1e-8, 0.0, 1, 0] for k in range(90)] + [[(90 + k) * 1e-8, 0.4e-9, 0, 1] for k in range(10)]
    assert lb.check_injected(record([], [], windows=windows), 0.0, info) == []
    windows = [[k * 1e-8, 0.0, 1, 0] for k in range(80)] + [[(80 + k) * 1e-8, 0.4e-9, 0, 1] for k in range(20)]
    assert lb.check_injected(record([], [], windows=windows), 0.0, info)
    assert lb.check_injected(record([], [], windows=[]), 0.0, info) == ["no gated window after the lock flag"]
