"""Logic bench (rows logic_failures, logic_cases, reset_unknown): the RTL's loops closed around the model's plant.

A command bench with no corner (RTL simulation). Each case is one or more explicit checks on a simulation of
rtl/mdll_ctrl.sv on Icarus, through cocotb, closed around the time-step model's plant (model/plant.py;
model/rtl_loop.py drives the logic's clocks and reads its pins). The plant's parameters are the committed
tests/cases/model_params_tt.json (written by `make model-params` from the model bench's own block
simulations at tt); the cold starts also run on two made-up variants of it, every ring frequency x0.85 (a
slower ring) and x1.15 (a faster one), and the failed calibrations on rings far outside the reference's reach.
Every limit is a count of reference cycles. docs/logic.md (section "The logic bench") lists the cases, their
checks and the bounds' derivation.

Prints one line per case (pass or FAIL with the reasons), then `failures = N` and `cases = M`, then runs the
Icarus reset test (`make reset-test`) and prints its `reset_x = N`. A case whose simulation cannot run (a
crash, a missing file, the hang guard) is a failure; the bench then also exits non-zero, as it does when the
reset test cannot run.
Run: signoff sim signoff/mdll.toml logic      (or: python3 benches/logicbench.py [CASE ...])
"""

from __future__ import annotations

import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import mdllbench  # noqa: E402,F401  (the bench's CPU line at its end under signoff: docs/ci.md)

from model import rtl_loop  # noqa: E402
from model.params import ParamError  # noqa: E402
from model.plant import T_REF, RingLaw  # noqa: E402

PARAMS = "tests/cases/model_params_tt.json"
SETTLE = 24               # the SETTLE strap (REF cycles from EN to RUN): the bias settles in about 11 (tt)
JOBS = 2                  # simulations at a time
VARIANTS = {"typ": 1.0, "slow": 0.85, "fast": 1.15}
COLD_MAX = 2000           # cycles: the specification's cold-start limit (20 us)
AFTER = 200               # cycles watched after a lock

# the logic's constants (rtl/): the bounds below are derived from them
K_LOW = 125 / 128          # mdll_bandsearch: a band is "above" when its code-0 rho is at least this
BS_SETTLE, BS_WMAX = 4, 128
DAC_SETTLE, LOOP_DELAY, ACODE = 32, 3, 16
CS_SETTLE = 16             # mdll_bandsearch: the code search's wait at each trial code
COUNT_LAT = 1              # mdll_ctrl: the DIV count's binary register after its synchroniser (div_cnt); the band
                           # search adds it to each of its waits (CNT_LAT)
DECIDE_LAT = 1             # mdll_bandsearch: the band or code decision registered, acted on one edge later
LOCKDET_LAT = 1            # mdll_lockdet: the block's decision one edge after its end (DEC_LAT)
BOOST, ACQ_RUN, ACQ_MAX, ACQ_SETTLE = 2, 4, 96, 4   # mdll_ctrl: acquisition (code boost, capture run, cap, settle)
FILTER_LAG = 4             # cycles: the DAC filter's time constant (39 ns at tt) in REF cycles
# mdll_integrator and mdll_regs: step exponents (step = 2^shift / 256 LSB) at the start, at GAIN.wake_shift's and
# GAIN.gain_final's reset values
SHIFT_START, WAKE_SHIFT, GAIN_FINAL = 6, 5, 2
STEP_START = 2 ** SHIFT_START / 256    # LSB a cycle, the integrator's first step (1/4)
STEP_WAKE = 2 ** WAKE_SHIFT / 256      # LSB a cycle on re-closing (1/8)
LIMIT_CYCLE = 14           # cycles: the bang-bang limit cycle, 2 x (LOOP_DELAY + the filter's lag of about 4)
HALVINGS_COLD = SHIFT_START - GAIN_FINAL   # the step's halvings from 1/4 LSB to the final 1/64 LSB (4)
HALVINGS_WAKE = WAKE_SHIFT - GAIN_FINAL    # from 1/8 LSB on re-closing to the final step (3)
LOCK_DETECT = 48 + LOCKDET_LAT   # cycles: block alignment (16), two balanced blocks (32), the decision's edge
REFLOSS_FLAG = 4           # reference periods: the specification's reference-loss limit
# cycles from REF's return to the lock flag: the watchdog's clearing and CLOSE with LOOP_DELAY (about 12), one LSB
# of drift at 1/8 LSB a cycle (8), the halvings from wake_shift to the final step, and the lock detector
RECOVER = 12 + math.ceil(1 / STEP_WAKE) + HALVINGS_WAKE * LIMIT_CYCLE + LOCK_DETECT

S_BIAS, S_SEARCH, S_DACSET, S_START, S_CLOSE, S_TRACK, S_HOLD = 0, 1, 2, 3, 4, 5, 6
S_SB_INJOFF, S_SB_STOP, S_STANDBY, S_WAKE, S_FAIL = 7, 8, 9, 10, 11
S_RE_INJOFF, S_RE_STOP = 12, 13
MISS_RUN, RESTART_MAX = 2, 2      # mdll_winwatch: misses in a row that restart the ring; restarts before the band search
RESTOP_CYCLES = 2                 # mdll_ctrl: RUN's low edges in the watch's restart
FAR_STEP = 0.96                   # window_refind_n10: the ring's frequency step, out of the boost's and the capture's hold


class Rec:
    """A simulation's record (model/rtl_loop.py run_case) with column and pin-change views."""

    def __init__(self, raw):
        self.raw = raw
        self.names = raw["pins"]
        self.rows = raw["cycles"]
        self.col = {name: [row[i] for row in self.rows] for i, name in enumerate(self.names)}
        self.marks = raw["marks"]
        self.windows = raw["windows"]

    def changes(self, pin, t_from=0, t_to=math.inf):
        return [(t, v) for t, name, v in self.raw["changes"] if name == pin and t_from <= t < t_to]

    def value_at(self, pin, t_ps):
        value = None
        for t, name, v in self.raw["changes"]:
            if name == pin and t <= t_ps:
                value = v
        if value is None:
            raise ValueError(f"{pin} has no value at {t_ps} ps")
        return value

    def first(self, pin, value, t_from=0):
        for t, v in self.changes(pin, t_from):
            if v == value:
                return t
        return None

    def mark(self, index):
        return self.marks[index]


def ps(cycles):
    return int(round(cycles * T_REF * 1e12))


def cyc(t_ps):
    return t_ps / (T_REF * 1e12)


# ---------------------------------------------------------------- bounds (derived from the logic's constants)

def rho(law, params, band, code, nsel, scale=1.0):
    level = params["dac"]["levels"][code]
    return law.frequency(band % law.bands, level) / ((8 + nsel) / T_REF)


def target_code(law, params, band, nsel):
    """The DAC code (fractional) at which the band's static frequency equals N f_REF, or None."""
    levels = params["dac"]["levels"]
    f = [law.frequency(band % law.bands, levels[c]) for c in range(32)]
    target = (8 + nsel) / T_REF
    for c in range(31):
        if f[c] <= target <= f[c + 1]:
            return c + (target - f[c]) / (f[c + 1] - f[c])
    return None


def search_bound(law, params, nsel, chosen):
    """REF cycles of the band search from band 0 to the decision on band chosen + 1 (the first band "above").

    Per band: BS_SETTLE + COUNT_LAT cycles of wait, then the sequential count: |c - j rho| < 1 makes "below"
    sure once j >= 2 / (K - rho) and "above" once j >= 2 / (rho - K), at most BS_WMAX, two cycles more for the
    decision and the band step, and DECIDE_LAT for the registered decision. The first band also waits until
    the DIV count is nonzero (the DIV domain's reset release, two DIV edges, then the two-flop synchroniser and
    the binary register): 3 / rho + 3 + COUNT_LAT cycles."""
    total = 0
    for band in range(chosen + 2):
        r = rho(law, params, band, 0, nsel)
        gap = abs(r - K_LOW)
        j = BS_WMAX if gap == 0 else min(BS_WMAX, math.ceil(2 / gap) + 1)
        total += BS_SETTLE + COUNT_LAT + j + 2 + DECIDE_LAT
        if band == 0:
            total += math.ceil(3 / r) + 3 + COUNT_LAT
    return total


def code_search_bound(law, params, nsel, band):
    """REF cycles of the code search in the chosen band, and the start code it gives, on the static tuning curve:
    five trials (16, 8, 4, 2, 1 from the bits decided so far), each CS_SETTLE + COUNT_LAT cycles of wait, then
    the sequential count against rho = 1 (sure once j >= 2 / |rho - 1|, at most BS_WMAX), two cycles more and
    DECIDE_LAT; a
    trial below the target keeps its bit; the start code is the result plus one (at most 31)."""
    total, r = 0, 0
    for bit in (16, 8, 4, 2, 1):
        t = r | bit
        x = rho(law, params, band, t, nsel)
        gap = abs(x - 1)
        j = BS_WMAX if gap == 0 else min(BS_WMAX, math.ceil(2 / gap) + 1)
        total += CS_SETTLE + COUNT_LAT + j + 2 + DECIDE_LAT
        if x < 1:
            r = t
    return total, min(r + 1, 31)


def acquisition_bound(law, params, nsel, band, base):
    """REF cycles from the injection request to the loop's closing after a restart: LOOP_DELAY, the window's
    walk from the ring's start lateness (the plant's first_edge plus the start drift's integral, drift x
    drift_tau) into the capture window at T_REF (rho - 1) a cycle on the boosted code, FILTER_LAG for the
    boost to reach the ring, the capture run ACQ_RUN and ACQ_SETTLE (at most ACQ_MAX samples before the cap)."""
    ring = params["ring"]
    late = ring["first_edge"] + ring["drift"] * ring["drift_tau"]
    fast = rho(law, params, band, min(base + BOOST, 31), nsel) - 1
    walk = ACQ_MAX if fast <= 0 else min(ACQ_MAX, math.ceil(late / (T_REF * fast)) + FILTER_LAG)
    return LOOP_DELAY + walk + ACQ_RUN + ACQ_SETTLE


def cold_bound(law, params, nsel, chosen):
    """REF cycles from power-up to the lock flag: the reset's release and synchroniser (3), BIAS (SETTLE + 1),
    the search, the code search, DACSET (1 + DAC_SETTLE), START (1), the acquisition, the integrator's walk
    from the start code (half an LSB over it with the delta-sigma) to the code that holds the target at 1/4
    LSB a cycle plus the filter's lag (4), HALVINGS_COLD halvings of the step (1/4 to 1/64 LSB), each within
    LIMIT_CYCLE, and the lock detector (LOCK_DETECT)."""
    c_star = target_code(law, params, chosen, nsel)
    cs, start = code_search_bound(law, params, nsel, chosen)
    walk = (abs(c_star - (start + 0.5)) / STEP_START if c_star is not None else 31 / STEP_START) + 4
    return (3 + SETTLE + 1 + search_bound(law, params, nsel, chosen) + cs + 1 + DAC_SETTLE + 1
            + acquisition_bound(law, params, nsel, chosen, start) + math.ceil(walk) + HALVINGS_COLD * LIMIT_CYCLE + LOCK_DETECT)


def wake_bound():
    """REF cycles from the standby release to the lock flag: the request's synchroniser and the state (3),
    WAKE (SETTLE + 1), START (1), LOOP_DELAY, one LSB of drift at 1/8 LSB a cycle (8), HALVINGS_WAKE halvings
    of the step (1/8 to 1/64 LSB) within LIMIT_CYCLE each, and the lock detector."""
    return 3 + SETTLE + 1 + 1 + LOOP_DELAY + math.ceil(1 / STEP_WAKE) + HALVINGS_WAKE * LIMIT_CYCLE + LOCK_DETECT


# ---------------------------------------------------------------- checks

def reachable(law, params, nsel):
    """Whether the band search must find a band ("lock"), must fail ("fail"), or may do either ("either": the
    target within 1% of a threshold, inside the search's count error): it fails when band 0 at code 0 reads
    above (f >= 125/128 of the target) or the fastest band at code 31 reads below 131/128 of it."""
    levels = params["dac"]["levels"]
    target = (8 + nsel) / T_REF
    low = law.frequency(0, levels[0]) / (K_LOW * target)
    high = max(law.frequency(b, levels[31]) for b in range(law.bands)) / (131 / 128 * target)
    if low > 1.01 or high < 0.99:
        return "fail"
    if low < 0.99 and high > 1.01:
        return "lock"
    return "either"


def check_cold(rec, params, nsel, scale):
    law = RingLaw(params)
    why, info = [], []
    m = rec.mark(0)
    expect = reachable(law, params, nsel)
    t_fail = rec.first("cal_fail", 1)
    if expect == "fail" or (expect == "either" and t_fail is not None):
        info.append(f"N {8 + nsel} x {scale}: the reference lies outside every band: cal_fail expected")
        if t_fail is None:
            return [f"no cal_fail for a reference outside every band"], info
        more, extra = check_calfail(rec, params, nsel, None)
        return more, info + extra
    t_lock = rec.first("lock", 1)
    if not m.get("reached") or t_lock is None:
        return [f"no lock flag within {m['max']} cycles"], info
    band = rec.value_at("band", t_lock)
    f0 = law.frequency(band % law.bands, params["dac"]["levels"][0])
    f31 = law.frequency(band % law.bands, params["dac"]["levels"][31])
    target = (8 + nsel) / T_REF
    if not f0 < target < f31:
        why.append(f"band {band} spans {f0 / 1e6:.1f} to {f31 / 1e6:.1f} MHz, not the target {target / 1e6:.0f} MHz")
    info.append(f"band {band} ({(target / f0 - 1) * 100:.1f}% over code 0, {(1 - target / f31) * 100:.1f}% under code 31)")
    bound = cold_bound(law, params, nsel, band)
    k_lock = cyc(t_lock)
    info.append(f"lock flag at cycle {k_lock:.1f} (bound {bound})")
    if k_lock > bound:
        why.append(f"lock flag at cycle {k_lock:.1f}, past the bound {bound}")
    if k_lock > COLD_MAX:
        why.append(f"lock flag at cycle {k_lock:.1f}, past {COLD_MAX} (20 us)")
    states = [v for _, v in rec.changes("state")]
    if states != [S_BIAS, S_SEARCH, S_DACSET, S_START, S_CLOSE, S_TRACK]:
        why.append(f"states {states}, not BIAS SEARCH DACSET START CLOSE TRACK")
    if rec.changes("lock", t_lock + 1):
        why.append(f"lock fell again after {cyc(t_lock):.0f}: {rec.changes('lock', t_lock + 1)[:3]}")
    for pin in ("cal_fail", "ref_lost"):
        if any(v for _, v in rec.changes(pin)):
            why.append(f"{pin} rose")
    why += check_injected(rec, t_lock * 1e-12, info)
    return why, info


def check_pins(rec):
    """The outputs that no plant input reads, in every case, at every read (model/rtl_loop.py reads every output
    1 ps after every clock edge and ends the case on a bit read as X or Z, in reset and after its release): n1 n0
    the case's N select (00, 01, 10 for N = 8, 9, 10; no register write changes CTRL in these cases); cnt_rstb
    equal to run; rdata, with the register port idle at address 0 (CTRL), 0 until the REF domain's first edge
    out of reset (edge rtl_loop.WRITE_FROM + 1), then CTRL's value {standby 0, manual, nsel}. A case that writes a
    register cannot be judged on rdata here and fails."""
    why = []
    case = rec.raw["case"]
    nsel = int(case["nsel"])
    manual = 1 if case.get("manual") is not None else 0
    if any("write" in phase for phase in case.get("phases", [])):
        return ["rdata cannot be checked: the case writes a register"]
    for pin, want in (("n0", int(nsel == 1)), ("n1", int(nsel == 2))):
        bad = [(t, v) for t, v in rec.changes(pin) if v != want]
        if bad or rec.value_at(pin, math.inf) != want:
            why.append(f"{pin} not {want} for N = {8 + nsel}: {bad[:3]}")
    times = sorted({t for t, _ in rec.changes("run")} | {t for t, _ in rec.changes("cnt_rstb")})
    bad = [t for t in times if rec.value_at("run", t) != rec.value_at("cnt_rstb", t)]
    if bad:
        why.append(f"cnt_rstb differs from run at {bad[:3]} ps")
    why += check_watch_quiet(rec)
    ctrl = (manual << 2) | nsel
    t_out = ps(rtl_loop.WRITE_FROM + 1)
    bad = [(t, v) for t, v in rec.changes("rdata") if (v != 0 if t < t_out else v != ctrl)]
    if bad or rec.value_at("rdata", math.inf) != ctrl:
        why.append(f"rdata not 0 in reset and CTRL's {ctrl:#04x} after it (address 0): {bad[:3]}")
    return why


def watch_allowed_from(rec):
    """The first cycle from which the window watch may restart the ring: a phase that can lose the window (the
    counter's upset, the reference's stop, the lock detector's slipping step, window_refind's step); None when the
    case has none."""
    ks = [m["k"] for m in rec.marks
          if "counter_skip" in m or str(m.get("ref", "")).startswith("stop") or m.get("name") in ("slip", "far")]
    return min(ks) if ks else None


def check_watch_quiet(rec):
    """The window watch never fires where the window holds the reference: no RE_INJOFF or RE_STOP before a phase
    that can lose the window (a cold start, a wake, the drift and the captured 1% step among them)."""
    k_from = watch_allowed_from(rec)
    fired = [t for t, v in rec.changes("state") if v in (S_RE_INJOFF, S_RE_STOP)]
    bad = [t for t in fired if k_from is None or t < ps(k_from)]
    if bad:
        return [f"the window watch restarted the ring at cycle {cyc(bad[0]):.1f}, where no phase had lost the window"]
    return []


def check_window_lost(rec, params, nsel, locked=True):
    """The lost window. locked (window_lost_n10): locked, the counter is upset by one state (its window one ring
    cycle early, the reference edge outside it). Not locked (window_lost_start_n10): the counter is upset by three
    states at the cold start's injection request, so that the first windows of the acquisition open and close before
    their reference edges (the transistor case of benches/realign.py). The window-hit samples must miss; the watch
    restarts the ring at the MISS_RUN-th miss that it reads (RE_INJOFF MISS_RUN cycles after the first missed edge
    that it watches: from LOOP_DELAY - 1 edges after the request; each sample is read one edge after it is taken),
    INJ falling before RUN, RUN low for RESTOP_CYCLES edges and rising while REF is low; then INJ again, a window
    injected again within the restart's own bound (the watch's cycles, RE_INJOFF, RE_STOP, START and the
    acquisition's bound), the lock flag again, the windows injection-locked after it, and one restart only."""
    why, info = [], []
    law = RingLaw(params)
    m_skip = next(m for m in rec.marks if "counter_skip" in m)
    m_lock = rec.marks[rec.marks.index(m_skip) + 1]
    k_s = m_skip["k"]
    hits = rec.col["hit"]
    if locked:
        if not rec.col["lock"][k_s - 1]:
            return ["not locked when the counter was upset"], info
        if not all(hits[k_s - 20:k_s]):
            why.append(f"window-hit misses while locked before the upset: {hits[k_s - 20:k_s]}")
        k_watch = k_s
    else:
        t_req = rec.first("state", S_CLOSE)
        if t_req is None:
            return ["no injection request"], info
        k_watch = max(k_s, int(round(cyc(t_req))) + LOOP_DELAY - 1)
    k_miss = next((k for k in range(k_watch, len(hits)) if not hits[k]), None)
    if k_miss is None:
        return why + ["no window-hit miss after the upset: the case did not lose the window"], info
    t_re = rec.first("state", S_RE_INJOFF, ps(k_s))
    if t_re is None:
        return why + ["the watch did not restart the ring after the window was lost"], info
    k_re = cyc(t_re)
    info.append(f"first watched miss at cycle {k_miss} ({k_miss - k_s} after the upset), RE_INJOFF at {k_re:.1f}")
    if k_re > k_miss + MISS_RUN + 0.01:
        why.append(f"RE_INJOFF at cycle {k_re:.1f}, more than {MISS_RUN} cycles after the first miss at {k_miss}")
    if not all(not h for h in hits[k_miss:k_miss + MISS_RUN]):
        why.append(f"the watch fired without {MISS_RUN} misses in a row: {hits[k_miss:k_miss + MISS_RUN]}")
    t_inj0 = rec.first("inj", 0, t_re)
    t_run0 = rec.first("run", 0, t_re)
    t_run1 = rec.first("run", 1, t_run0) if t_run0 is not None else None
    t_inj1 = rec.first("inj", 1, t_run1) if t_run1 is not None else None
    if None in (t_inj0, t_run0, t_run1, t_inj1):
        return why + [f"the restart's pins did not follow (INJ low {t_inj0}, RUN low {t_run0}, RUN high {t_run1}, "
                      f"INJ high {t_inj1})"], info
    if not t_inj0 < t_run0 < t_run1 < t_inj1:
        why.append("the restart's order is not INJ low, RUN low, RUN high, INJ high")
    low = cyc(t_run1 - t_run0)
    info.append(f"RUN low for {low:.2f} cycles")
    if abs(low - RESTOP_CYCLES) > 0.01:
        why.append(f"RUN low for {low:.2f} cycles, not {RESTOP_CYCLES}")
    if round(cyc(t_run1) * 2) % 2 != 1:
        why.append(f"RUN rose at cycle {cyc(t_run1):.2f}, not on REF's falling edge (REF low)")
    injected = [w for w in rec.windows if w[0] > t_run1 * 1e-12 and w[2]]
    if not injected:
        return why + ["no window injected after the restart"], info
    k_resume = injected[0][0] / T_REF
    k_hit = next((k for k in range(int(cyc(t_inj1)) + 1, len(hits)) if hits[k]), None)
    band = rec.value_at("band", t_re)
    base = rec.value_at("dac", t_run1)
    bound = MISS_RUN + 1 + RESTOP_CYCLES + 1 + acquisition_bound(law, params, nsel, band, base)
    info.append(f"window on the reference again (first hit read) at cycle {k_hit}, {None if k_hit is None else k_hit - k_miss} "
                f"after the first miss; injection resumes at cycle {k_resume:.1f}, {k_resume - k_miss:.1f} after it "
                f"(bound {bound})")
    if k_resume - k_miss > bound:
        why.append(f"injection resumed {k_resume - k_miss:.1f} cycles after the first miss, past the bound {bound}")
    restarts = [t for t, v in rec.changes("state", ps(k_s)) if v == S_RE_INJOFF]
    if len(restarts) != 1:
        why.append(f"{len(restarts)} restarts after the upset, not one")
    t_lock = rec.first("lock", 1, t_re)
    if t_lock is None or not m_lock.get("reached"):
        return why + [f"no lock flag within {m_lock.get('max')} cycles of the upset"], info
    info.append(f"lock again at cycle {cyc(t_lock):.1f} ({cyc(t_lock) - k_s:.1f} after the upset)")
    why += check_injected(rec, t_lock * 1e-12, info)
    return why, info


def check_window_refind(rec, params, nsel):
    """A window that a restart cannot hold (window_refind_n10): locked, the ring's frequency steps by FAR_STEP, out of
    what the acquisition's boost and the capture hold, so each restart's window is lost again before the loop closes.
    The watch restarts the ring RESTART_MAX times, then (at the next loss, the loop not closed since) starts again from
    the band search (state BIAS, as CTRL.recal), which finds the band and code anew: the lock flag again within the
    cold start's bound from that restart, the windows injection-locked after it."""
    why, info = [], []
    law = RingLaw(params)
    m_step = next(m for m in rec.marks if m.get("name") == "far")
    m_lock = rec.marks[rec.marks.index(m_step) + 1]
    k0 = m_step["k"]
    if not rec.col["lock"][k0 - 1]:
        return ["not locked at the step"], info
    t_bias = rec.first("state", S_BIAS, ps(k0))
    restarts = [t for t, v in rec.changes("state", ps(k0)) if v == S_RE_INJOFF and (t_bias is None or t < t_bias)]
    info.append(f"{len(restarts)} restarts at cycles {[round(cyc(t), 1) for t in restarts]}")
    if len(restarts) != RESTART_MAX:
        why.append(f"{len(restarts)} restarts before the band search again, not {RESTART_MAX}")
    if t_bias is None:
        return why + ["the logic did not start again from the band search"], info
    k_bias = cyc(t_bias)
    info.append(f"band search again from cycle {k_bias:.1f} ({k_bias - k0:.1f} after the step)")
    if restarts and k_bias - cyc(restarts[-1]) > RESTOP_CYCLES + 2 + LOOP_DELAY + MISS_RUN + 8:
        why.append(f"BIAS {k_bias - cyc(restarts[-1]):.1f} cycles after the last restart: more than its one acquisition's "
                   "watch")
    if any(v for t, v in rec.changes("lock", t_bias) if t < t_bias):
        why.append("lock high at the band search's restart")
    t_lock = rec.first("lock", 1, t_bias)
    if t_lock is None or not m_lock.get("reached"):
        return why + [f"no lock flag within {m_lock.get('max')} cycles of the step"], info
    band = rec.value_at("band", t_lock)
    bound = cold_bound(law, params, nsel, band)
    info.append(f"band {band}; lock again at cycle {cyc(t_lock):.1f}, {cyc(t_lock) - k_bias:.1f} after the band search's "
                f"restart (bound {bound:.0f})")
    if cyc(t_lock) - k_bias > bound:
        why.append(f"lock {cyc(t_lock) - k_bias:.1f} cycles after the band search's restart, past the cold bound {bound:.0f}")
    why += check_injected(rec, t_lock * 1e-12, info)
    return why, info


def check_injected(rec, t_from, info, share=0.9):
    """After t_from the gated windows are injection-locked: at least `share` of them took a reference edge."""
    gated = [w for w in rec.windows if w[0] >= t_from]
    if not gated:
        return ["no gated window after the lock flag"]
    injected = sum(1 for w in gated if w[2])
    timed_out = sum(1 for w in gated if w[3])
    info.append(f"{injected} of {len(gated)} windows injected after the flag ({timed_out} timed out)")
    if injected < share * len(gated):
        return [f"only {injected} of {len(gated)} windows after the lock flag took a reference edge"]
    return []


def check_standby(rec, params, nsel):
    why, info = [], []
    m_on = next(m for m in rec.marks if m.get("standby") == 1)
    m_off = next(m for m in rec.marks if m.get("standby") == 0)
    t_req, t_rel = ps(m_on["k"]) + ps(0.25), ps(m_off["k"]) + ps(0.25)
    if rec.value_at("lock", t_req) != 1 or rec.value_at("state", t_req) != S_TRACK:
        return ["not locked in TRACK when standby was requested"], info
    t_inj = rec.first("inj", 0, t_req)
    t_run = rec.first("run", 0, t_req)
    t_en = rec.first("en", 0, t_req)
    if None in (t_inj, t_run, t_en):
        return [f"INJ, RUN or EN did not fall (INJ {t_inj}, RUN {t_run}, EN {t_en})"], info
    info.append(f"INJ falls {cyc(t_inj - t_req):.2f}, RUN {cyc(t_run - t_req):.2f}, EN {cyc(t_en - t_req):.2f} cycles after the request")
    if not t_inj < t_run < t_en < t_rel:
        why.append("the entry order is not INJ, RUN, EN")
    if t_en - t_req > ps(6):
        why.append(f"EN fell {cyc(t_en - t_req):.1f} cycles after the request (more than 6)")
    if rec.value_at("state", t_en) != S_STANDBY:
        why.append(f"state {rec.value_at('state', t_en)} at EN's fall, not STANDBY")
    # codes frozen from INJ's fall to the release
    for pin in ("dac", "band"):
        moved = rec.changes(pin, t_inj + 1, t_rel)
        if moved:
            why.append(f"{pin} changed during standby entry or standby: {moved[:3]}")
    k0, k1 = int(cyc(t_en)) + 2, int(cyc(t_rel))
    if any(rec.col["running"][k] for k in range(k0, k1)):
        why.append("the ring ran during standby")
    if any(rec.col["inj"][k] or rec.col["run"][k] or rec.col["en"][k] for k in range(k0, k1)):
        why.append("INJ, RUN or EN high during standby")
    # lock low from EN's fall to the end of standby (the release)
    if rec.value_at("lock", t_en) != 0 or any(v for _, v in rec.changes("lock", t_en, t_rel)):
        why.append("lock flagged in standby (at EN's fall or after it, before the release)")
    info.append(f"codes held: dac {rec.value_at('dac', t_en)}, band {rec.value_at('band', t_en)}")
    return why, info


def check_wake(rec, params, nsel):
    why, info = [], []
    m_off = next(m for m in rec.marks if m.get("standby") == 0)
    m_lock = rec.marks[rec.marks.index(m_off) + 1]
    t_rel = ps(m_off["k"]) + ps(0.25)
    dac_held, band_held = rec.value_at("dac", t_rel), rec.value_at("band", t_rel)
    t_en = rec.first("en", 1, t_rel)
    t_run = rec.first("run", 1, t_rel)
    t_inj = rec.first("inj", 1, t_rel)
    t_lock = rec.first("lock", 1, t_rel)
    if None in (t_en, t_run, t_inj):
        return [f"EN, RUN or INJ did not rise after the release (EN {t_en}, RUN {t_run}, INJ {t_inj})"], info
    info.append(f"EN {cyc(t_en - t_rel):.2f}, RUN {cyc(t_run - t_rel):.2f}, INJ {cyc(t_inj - t_rel):.2f} cycles after the release")
    if not t_en < t_run < t_inj:
        why.append("the wake order is not EN, RUN, INJ")
    if t_en - t_rel > ps(3.5):
        why.append(f"EN rose {cyc(t_en - t_rel):.1f} cycles after the release (more than 3.5)")
    if t_run - t_en < ps(SETTLE):
        why.append(f"RUN {cyc(t_run - t_en):.1f} cycles after EN, under the SETTLE count {SETTLE}")
    if rec.value_at("dac", t_run) != dac_held or rec.value_at("band", t_run) != band_held:
        why.append(f"RUN rose on dac {rec.value_at('dac', t_run)} band {rec.value_at('band', t_run)}, not the retained "
                   f"{dac_held} {band_held}")
    if rec.changes("band", t_rel, math.inf):
        why.append("the band changed after the wake")
    if rec.changes("dac", t_rel, t_inj):
        why.append("the DAC code changed before INJ")
    bound = wake_bound()
    if t_lock is None or not m_lock.get("reached"):
        why.append(f"no lock flag within {m_lock.get('max')} cycles of the release")
    else:
        info.append(f"lock flag {cyc(t_lock - t_rel):.1f} cycles after the release (bound {bound})")
        if t_lock - t_rel > ps(bound):
            why.append(f"lock flag {cyc(t_lock - t_rel):.1f} cycles after the release, past the bound {bound}")
        why += check_injected(rec, t_lock * 1e-12, info)
    return why, info


def _refloss_times(rec, level):
    m_stop = next(m for m in rec.marks if m.get("ref", "").startswith("stop"))
    m_res = next(m for m in rec.marks if m.get("ref") == "resume")
    m_lock = rec.marks[rec.marks.index(m_res) + 1]
    k = m_stop["k"]
    t_last = ps(k) if level == "high" else ps(k) + ps(0.5)      # the last reference edge
    t_back = ps(m_res["k"]) + ps(0.5) if level == "high" else ps(m_res["k"] + 1)   # its first returning edge
    return t_last, t_back, m_lock


def check_refloss(rec, params, nsel, level):
    """Reference loss and holdover: ref_lost within REFLOSS_FLAG periods of the last edge, INJ low and lock
    low from the flag on, the band and DAC codes frozen while the reference is gone."""
    why, info = [], []
    t_last, t_back, _ = _refloss_times(rec, level)
    if rec.value_at("lock", t_last) != 1:
        return ["not locked when the reference stopped"], info
    t_flag = rec.first("ref_lost", 1, t_last)
    if t_flag is None or t_flag > t_back:
        return ["ref_lost not flagged while the reference was gone"], info
    latency = cyc(t_flag - t_last)
    info.append(f"ref_lost {latency:.2f} reference periods after the last edge (REF stopped {level})")
    if latency > REFLOSS_FLAG:
        why.append(f"ref_lost {latency:.2f} periods after the last edge, past {REFLOSS_FLAG}")
    t_clear = rec.first("ref_lost", 0, t_flag)
    t_end = t_back if t_clear is None else min(t_clear, t_back)
    if t_clear is not None and t_clear < t_back:
        why.append("ref_lost cleared before the reference returned")
    if rec.value_at("inj", t_flag) != 0 or rec.changes("inj", t_flag + 1, t_end):
        why.append("INJ not held low while ref_lost")
    if rec.value_at("lock", t_flag) != 0:
        why.append("lock still flagged with ref_lost")
    for pin in ("dac", "band"):
        moved = rec.changes(pin, t_flag + 1, t_back)
        if moved:
            why.append(f"{pin} moved while the reference was gone: {moved[:3]}")
    info.append(f"held dac {rec.value_at('dac', t_flag)}, band {rec.value_at('band', t_flag)}")
    return why, info


def check_recovery(rec, params, nsel, level):
    """Recovery when the reference returns: ref_lost clears (after REF is back), HOLD, INJ again (never while
    ref_lost), the lock flag within RECOVER cycles, the windows injection-locked."""
    why, info = [], []
    t_last, t_back, m_lock = _refloss_times(rec, level)
    t_flag = rec.first("ref_lost", 1, t_last)
    if t_flag is None or t_flag > t_back:
        return ["ref_lost not flagged while the reference was gone"], info
    t_clear = rec.first("ref_lost", 0, t_flag)
    if t_clear is None:
        return ["ref_lost never cleared after the reference returned"], info
    if t_clear < t_back:
        why.append("ref_lost cleared before the reference returned")
    if rec.changes("inj", t_flag + 1, t_clear):
        why.append("INJ rose while ref_lost")
    states = [v for _, v in rec.changes("state", t_last, t_clear + ps(20))]
    if S_HOLD not in states:
        why.append(f"no HOLD on the reference's return (states {states})")
    t_inj = rec.first("inj", 1, t_clear)
    t_lock = rec.first("lock", 1, t_clear)
    if t_inj is None:
        return why + ["no injection after the reference returned"], info
    if t_lock is None or not m_lock.get("reached"):
        return why + [f"no lock flag within {m_lock.get('max')} cycles of the reference's return"], info
    info.append(f"after REF returns: ref_lost clears {cyc(t_clear - t_back):.1f}, INJ {cyc(t_inj - t_back):.1f}, "
                f"lock {cyc(t_lock - t_back):.1f} cycles")
    if t_lock - t_back > ps(RECOVER):
        why.append(f"lock flag {cyc(t_lock - t_back):.1f} cycles after REF returned, past {RECOVER}")
    why += check_injected(rec, t_lock * 1e-12, info)
    return why, info


def block_imbalances(early, k0, k1, width=16):
    """|early - late| of every 16-cycle window of decisions in [k0, k1)."""
    out = []
    for k in range(k0, k1 - width + 1):
        n = sum(early[k:k + width])
        out.append(abs(2 * n - width))
    return out


# mdll_lockdet's rules: lock declared after two blocks of imbalance <= BAL at the final step with the walk's range
# over both <= RANGE and the DIV count exact over at least CSPAN cycles; dropped at a block of imbalance >= UNBAL
# or a count error (a slip); both one edge after the block's end (LOCKDET_LAT)
BAL, UNBAL, RANGE, CSPAN, WIN = 8, 16, 16, 48, 16
COUNT_SEEN = 2 + COUNT_LAT + 1   # edges from a slip's REF period to the detector's compare: the two-flop synchroniser,
                                 # the binary count's register (div_cnt), the compare's edge
# rows from a slip (a reference period with no DIV rising edge, or two) to lock low: the compare, at most the rest
# of a block (WIN - 1 edges) and the decision's edge
SLIP_DROP = COUNT_SEEN + (WIN - 1) + LOCKDET_LAT
STEP_DROP = 2 * WIN + 2 + LOCKDET_LAT    # cycles from a frequency step to lock low: two blocks, the decisions' lag


def detector_view(rec):
    """The lock detector's blocks while the loop is closed, read from its own counters: [(row, imbalance, final,
    range)] with row the cycle whose REF edge takes the block's last sample (its decision is in row + 2's pins),
    range the walk's range (decisions -1 early, +1 late, from 0 at the previous block's start) over this block and
    the one before it (None for the first block after the loop closed). And the slips: the rows (while the loop is
    closed) whose reference period held no DIV rising edge or two."""
    n_cyc, n_early, early = rec.col["u_lockdet.n_cyc"], rec.col["u_lockdet.n_early"], rec.col["early"]
    loop_on, at_final, div_rises = rec.col["loop_on"], rec.col["at_final"], rec.col["div_rises"]
    blocks, prev_walk = [], None
    for k in range(len(early)):
        if n_cyc[k] == WIN - 1 and loop_on[k] and k >= WIN - 1 and all(loop_on[k - WIN + 1:k + 1]):
            steps = [-1 if early[j] else 1 for j in range(k - WIN + 1, k + 1)]
            walk = [0]
            for step in steps:
                walk.append(walk[-1] + step)
            imbalance = abs(2 * (n_early[k] + early[k]) - WIN)
            span = None
            if prev_walk is not None and prev_walk[0] == k - WIN:
                both = prev_walk[1] + [prev_walk[1][-1] + w for w in walk[1:]]
                span = max(both) - min(both)
            blocks.append((k, imbalance, bool(at_final[k]), span))
            prev_walk = (k, walk)
        elif not loop_on[k]:
            prev_walk = None
    slips = [k for k in range(1, len(div_rises)) if loop_on[k] and loop_on[k - 1] and div_rises[k] != 1]
    return blocks, slips


def check_lockdet_rules(rec, k_from=0):
    """What the lock detector must do, judged at every block of the record from row k_from on, whatever the
    loop's trajectory: lock rises only after two good blocks (imbalance <= BAL at the final step, range <= RANGE)
    with no slip in the CSPAN cycles before; once the loop has settled (two such blocks, no slip for CSPAN cycles)
    it is flagged within LOCK_DETECT cycles of the first of them; it drops at the decision after a block of
    imbalance >= UNBAL and within SLIP_DROP cycles of a slip; it drops for no other reason while the loop stays
    closed. Returns (why, notes)."""
    why, notes = [], {"declared": 0, "dropped_unbal": 0, "dropped_slip": 0, "held_between": 0, "settled": 0}
    lock, loop_on, ref_lost = rec.col["lock"], rec.col["loop_on"], rec.col["ref_lost"]
    n = len(lock)
    blocks, slips = detector_view(rec)
    by_row = {b[0]: b for b in blocks}

    def good(b):
        return b is not None and b[1] <= BAL and b[2]

    def slip_in(a, b):
        return any(a <= s <= b for s in slips)

    for r in range(max(k_from, 1), n):
        if lock[r] and not lock[r - 1]:            # a declaration: decided on the blocks ending at r - 2 and r - 18
            last, before = by_row.get(r - 2), by_row.get(r - 2 - WIN)
            if not (good(last) and good(before) and last[3] is not None and last[3] <= RANGE):
                why.append(f"lock declared at cycle {r} without two good blocks before it ({before}, {last})")
            elif slip_in(r - CSPAN, r):
                why.append(f"lock declared at cycle {r} within {CSPAN} cycles of a slip")
            notes["declared"] += 1
        if lock[r - 1] and not lock[r] and loop_on[r - 1] and loop_on[r] and not ref_lost[r]:
            last = by_row.get(r - 2)
            if last is not None and last[1] >= UNBAL:
                notes["dropped_unbal"] += 1
            elif last is not None and slip_in(r - SLIP_DROP, r):
                notes["dropped_slip"] += 1
            else:
                why.append(f"lock dropped at cycle {r} with no block at {UNBAL} and no slip before it")
    for k, imbalance, final, _ in blocks:
        if k < k_from or k + 2 >= n or not loop_on[k + 2]:
            continue
        if lock[k + 1] and imbalance >= UNBAL and lock[k + 2]:
            why.append(f"lock held after a block of imbalance {imbalance} (cycle {k})")
        if lock[k + 1] and BAL < imbalance < UNBAL:
            notes["held_between"] += int(bool(lock[k + 2]))
    for s in slips:
        if s < k_from or not lock[s]:
            continue
        end = min(n, s + SLIP_DROP + 1)
        if all(lock[s:end]) and end == s + SLIP_DROP + 1 and all(loop_on[s:end]):
            why.append(f"lock still high {SLIP_DROP} cycles after the slip at cycle {s}")
    # settled: the first of two good blocks in a row (range <= RANGE), no slip from CSPAN cycles before it on
    for i in range(1, len(blocks)):
        k, prev = blocks[i][0], blocks[i - 1]
        if k < k_from or prev[0] != k - WIN or not (good(blocks[i]) and good(prev)) or blocks[i][3] is None \
                or blocks[i][3] > RANGE:
            continue
        settle = k - 2 * WIN + 1
        # the count's span: the loop closed (and so the count checked) and no slip over CSPAN cycles before it
        if settle < CSPAN or not all(loop_on[settle - CSPAN:k + 1]) or slip_in(settle - CSPAN, k + 1) \
                or k + 1 >= n or lock[k + 1]:
            continue
        deadline = settle + LOCK_DETECT
        if deadline >= n or not all(loop_on[settle:deadline + 1]) or slip_in(k, deadline):
            continue
        notes["settled"] += 1
        if not any(lock[settle:deadline + 1]):
            why.append(f"the loop settled at cycle {settle} (blocks {prev[1]}, {blocks[i][1]} at the final step) and "
                       f"lock was not flagged within {LOCK_DETECT} cycles")
    return why[:6], notes


def check_lockdet(rec, params, nsel):
    """The lock detector's case (lockdet_case): the detector's rules at every block (check_lockdet_rules), and the
    case's three disturbances must exercise them: after the cold start's flag, a slow drift (blocks that lean; lock
    held while no block reaches UNBAL shows the hysteresis, and a drop at a block of UNBAL is the rules' to judge), a
    1% step of the ring's frequency (captured: a block of one sign, lock low within STEP_DROP cycles, then flagged
    again once the loop has corrected it) and a step outside the capture range (the ring slips: lock low within
    SLIP_DROP cycles of the first slip, not flagged while it slips). Each step comes when lock is high, whenever that
    is: the case waits for the flag before it (the phases relock_step and relock_slip, at most RELOCK_MAX cycles),
    so the check asks the detector's contract of each step, not that one trajectory has the flag up at one cycle."""
    why, info = [], []
    marks = {m.get("name"): m for m in rec.marks if m.get("name")}
    lock = rec.col["lock"]
    if not rec.mark(0).get("reached"):
        return ["no lock before the disturbances"], info
    rules, notes = check_lockdet_rules(rec, 0)
    why += rules
    blocks, slips = detector_view(rec)
    # 1. the drift
    m = marks["drift"]
    k0, k1 = m["k"], m["k"] + m["cycles"]
    values = [b[1] for b in blocks if k0 <= b[0] < k1]
    if not values:
        return why + ["no lock-detector block during the drift"], info
    info.append(f"drift: blocks {values}, lock held through it: {all(lock[k0:k1])}")
    # 2. the 1% step (captured: no slip, the decisions one way until the loop has corrected it), once lock is up
    for wait in ("relock_step", "relock_slip"):
        if wait not in marks:
            return why + [f"the case has no phase {wait} (the wait for the flag before a step)"], info
    w = marks["relock_step"]
    if not w.get("reached"):
        return why + [f"lock not flagged within {w.get('max')} cycles after the drift: the frequency step not "
                      "exercised"], info
    info.append(f"before the step: lock flagged {w['k_end'] - w['k']} cycles after the drift")
    m = marks["step"]
    if not any(lock[max(0, m["k"] - 1):m["k"] + 1]):
        return why + [f"lock not high at the step's cycle {m['k']} although its wait ended on the flag"], info
    drop = next((k for k in range(m["k"], m["k"] + m["cycles"]) if not lock[k]), None)
    if drop is None:
        why.append("lock did not drop after the frequency step")
    else:
        info.append(f"step: lock dropped {drop - m['k']} cycles after it (blocks "
                    f"{[b[1] for b in blocks if m['k'] <= b[0] < drop]})")
        if drop - m["k"] > STEP_DROP:
            why.append(f"lock dropped {drop - m['k']} cycles after the step (more than {STEP_DROP})")
        back = next((k for k in range(drop, m["k"] + m["cycles"]) if lock[k]), None)
        if back is None:
            why.append("lock not flagged again after the step was corrected")
        else:
            info.append(f"lock again {back - m['k']} cycles after the step")
    # 3. the step outside the capture range: the ring slips, once lock is up again
    w = marks["relock_slip"]
    m = marks["slip"]
    k0, k1 = m["k"], m["k"] + m["cycles"]
    if not w.get("reached"):
        why.append(f"lock not flagged within {w.get('max')} cycles after the frequency step: the slip not exercised")
    elif not any(lock[max(0, k0 - 1):k0 + 1]):
        why.append(f"lock not high at the slipping step's cycle {k0} although its wait ended on the flag")
    else:
        first = next((s for s in slips if k0 <= s < k1), None)
        t_watch = rec.first("state", S_RE_INJOFF, ps(k0))
        k_watch = None if t_watch is None else int(cyc(t_watch))
        if k_watch is not None and k_watch < k1 and (first is None or k_watch <= first):
            # the window watch saw the window lose the reference before the DIV count slipped: the ring is
            # restarted (loop_on falls, and lock with it) before the count can see a slip. The count's rule at
            # slips is tests/rtl/tb_units.sv's (a DIV that slips at 14 rates), and check_lockdet_rules judges any
            # slip a record holds.
            low = next((k for k in range(k0, k1) if not lock[k]), None)
            info.append(f"slip: the window watch restarted the ring {k_watch - k0} cycles after the step, before any "
                        f"DIV slip; lock low {None if low is None else low - k0} cycles after the step")
            if low is None or low > k_watch + 1:
                why.append(f"lock not low at the window watch's restart (cycle {k_watch})")
        elif first is None:
            why.append("no slip and no window-watch restart after the step outside the capture range")
        else:
            low = next((k for k in range(first, k1) if not lock[k]), None)
            n_slips = sum(1 for s in slips if k0 <= s < k1)
            info.append(f"slip: first slip {first - k0} cycles after the step, lock low {None if low is None else low - first} "
                        f"cycles after it ({n_slips} slips)")
            if low is None or low - first > SLIP_DROP:
                why.append(f"lock not low within {SLIP_DROP} cycles of the first slip")
    info.append(f"rules: {notes['declared']} declarations ({notes['settled']} after a settled loop judged), "
                f"{notes['dropped_unbal']} drops at a block of {UNBAL}, {notes['dropped_slip']} at a slip, "
                f"{notes['held_between']} blocks between {BAL} and {UNBAL} held")
    return why, info


def check_calfail(rec, params, nsel, side):
    why, info = [], []
    m = rec.mark(0)
    t_fail = rec.first("cal_fail", 1)
    if t_fail is None:
        return [f"no cal_fail within {m['max']} cycles"], info
    info.append(f"cal_fail at cycle {cyc(t_fail):.0f}")
    k = int(cyc(t_fail)) + 2
    if rec.value_at("state", t_fail) != S_FAIL:
        why.append("state not FAIL at cal_fail")
    if any(rec.col["run"][j] or rec.col["running"][j] for j in range(k, len(rec.rows))):
        why.append("the ring not stopped after cal_fail")
    if any(v for _, v in rec.changes("inj")):
        why.append("INJ rose during the failed calibration")
    if any(v for _, v in rec.changes("lock")):
        why.append("lock rose during the failed calibration")
    bands = sorted({v for _, v in rec.changes("band")})
    if side == "under" and bands != [0]:
        why.append(f"bands {bands} tried: a reference under band 0 should fail at band 0")
    if side == "over":
        if max(bands) != 31 or 31 not in [v for _, v in rec.changes("dac")]:
            why.append("the search did not reach band 31's check at code 31")
    info.append(f"bands tried {bands[0]}..{bands[-1]}")
    return why, info


# ---------------------------------------------------------------- the cases

def sims():
    """(simulation name, case description, [(case name, check)])"""
    out = []
    for variant, scale in VARIANTS.items():
        for nsel in (0, 1, 2):
            n = 8 + nsel
            case = {"params": PARAMS, "scale": scale, "nsel": nsel, "settle": SETTLE,
                    "phases": [{"until": "lock", "max": COLD_MAX}, {"cycles": AFTER}]}
            out.append((f"cold_{variant}_n{n}", case,
                        [(f"cold_start_{variant}_n{n}", lambda r, p, nsel=nsel, s=scale: check_cold(r, p, nsel, s))]))
    for nsel in (0, 1, 2):
        n = 8 + nsel
        case = {"params": PARAMS, "scale": 1.0, "nsel": nsel, "settle": SETTLE,
                "phases": [{"until": "lock", "max": COLD_MAX}, {"cycles": 100}, {"standby": 1}, {"cycles": 100},
                           {"standby": 0}, {"until": "lock", "max": 400}, {"cycles": AFTER}]}
        out.append((f"standby_wake_n{n}", case,
                    [(f"standby_n{n}", lambda r, p, nsel=nsel: check_standby(r, p, nsel)),
                     (f"wake_n{n}", lambda r, p, nsel=nsel: check_wake(r, p, nsel))]))
    for level in ("high", "low"):
        case = {"params": PARAMS, "scale": 1.0, "nsel": 2, "settle": SETTLE,
                "phases": [{"until": "lock", "max": COLD_MAX}, {"cycles": 100}, {"ref": f"stop_{level}"},
                           {"cycles": 20}, {"ref": "resume"}, {"until": "lock", "max": 400}, {"cycles": AFTER}]}
        out.append((f"refloss_{level}_n10", case,
                    [(f"reference_loss_{level}_n10", lambda r, p, level=level: check_refloss(r, p, 2, level)),
                     (f"reference_return_{level}_n10", lambda r, p, level=level: check_recovery(r, p, 2, level))]))
    out.append(("lockdet_n10", "lockdet", [("lock_detect_n10", lambda r, p: check_lockdet(r, p, 2))]))
    case = {"params": PARAMS, "scale": 1.0, "nsel": 2, "settle": SETTLE,
            "phases": [{"until": "lock", "max": COLD_MAX}, {"cycles": 100}, {"name": "upset", "counter_skip": 1},
                       {"until": "lock", "max": 400}, {"cycles": AFTER}]}
    out.append(("window_lost_n10", case, [("window_lost_n10", lambda r, p: check_window_lost(r, p, 2))]))
    case = {"params": PARAMS, "scale": 1.0, "nsel": 2, "settle": SETTLE,
            "phases": [{"until": "inj", "max": COLD_MAX}, {"name": "upset", "counter_skip": 3},
                       {"until": "lock", "max": 400}, {"cycles": AFTER}]}
    out.append(("window_lost_start_n10", case,
                [("window_lost_start_n10", lambda r, p: check_window_lost(r, p, 2, locked=False))]))
    case = {"params": PARAMS, "scale": 1.0, "nsel": 2, "settle": SETTLE,
            "phases": [{"until": "lock", "max": COLD_MAX}, {"cycles": 100}, {"name": "far", "disturb_by": FAR_STEP, "cycles": 40},
                       {"until": "lock", "max": COLD_MAX}, {"cycles": AFTER}]}
    out.append(("window_refind_n10", case, [("window_refind_n10", lambda r, p: check_window_refind(r, p, 2))]))
    for side, nsel in (("under", 0), ("over", 2)):
        out.append((f"calfail_{side}", f"calfail_{side}_{nsel}",
                    [(f"cal_fail_reference_{side}_every_band", lambda r, p, side=side, nsel=nsel: check_calfail(r, p, nsel, side))]))
    return out


def calfail_case(params, side, nsel):
    """A ring scaled so that the reference lies outside every band: band 0 at code 0 a quarter over the
    target (side "under": the target lies under every band), or the fastest band at code 31 a fifth under it
    (side "over")."""
    law = RingLaw(params)
    levels = params["dac"]["levels"]
    target = (8 + nsel) / T_REF
    if side == "under":
        scale = 1.25 * target / law.frequency(0, levels[0])
    else:
        scale = 0.8 * target / max(law.frequency(b, levels[31]) for b in range(law.bands))
    return {"params": PARAMS, "scale": scale, "nsel": nsel, "settle": SETTLE,
            "phases": [{"until": "cal_fail", "max": 8000}, {"cycles": 100}]}


# the lock detector's case: the last step, the ring's frequency x 0.96, is outside the capture range (its slow edge
# 0.17 / N = 1.7% at N = 10): the ring slips an edge every 25 cycles or so
SLIP_STEP = 0.96
# the wait for the flag before each step: the rules' LOCK_DETECT once the loop has settled, after the drift's or the
# 1% step's correction at the final step (one LSB at 1/64 LSB a cycle and the limit cycle): far inside 400 cycles
RELOCK_MAX = 400


def lockdet_case(params):
    """The lock detector's case at N = 10, typical: its drift rate is set from the ring's gain at the code that
    holds the target: a tenth of the final step's correction a cycle leans the decisions by about 2 of 16
    on top of the loop's own limit cycle; then, each after a wait for the lock flag (RELOCK_MAX cycles at most), a
    1% step (captured) and a step by SLIP_STEP (slipping)."""
    law = RingLaw(params)
    nsel = 2
    # the band the search chooses: the one under the first band whose code 0 reaches K_LOW, or band 31 (the
    # logic's five band bits; the core takes the low four)
    band = next((b - 1 for b in range(1, 32) if rho(law, params, b, 0, nsel) >= K_LOW), 31)
    c = target_code(law, params, band, nsel)
    c0 = min(int(c), 30)
    lsb = rho(law, params, band, c0 + 1, nsel) / rho(law, params, band, c0, nsel) - 1
    rate = 0.1 * lsb / 32
    return {"params": PARAMS, "scale": 1.0, "nsel": nsel, "settle": SETTLE,
            "phases": [{"until": "lock", "max": COLD_MAX}, {"cycles": 100},
                       {"name": "drift", "ramp": rate, "cycles": 200},
                       {"name": "relock_step", "until": "lock", "max": RELOCK_MAX},
                       {"name": "step", "disturb_by": 1.01, "cycles": 300},
                       {"name": "relock_slip", "until": "lock", "max": RELOCK_MAX},
                       {"name": "slip", "disturb_by": SLIP_STEP, "cycles": 200}]}


def main(argv):
    start = time.monotonic()
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    build_dir = folder / "sim_build"
    failures, cases, broken = 0, 0, False
    try:
        params = rtl_loop.load_params(PARAMS)
    except ParamError as error:
        params = None
        print(f"logic bench: {error}", file=sys.stderr)
    plan = sims()
    if argv:
        plan = [s for s in plan if s[0] in argv or any(c[0] in argv for c in s[2])]
    try:
        rtl_loop.build(build_dir)
        built = True
    except (Exception, SystemExit) as error:        # a compile error: every case fails
        print(f"logic bench: the RTL did not build: {error}", file=sys.stderr)
        built = False

    def one(sim):
        try:
            return one_sim(sim)
        except Exception as error:     # a case that cannot be set up or run fails
            return None, f"{type(error).__name__}: {error}"

    def one_sim(sim):
        name, case, _ = sim
        if params is None or not built:
            return None, "no parameters or no build"
        if case == "lockdet":
            case = lockdet_case(params)
        elif isinstance(case, str) and case.startswith("calfail_"):
            _, side, nsel = case.split("_")
            case = calfail_case(params, side, int(nsel))
        return rtl_loop.simulate(case, folder / name, build_dir)

    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        results = list(pool.map(one, plan))
    for (name, case, checks), (record, why_not) in zip(plan, results):
        for case_name, check in checks:
            cases += 1
            if record is None:
                failures += 1
                broken = True
                print(f"case {case_name}: FAIL: the simulation did not run: {why_not}")
                continue
            scale = record["case"].get("scale", 1.0)
            try:
                why, info = check(Rec(record), rtl_loop.load_params(PARAMS, scale), )
                why = why + check_pins(Rec(record))
            except Exception as error:    # a check that cannot read its record fails
                why, info = [f"the check could not run: {type(error).__name__}: {error}"], []
            if why:
                failures += 1
                print(f"case {case_name}: FAIL: {'; '.join(why)}" + (f" ({'; '.join(info)})" if info else ""))
            else:
                print(f"case {case_name}: pass ({'; '.join(info)})")
    print(f"logic bench: {len(plan)} simulations in {time.monotonic() - start:.0f} s")
    print(f"failures = {failures}")
    print(f"cases = {cases}")
    sys.stdout.flush()
    done = subprocess.run(["make", "-s", "--no-print-directory", "reset-test"], cwd=ROOT, capture_output=True, text=True)
    lines = [line for line in done.stdout.splitlines() if re.fullmatch(r"reset_x = \d+", line.strip())]
    if done.returncode != 0 or len(lines) != 1:
        print(f"logic bench: the reset test did not run (exit {done.returncode}): {done.stderr.strip()[-400:]}",
              file=sys.stderr)
        broken = True
    else:
        print(lines[0].strip())
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
