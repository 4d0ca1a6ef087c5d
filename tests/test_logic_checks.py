"""Tests of the logic bench's five scenario checks and its pin check (benches/logicbench.py): for each, a made-up
record that passes, and records that each must reject (a flag too late, a wrong order, a pin that moves, a lock
flag that stays up when it must fall). The records are built here, pin change by pin change, with the per-cycle
columns read from those changes as model/rtl_loop.py writes them (1 ps after each REF rising edge)."""

from __future__ import annotations

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import logicbench as lb  # noqa: E402
from model import rtl_loop  # noqa: E402
from model.plant import RingLaw  # noqa: E402

P = 10000   # ps a reference period
NAMES = ["k"] + list(rtl_loop.PINS) + list(rtl_loop.PLANT) + list(rtl_loop.PROBES)
DEFAULTS = {"dac": 3, "band": 29, "en": 1, "run": 0, "inj": 0, "lock": 0, "ref_lost": 0, "cal_fail": 0, "state": 0,
            "rdata": 2, "n0": 0, "n1": 1, "cnt_rstb": 0}


def make(changes, cycles, marks, windows=None, columns=None, case=None):
    """A record: `changes` (t_ps, pin, value) after the initial values (DEFAULTS at 1 ps, overridden by any change
    at 1 ps); each cycle's pin columns are the pins' values 1 ps after its REF rising edge; `columns` gives other
    columns as lists (or one value for every cycle); cnt_rstb follows run unless a change sets it."""
    columns = dict(columns or {})
    initial = {pin: value for t, pin, value in changes if t <= 1}
    rest = [c for c in changes if c[0] > 1]
    if not any(pin == "cnt_rstb" for _, pin, _ in rest):
        rest += [(t, "cnt_rstb", v) for t, pin, v in rest if pin == "run"]
    if "cnt_rstb" not in initial:
        initial["cnt_rstb"] = initial.get("run", DEFAULTS["run"])
    if "rdata" not in initial:
        initial["rdata"] = 0
        rest.append((40001, "rdata", DEFAULTS["rdata"]))
    full = [(1, pin, initial.get(pin, DEFAULTS[pin])) for pin in rtl_loop.PINS] + sorted(rest, key=lambda c: c[0])
    probe = lb.Rec({"pins": NAMES, "cycles": [], "changes": full, "marks": [], "windows": []})
    rows = []
    for k in range(cycles):
        row = [k] + [probe.value_at(pin, k * P + 1) for pin in rtl_loop.PINS]
        for name in list(rtl_loop.PLANT) + list(rtl_loop.PROBES):
            value = columns.get(name, 1 if name == "div_rises" else 0)
            row.append(value[k] if isinstance(value, list) else value)
        rows.append(row)
    if windows is None:
        windows = [[k * 1e-8 + 1e-9, 0.0, 1, 0] for k in range(cycles)]
    return lb.Rec({"pins": NAMES, "cycles": rows, "changes": full, "marks": marks, "windows": windows,
                   "case": case or {"nsel": 2, "phases": []}})


def passes(result):
    why, _ = result
    return why == []


# ---------------------------------------------------------------- check_standby

def standby_record(lock_falls=True, inj_at=203.5, dac_moves=False, ring_runs=False):
    """Locked in TRACK; standby requested at cycle 200 (a quarter period after its edge), released at 300."""
    ch = [(1, "run", 1), (1, "inj", 1), (1, "lock", 1), (1, "state", lb.S_TRACK),
          (inj_at * P, "inj", 0), (203 * P, "state", lb.S_SB_INJOFF), (204.5 * P, "run", 0),
          (204 * P, "state", lb.S_SB_STOP), (205 * P, "en", 0), (205 * P, "state", lb.S_STANDBY),
          (302 * P, "en", 1), (302 * P, "state", lb.S_WAKE)]
    if lock_falls:
        ch.append((203 * P, "lock", 0))
    if dac_moves:
        ch.append((250 * P, "dac", 4))
    marks = [{"k": 0, "until": "lock", "reached": True, "k_end": 100}, {"k": 100, "cycles": 100},
             {"k": 200, "standby": 1}, {"k": 200, "cycles": 100}, {"k": 300, "standby": 0}]
    running = [1 if k < 205 or (ring_runs and k == 250) else 0 for k in range(400)]
    return make(ch, 400, marks, columns={"running": running})


def test_standby_good_record_passes():
    why, info = lb.check_standby(standby_record(), None, 2)
    assert why == []
    assert "INJ falls 3.25, RUN 4.25, EN 4.75 cycles after the request" in info[0]


def test_standby_lock_high_through_standby_is_rejected():
    # lock never changes during standby: high from before the request to the release
    why, _ = lb.check_standby(standby_record(lock_falls=False), None, 2)
    assert any("lock flagged in standby" in w for w in why)


def test_standby_lock_rising_in_standby_is_rejected():
    rec = standby_record()
    rec.raw["changes"].append((260 * P, "lock", 1))
    rec.raw["changes"].sort(key=lambda c: c[0])
    why, _ = lb.check_standby(rec, None, 2)
    assert any("lock flagged in standby" in w for w in why)


@pytest.mark.parametrize("kwargs, words", [
    ({"inj_at": 204.6}, "the entry order is not INJ, RUN, EN"),
    ({"dac_moves": True}, "dac changed during standby"),
    ({"ring_runs": True}, "the ring ran during standby"),
])
def test_standby_faults_are_rejected(kwargs, words):
    why, _ = lb.check_standby(standby_record(**kwargs), None, 2)
    assert any(words in w for w in why), why


# ---------------------------------------------------------------- check_wake

def wake_record(run_after_en=25.5, lock_at=393.0, dac_early=False, injected=True):
    """The release at cycle 300 (a quarter period after its edge): EN 2.75, RUN, INJ one cycle after RUN, the lock
    flag at lock_at (cycles from the start)."""
    t_en = 303 * P
    t_run = t_en + int(run_after_en * P)
    ch = [(1, "en", 0), (1, "state", lb.S_STANDBY), (t_en, "en", 1), (t_en, "state", lb.S_WAKE),
          (t_run, "run", 1), (t_run + P // 2, "state", lb.S_START), (t_run + P, "inj", 1),
          (t_run + P, "state", lb.S_CLOSE), (int(lock_at * P), "lock", 1), (int(lock_at * P) - 40 * P, "state", lb.S_TRACK),
          (int(lock_at * P) + 20 * P, "dac", 4)]
    if dac_early:
        ch.append((t_run + P // 4, "dac", 5))
    marks = [{"k": 0, "until": "lock", "reached": True, "k_end": 100}, {"k": 100, "cycles": 100},
             {"k": 200, "standby": 1}, {"k": 200, "cycles": 100}, {"k": 300, "standby": 0},
             {"k": 300, "until": "lock", "max": 400, "reached": True, "k_end": int(lock_at) + 1},
             {"k": int(lock_at) + 1, "cycles": 200}]
    windows = [[k * 1e-8 + 1e-9, 0.0 if injected else 4e-10, int(injected), int(not injected)] for k in range(330, 600)]
    return make(ch, 600, marks, windows=windows)


def test_wake_good_record_passes():
    why, info = lb.check_wake(wake_record(), None, 2)
    assert why == []
    assert "EN 2.75, RUN 28.25, INJ 29.25 cycles after the release" in info[0]
    assert f"lock flag 92.8 cycles after the release (bound {lb.wake_bound()})" in info[1]


@pytest.mark.parametrize("kwargs, words", [
    ({"run_after_en": 20.0}, "under the SETTLE count"),
    ({"lock_at": 300.25 + lb.wake_bound() + 2}, "past the bound"),
    ({"dac_early": True}, "the DAC code changed before INJ"),
    ({"injected": False}, "took a reference edge"),
])
def test_wake_faults_are_rejected(kwargs, words):
    why, _ = lb.check_wake(wake_record(**kwargs), None, 2)
    assert any(words in w for w in why), why


# ---------------------------------------------------------------- check_cold

PARAMS = rtl_loop.load_params(lb.PARAMS)


def chosen_band(nsel=2):
    law = RingLaw(PARAMS)
    return next((b - 1 for b in range(1, 32) if lb.rho(law, PARAMS, b, 0, nsel) >= lb.K_LOW), 31)


def cold_record(lock_at=900, band=None, states=None, lock_falls=False, injected=True):
    band = chosen_band() if band is None else band
    states = states or [lb.S_SEARCH, lb.S_DACSET, lb.S_START, lb.S_CLOSE, lb.S_TRACK]
    ch = [(1, "band", 0), (1, "dac", 0), (28 * P + P // 2, "run", 1)]
    for i, s in enumerate(states):
        ch.append(((28 + 100 * i) * P + 1, "state", s))
    for b in range(1, band + 2):
        ch.append(((30 + 10 * b) * P + 1, "band", b))
    ch.append((500 * P + 1, "band", band))
    ch.append((lock_at * P + 1, "lock", 1))
    if lock_falls:
        ch.append(((lock_at + 50) * P + 1, "lock", 0))
    windows = [[k * 1e-8 + 1e-9, 0.0 if injected else 4e-10, int(injected), int(not injected)]
               for k in range(lock_at, lock_at + 200)]
    marks = [{"k": 0, "until": "lock", "max": lb.COLD_MAX, "reached": True, "k_end": lock_at + 1},
             {"k": lock_at + 1, "cycles": 200}]
    return make(ch, lock_at + 201, marks, windows=windows)


def test_cold_good_record_passes():
    why, info = lb.check_cold(cold_record(), PARAMS, 2, 1.0)
    assert why == [], why
    law = RingLaw(PARAMS)
    assert f"lock flag at cycle 900.0 (bound {lb.cold_bound(law, PARAMS, 2, chosen_band())})" in info[1]


def test_cold_faults_are_rejected():
    law = RingLaw(PARAMS)
    bound = lb.cold_bound(law, PARAMS, 2, chosen_band())
    why, _ = lb.check_cold(cold_record(lock_at=bound + 5), PARAMS, 2, 1.0)
    assert any("past the bound" in w for w in why)
    why, _ = lb.check_cold(cold_record(band=5), PARAMS, 2, 1.0)
    assert any("not the target" in w for w in why)
    why, _ = lb.check_cold(cold_record(states=[lb.S_SEARCH, lb.S_START, lb.S_CLOSE, lb.S_TRACK]), PARAMS, 2, 1.0)
    assert any("not BIAS SEARCH DACSET START CLOSE TRACK" in w for w in why)
    why, _ = lb.check_cold(cold_record(lock_falls=True), PARAMS, 2, 1.0)
    assert any("lock fell again" in w for w in why)
    why, _ = lb.check_cold(cold_record(injected=False), PARAMS, 2, 1.0)
    assert any("took a reference edge" in w for w in why)


# ---------------------------------------------------------------- check_calfail

def calfail_record(side="under", inj=False, running_after=False):
    t_fail = 41 if side == "under" else 397
    ch = [(28 * P + P // 2, "run", 1), (28 * P + 1, "state", lb.S_SEARCH), (t_fail * P + 1, "cal_fail", 1),
          (t_fail * P + 1, "state", lb.S_FAIL), (t_fail * P + P // 2 + 1, "run", 0)]
    if side == "over":
        ch += [((30 + 10 * b) * P + 1, "band", b) for b in range(1, 32)] + [(360 * P + 1, "dac", 31)]
    if inj:
        ch.append((30 * P + P // 2, "inj", 1))
    running = [1 if 29 <= k <= t_fail or (running_after and k == t_fail + 20) else 0 for k in range(t_fail + 101)]
    marks = [{"k": 0, "until": "cal_fail", "max": 8000, "reached": True, "k_end": t_fail + 1},
             {"k": t_fail + 1, "cycles": 100}]
    return make([(1, "band", 0), (1, "dac", 0)] + ch, t_fail + 101, marks, columns={"running": running})


@pytest.mark.parametrize("side", ["under", "over"])
def test_calfail_good_records_pass(side):
    why, info = lb.check_calfail(calfail_record(side), None, 2, side)
    assert why == [], why
    assert info[-1] == ("bands tried 0..0" if side == "under" else "bands tried 0..31")


def test_calfail_faults_are_rejected():
    why, _ = lb.check_calfail(calfail_record(inj=True), None, 0, "under")
    assert any("INJ rose" in w for w in why)
    why, _ = lb.check_calfail(calfail_record(running_after=True), None, 0, "under")
    assert any("the ring not stopped" in w for w in why)
    why, _ = lb.check_calfail(calfail_record("over"), None, 0, "under")
    assert any("should fail at band 0" in w for w in why)
    rec = calfail_record("over")
    rec.raw["changes"] = [c for c in rec.raw["changes"] if not (c[1] == "dac" and c[2] == 31)]
    why, _ = lb.check_calfail(rec, None, 2, "over")
    assert any("band 31's check at code 31" in w for w in why)
    rec = calfail_record()
    rec.raw["changes"] = [c for c in rec.raw["changes"] if c[1] != "cal_fail"]
    why, _ = lb.check_calfail(rec, None, 0, "under")
    assert why and "no cal_fail" in why[0]


# ---------------------------------------------------------------- check_lockdet

LOOP_ON = 100       # the loop closes here (loop_on from this row)
FINAL = 140         # the step final from here
DRIFT, STEP, SLIP = 308, 500, 800     # the drift on two whole blocks (they start at LOOP_ON + 16 m)
DRIFT_END, DROP_STEP = 484, 540       # drift_drops: one-sided blocks 452..483 (lock low from 485 to 518, at STEP
                                      # too), the wait from the drift's end, the step at 540
END = 1000
WATCH_AT = 4        # watch: the window watch's restart, cycles after the slipping step


def detector(early, at_final, div_rises, loop_on):
    """A model of mdll_lockdet's rules on these columns (blocks of 16 samples from LOOP_ON; the decision two rows
    after the row of a block's last sample): declare on two good blocks (imbalance <= 8, final, range <= 16) with no
    slip in the 50 rows before; drop on a block of 16 or a slip seen (3 rows after it) by the block's end. Returns
    the lock column and the counters' columns (n_cyc, n_early after each row's edge)."""
    n = len(early)
    lock, n_cyc, n_early = [0] * n, [0] * n, [0] * n
    blocks = {}
    for k in range(n):
        if loop_on[k]:
            i = (k - LOOP_ON) % 16
            n_cyc[k] = i
            n_early[k] = sum(early[k - i:k])
            if i == 15:
                steps = [-1 if early[j] else 1 for j in range(k - 15, k + 1)]
                walk = [0]
                for s in steps:
                    walk.append(walk[-1] + s)
                blocks[k] = (abs(2 * sum(early[k - 15:k + 1]) - 16), at_final[k], walk)
    slips = [k for k in range(1, n) if loop_on[k] and loop_on[k - 1] and div_rises[k] != 1]
    state = 0
    for k in range(n):
        if k >= 2 and (k - 2) in blocks:
            b = blocks[k - 2]
            prev = blocks.get(k - 18)
            seen = any(k - 2 - 16 < s + 3 <= k - 1 for s in slips)
            if state:
                if b[0] >= 16 or seen:
                    state = 0
            elif prev is not None and b[0] <= 8 and prev[0] <= 8 and b[1] and prev[1]:
                both = prev[2] + [prev[2][-1] + w for w in b[2][1:]]
                if max(both) - min(both) <= 16 and not any(k - 50 <= s <= k for s in slips):
                    state = 1
        lock[k] = state
    return lock, n_cyc, n_early


def lockdet_record(drop_on_slip=True, drop_on_step=True, relock=True, false_flag=False, drift_drops=False,
                   reached=True, watch=False, watch_drops=True):
    """The lock detector's case: drift, the wait for the flag, the 1% step, the wait, the slipping step. With
    drift_drops the drift ends in two blocks of one sign (the detector drops, rightly) and the flag is up again only
    after STEP_LATE's nominal cycle: the wait then ends on the flag, later, and the step comes there. With watch the
    window watch restarts the ring WATCH_AT cycles after the slipping step, before any DIV slip (the loop opens there;
    lock falls with it unless not watch_drops)."""
    step = DROP_STEP if drift_drops else STEP
    wait_from = DRIFT_END if drift_drops else STEP
    early, div_rises = [], []
    for k in range(END):
        if step <= k < step + 64:
            early.append(1)                       # the 1% step: decisions of one sign until corrected
        elif drift_drops and DRIFT_END - 32 <= k < DRIFT_END:
            early.append(1)                       # the drift's end: two blocks of one sign (imbalance 16)
        elif DRIFT <= k < DRIFT + 32:
            early.append(int((k - DRIFT) % 16 < 13))   # the drift: 13 early of 16, blocks of imbalance 10 (held)
        else:
            early.append(k % 2)
        div_rises.append(0 if not watch and k >= SLIP + 10 and (k - SLIP - 10) % 25 == 0 else 1)
    loop_on = [int(k >= LOOP_ON and not (watch and k >= SLIP + WATCH_AT)) for k in range(END)]
    at_final = [int(k >= FINAL) for k in range(END)]
    lock, n_cyc, n_early = detector(early, at_final, div_rises, loop_on)
    if not drop_on_slip:
        first = SLIP + 10
        lock = [1 if k >= first - 1 else v for k, v in enumerate(lock)]
    if not drop_on_step:
        lock = [1 if STEP <= k < SLIP else v for k, v in enumerate(lock)]
    if not relock:
        lock = [0 if STEP + 64 <= k < SLIP + 5 else v for k, v in enumerate(lock)]
        lock = [lock[k] if k < SLIP + 5 else 0 for k in range(END)]
    if false_flag:
        lock = [1 if 110 <= k < 120 else v for k, v in enumerate(lock)]
    if watch:       # mdll_lockdet: en = 0 (the loop open) clears lock, one edge after the restart's
        lock = [0 if k >= SLIP + WATCH_AT + 1 else v for k, v in enumerate(lock)]
    if watch and not watch_drops:
        lock = [1 if SLIP <= k < SLIP + WATCH_AT + 10 else v for k, v in enumerate(lock)]
    ch = [(1, "inj", 1), (1, "run", 1), (1, "state", lb.S_TRACK)]
    if watch:
        ch += [((SLIP + WATCH_AT) * P, "state", lb.S_RE_INJOFF), ((SLIP + WATCH_AT + 1) * P, "state", lb.S_RE_STOP)]
    for k in range(1, END):
        if lock[k] != lock[k - 1]:
            ch.append((k * P + 1, "lock", lock[k]))
    k_lock = lock.index(1)
    marks = [{"k": 0, "until": "lock", "max": lb.COLD_MAX, "reached": True, "k_end": k_lock + 1},
             {"k": k_lock + 1, "cycles": DRIFT - k_lock - 1},
             {"name": "drift", "k": DRIFT, "ramp": 1e-5, "cycles": wait_from - DRIFT},
             {"name": "relock_step", "k": wait_from, "until": "lock", "max": lb.RELOCK_MAX, "reached": reached,
              "k_end": step},
             {"name": "step", "k": step, "disturb_by": 1.01, "cycles": SLIP - step},
             {"name": "relock_slip", "k": SLIP, "until": "lock", "max": lb.RELOCK_MAX, "reached": True, "k_end": SLIP},
             {"name": "slip", "k": SLIP, "disturb_by": 0.96, "cycles": END - SLIP}]
    cols = {"early": early, "div_rises": div_rises, "loop_on": loop_on, "at_final": at_final,
            "u_lockdet.n_cyc": n_cyc, "u_lockdet.n_early": n_early}
    return make(ch, END, marks, columns=cols)


def test_lockdet_good_record_passes():
    why, info = lb.check_lockdet(lockdet_record(), None, 2)
    assert why == [], why
    assert any(i.startswith("drift: blocks [") and "lock held through it: True" in i for i in info)
    assert any("slip: first slip 10 cycles after the step" in i for i in info)


def test_lockdet_drop_in_the_drift_then_the_step_after_the_wait_passes():
    # the detector drops at the drift's one-sided blocks (the rules' drop) and flags again later than the nominal
    # step cycle: the case's wait puts the step after the flag, and the check judges the detector, not the timing
    rec = lockdet_record(drift_drops=True)
    assert rec.col["lock"][STEP] == 0 and rec.col["lock"][DROP_STEP] == 1
    why, info = lb.check_lockdet(rec, None, 2)
    assert why == [], why
    assert any(i.startswith("step: lock dropped") for i in info)


def test_lockdet_wait_not_reached_is_rejected():
    why, _ = lb.check_lockdet(lockdet_record(reached=False), None, 2)
    assert any("lock not flagged within 400 cycles after the drift" in w for w in why)


def test_lockdet_case_without_its_waits_is_rejected():
    rec = lockdet_record()
    rec.marks = [m for m in rec.marks if m.get("name") != "relock_step"]
    why, _ = lb.check_lockdet(rec, None, 2)
    assert any("no phase relock_step" in w for w in why)


def test_lockdet_no_drop_after_a_slip_is_rejected():
    why, _ = lb.check_lockdet(lockdet_record(drop_on_slip=False), None, 2)
    assert any("after the slip at cycle" in w for w in why) and any("of the first slip" in w for w in why)


def test_lockdet_no_drop_at_a_one_sided_block_is_rejected():
    why, _ = lb.check_lockdet(lockdet_record(drop_on_step=False), None, 2)
    assert any("lock held after a block of imbalance 16" in w for w in why)
    assert any("did not drop after the frequency step" in w for w in why)


def test_lockdet_no_flag_after_the_loop_settles_is_rejected():
    why, _ = lb.check_lockdet(lockdet_record(relock=False), None, 2)
    assert any("lock was not flagged within" in w for w in why)


def test_lockdet_flag_without_good_blocks_is_rejected():
    why, _ = lb.check_lockdet(lockdet_record(false_flag=True), None, 2)
    assert any("without two good blocks" in w for w in why)


def test_lockdet_window_watch_before_any_slip_passes():
    # the window watch restarts the ring before the DIV count slips: lock falls with the loop's opening
    why, info = lb.check_lockdet(lockdet_record(watch=True), None, 2)
    assert why == [], why
    assert any(f"the window watch restarted the ring {WATCH_AT} cycles after the step, before any DIV slip" in i
               for i in info)


def test_lockdet_window_watch_lock_kept_is_rejected():
    why, _ = lb.check_lockdet(lockdet_record(watch=True, watch_drops=False), None, 2)
    assert any("lock not low at the window watch's restart" in w for w in why)


def test_lockdet_no_slip_and_no_watch_is_rejected():
    rec = lockdet_record(watch=True)
    rec.raw["changes"] = [c for c in rec.raw["changes"] if not (c[1] == "state" and c[2] != lb.S_TRACK)]
    why, _ = lb.check_lockdet(rec, None, 2)
    assert any("no slip and no window-watch restart" in w for w in why)


def test_lockdet_rules_known_answers():
    blocks, slips = lb.detector_view(lockdet_record())
    assert blocks[0][0] == LOOP_ON + 15 and blocks[0][3] is None     # the first block: no range yet
    drift = [b for b in blocks if DRIFT <= b[0] < DRIFT + 32]
    # 13 early then 3 late, twice: imbalance 10 each; the walk 0, -13, -10, -23, -20: range 23
    assert [b[1] for b in drift] == [10, 10] and drift[1][3] == 23
    assert slips[0] == SLIP + 10 and slips[1] == SLIP + 35
    assert lb.SLIP_DROP == 2 + lb.COUNT_LAT + 1 + 15 + lb.LOCKDET_LAT


# ---------------------------------------------------------------- check_pins and the reads of X

def test_pins_good_record_passes():
    assert lb.check_pins(standby_record()) == []


def test_pins_faults_are_rejected():
    rec = standby_record()
    rec.raw["changes"].append((120 * P, "n0", 1))
    assert any(w.startswith("n0 not 0") for w in lb.check_pins(rec))
    rec = standby_record()
    rec.raw["changes"] = [c for c in rec.raw["changes"] if c[1] != "cnt_rstb"] + [(1, "cnt_rstb", 1)]
    assert any("cnt_rstb differs from run" in w for w in lb.check_pins(rec))
    rec = standby_record()
    rec.raw["changes"].append((500 * P, "rdata", 0x12))
    assert any("rdata not 0 in reset and CTRL's 0x02" in w for w in lb.check_pins(rec))
    rec = standby_record()
    rec.raw["changes"] = [c if c[1] != "rdata" or c[0] > 1 else (1, "rdata", 2) for c in rec.raw["changes"]]
    assert any("rdata not 0 in reset" in w for w in lb.check_pins(rec))
    rec = standby_record()
    rec.raw["case"] = {"nsel": 2, "phases": [{"write": [6, 4]}]}
    assert lb.check_pins(rec) == ["rdata cannot be checked: the case writes a register"]


class _Value:
    def __init__(self, value, known=True):
        self.v, self.is_resolvable = value, known

    def __int__(self):
        return self.v

    def __str__(self):
        return "x" * 8


class _Pin:
    def __init__(self, value, known=True):
        self.value = _Value(value, known)


def test_a_pin_read_as_unknown_ends_the_case(monkeypatch):
    class Dut:
        pass

    dut = Dut()
    for name in rtl_loop.PINS:
        setattr(dut, name, _Pin(0))
    loop = rtl_loop.Loop(dut, None, 2, 24)
    monkeypatch.setattr(loop, "_now_ps", lambda: 50001)
    assert loop._read()["rdata"] == 0
    dut.rdata = _Pin(0, known=False)
    with pytest.raises(rtl_loop.CaseError, match="pin rdata is .* at 50001 ps"):
        loop._read()
    assert {"rdata", "n0", "n1", "cnt_rstb"} <= set(rtl_loop.PINS)


# ---------------------------------------------------------------- check_window_lost, check_window_refind, the quiet watch

PARAMS = rtl_loop.load_params(lb.PARAMS)
UPSET = 200       # the counter's upset (window_lost): the first missed sample's row


def window_lost_record(misses=2, low=2, restarts=1, relock=True, locked=True, rise_half=True):
    """Locked in TRACK (locked) or closing a cold start (not locked: the request at UPSET - 4); the counter upset at
    UPSET; the watch restarts the ring at the misses-th miss (RE_INJOFF at UPSET + misses, INJ low half a cycle
    later, RUN low one cycle after that for `low` cycles, rising half-way through a cycle unless not rise_half),
    START, CLOSE, the windows on the reference again, lock again at 280 (unless not relock)."""
    k_re = UPSET + misses
    t_run0 = (k_re + 1.5) * P
    t_run1 = t_run0 + low * P - (0 if rise_half else P / 2)
    k_start = k_re + 1 + low
    ch = [(1, "run", 1), (1, "inj", 1), (1, "state", lb.S_TRACK if locked else lb.S_CLOSE)]
    if locked:
        ch.append((1, "lock", 1))
    else:
        ch = [(1, "run", 1), (1, "inj", 0), (1, "state", lb.S_START), ((UPSET - 4) * P, "state", lb.S_CLOSE),
              ((UPSET - 3.5) * P, "inj", 1)]
    for r in range(restarts):
        base = k_re + r * 8
        ch += [(base * P, "state", lb.S_RE_INJOFF), ((base + 0.5) * P, "inj", 0), ((base + 1) * P, "state", lb.S_RE_STOP),
               ((base + 1.5) * P, "run", 0), ((base + 1 + low) * P, "state", lb.S_START),
               ((base + 1.5) * P + low * P - (0 if rise_half else P / 2), "run", 1),
               ((base + 2 + low) * P, "state", lb.S_CLOSE), ((base + 2.5 + low) * P, "inj", 1)]
    if locked:
        ch.append((k_re * P + 1, "lock", 0))
    if relock:
        ch += [(250 * P, "state", lb.S_TRACK), (280 * P + 1, "lock", 1)]
    miss_to = k_start + 3 + 8 * (restarts - 1)
    hits = [0 if UPSET <= k < miss_to else 1 for k in range(500)]
    windows = [[k * 1e-8 + 1e-9, 0.0, int(not (UPSET <= k <= miss_to)), 0] for k in range(500)]
    marks = [{"k": 0, "until": "lock", "reached": True, "k_end": 100}, {"k": 100, "cycles": UPSET - 100},
             {"name": "upset", "k": UPSET, "counter_skip": 1 if locked else 3},
             {"k": UPSET, "until": "lock", "max": 400, "reached": relock, "k_end": 281 if relock else 600}]
    return make(ch, 500, marks, windows=windows, columns={"hit": hits})


def test_window_lost_good_record_passes():
    why, info = lb.check_window_lost(window_lost_record(), PARAMS, 2)
    assert why == [], why
    assert any(f"first watched miss at cycle {UPSET} (0 after the upset), RE_INJOFF at {UPSET + 2}.0" in i for i in info)
    assert any("RUN low for 2.00 cycles" in i for i in info)


def test_window_lost_start_good_record_passes():
    why, info = lb.check_window_lost(window_lost_record(locked=False), PARAMS, 2, locked=False)
    assert why == [], why


@pytest.mark.parametrize("kwargs, words", [
    ({"misses": 3}, "more than 2 cycles after the first miss"),
    ({"low": 3}, "RUN low for 3.00 cycles, not 2"),
    ({"rise_half": False}, "not on REF's falling edge"),
    ({"restarts": 2}, "2 restarts after the upset, not one"),
    ({"relock": False}, "no lock flag within 400 cycles"),
])
def test_window_lost_faults_are_rejected(kwargs, words):
    why, _ = lb.check_window_lost(window_lost_record(**kwargs), PARAMS, 2)
    assert any(words in w for w in why), why


def test_window_lost_no_restart_is_rejected():
    rec = window_lost_record()
    rec.raw["changes"] = [c for c in rec.raw["changes"] if not (c[1] == "state" and c[2] == lb.S_RE_INJOFF)]
    why, _ = lb.check_window_lost(rec, PARAMS, 2)
    assert any("did not restart the ring" in w for w in why)
    # a case whose windows never miss did not lose the window
    rec = window_lost_record()
    rec.raw["cycles"] = [row[:NAMES.index("hit")] + [1] + row[NAMES.index("hit") + 1:] for row in rec.raw["cycles"]]
    why, _ = lb.check_window_lost(lb.Rec(rec.raw), PARAMS, 2)
    assert any("did not lose the window" in w for w in why)


FAR = 200         # window_refind: the frequency step


def window_refind_record(restarts=2, bias=True, lock_at=1100):
    """Locked; the ring's frequency steps at FAR; the watch restarts the ring `restarts` times (8 cycles apart), then
    the band search again (BIAS) 8 cycles after the last, lock again at lock_at."""
    ch = [(1, "run", 1), (1, "inj", 1), (1, "lock", 1), (1, "state", lb.S_TRACK), ((FAR + 4) * P + 1, "lock", 0)]
    for r in range(restarts):
        base = FAR + 4 + 8 * r
        ch += [(base * P, "state", lb.S_RE_INJOFF), ((base + 1) * P, "state", lb.S_RE_STOP),
               ((base + 3) * P, "state", lb.S_START), ((base + 4) * P, "state", lb.S_CLOSE)]
    k_bias = FAR + 4 + 8 * restarts
    if bias:
        ch += [(k_bias * P, "state", lb.S_BIAS), ((k_bias + 30) * P, "state", lb.S_SEARCH),
               ((lock_at - 60) * P, "state", lb.S_TRACK)]
    ch.append((lock_at * P + 1, "lock", 1))
    marks = [{"k": 0, "until": "lock", "reached": True, "k_end": 100}, {"k": 100, "cycles": FAR - 100},
             {"name": "far", "k": FAR, "disturb_by": 0.96, "cycles": 40},
             {"k": FAR + 40, "until": "lock", "max": 2000, "reached": True, "k_end": lock_at + 1}]
    return make(ch, lock_at + 300, marks)


def test_window_refind_good_record_passes():
    why, info = lb.check_window_refind(window_refind_record(), PARAMS, 2)
    assert why == [], why
    assert any(f"band search again from cycle {FAR + 20}.0" in i for i in info)


def test_window_refind_faults_are_rejected():
    why, _ = lb.check_window_refind(window_refind_record(restarts=3), PARAMS, 2)
    assert any("3 restarts before the band search again, not 2" in w for w in why)
    why, _ = lb.check_window_refind(window_refind_record(bias=False), PARAMS, 2)
    assert any("did not start again from the band search" in w for w in why)
    why, _ = lb.check_window_refind(window_refind_record(lock_at=3000), PARAMS, 2)
    assert any("past the cold bound" in w for w in why)


def test_watch_quiet_rejects_a_restart_with_no_upset():
    assert lb.check_watch_quiet(standby_record()) == []
    rec = window_lost_record()
    assert lb.check_watch_quiet(rec) == []
    rec.raw["marks"] = [m for m in rec.raw["marks"] if "counter_skip" not in m]
    assert any("where no phase had lost the window" in w for w in lb.check_watch_quiet(lb.Rec(rec.raw)))
