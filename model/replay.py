"""The model against a transistor loop run, cycle by cycle: the model started as the loop bench starts.

    python3 -m model.replay RUN_FOLDER [RUN_FOLDER ...]      (make model-replay)

Each RUN_FOLDER is a loop bench run (benches/loop.py) whose per-cycle trace (loop_trace.txt: the bench writes it,
scripts/loop_trace.py makes it from an older run's record) gives the transistors' side. The model's side is the
RTL closed around the measured plant (model/plant.py Plant(measured=True): the injection bench's e(x) table and
flip, the DAC filter's pole with the ring running, the generator's lag, the top-bit kick; the "measured" section
of tests/cases/model_params_tt.json), started as the loop bench starts: the logic's manual mode on the run's
preset band and code (its straps, from loop.sp), VCTRL and the generator settled at the preset code's level, the
bias settled, the bias-settle strap SETTLE_START, and the first injected reference edge a quarter nominal period
after the ring's own edge (a probe run first finds the ring's first window after INJ rises, as the bench's phase
probe does; the main run then starts the ring that much earlier or later: start_shift). The ring law is the model
bench's (its tune sweeps, open loop), unscaled: the loop deck's free ring before its first injection runs some
0.4-0.5 % faster at the preset code (the log prints both periods): it is read 5-15 ns after the ring's start, in
its start-up transient (the loop deck held at a fixed code with no injection runs at the open-loop presets'
frequency from 25 ns after the start on; docs/model.md, The loop bench's presets against the loop's settled code),
and once the injection runs its free cycles are as slow as the model's (the trace's free-cycle errors).

Figures of each side (replay_figures), times from the first injected reference edge:
  first_zero_ns      the first zero crossing of the injected cycle's error (linear between the two cycles)
  overshoot_ps       the error of largest magnitude between that crossing and the next (the first overshoot)
  alternation_ps     half the median |e_k - e_k-1| over the ALTERNATION_CYCLES cycles before standby (cycles
                     LOCK_CYCLES - 19 .. LOCK_CYCLES from the first injection, the det_jitter window: the size of
                     the period-2 alternation at the end of the lock span)
  final_code_mean    the mean DAC code over those cycles
  final_worst_ps     the largest |error| over the last 10 cycles before standby (the bench's lock_final_error_ps)
Each model figure is judged against the transistors' within AGREE_SHARE (25 %). Prints both sides, writes
replay.json into build/replay/, and exits 1 when a side can't be measured (a missing or garbled trace, no
crossing); a figure outside 25 % is printed as such (it is a finding, not a failure of the script).
"""

from __future__ import annotations

import json
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import loop_trace  # noqa: E402
import measure  # noqa: E402

from . import rtl_loop  # noqa: E402
from .plant import T_REF, RingLaw  # noqa: E402

PARAMS = "tests/cases/model_params_tt.json"
SETTLE_START = 2             # benches/loop.py SETTLE_START: the strap until the ring has started
START_PHASE = 0.25           # the first injected reference edge a quarter nominal period after the ring's edge
LOCK_CYCLES = 72             # benches/loop.py LOCK_SPAN: the standby request LOCK_CYCLES + 0.5 reference cycles after
                             # the first injection, so the last cycle before it is cycle LOCK_CYCLES
ALTERNATION_CYCLES = 20      # the cycles of the alternation's size and the final code (the det_jitter window's)
AGREE_SHARE = 0.25
PROBE_CYCLES = 16            # the probe's span: INJ rises some 8 cycles after the reset in the manual mode
OUT = ROOT / "build/replay"


class ReplayError(RuntimeError):
    """A side of the comparison that can't be measured."""


# ---------------------------------------------------------------- the comparison's measurements

def injected(rows):
    """(time s, error s) of the rows with a finite injected-cycle error, from the first one."""
    out = [(row["t_ref_ns"] * 1e-9, row["inj_err_ps"] * 1e-12) for row in rows if math.isfinite(row["inj_err_ps"])]
    if len(out) < 3:
        raise ReplayError(f"{len(out)} injected cycles: too few to compare")
    return out


def first_zero(errors):
    """Time (s, from the first injected cycle) of the injected error's first sign change, linear between the two
    cycles around it; the index of the first cycle after it. Raises when the error never changes sign."""
    t_first = errors[0][0]
    for k in range(1, len(errors)):
        (ta, a), (tb, b) = errors[k - 1], errors[k]
        if a == 0:
            return ta - t_first, k - 1
        if a * b < 0:
            return ta + (tb - ta) * a / (a - b) - t_first, k
    raise ReplayError("the injected cycle's error never changes sign")


def first_overshoot(errors):
    """The error of largest magnitude between the first zero crossing and the next (or the record's end), s."""
    _, k = first_zero(errors)
    sign = math.copysign(1.0, errors[k][1])
    span = []
    for _, error in errors[k:]:
        if error * sign < 0:
            break
        span.append(error)
    return max(span, key=abs)


def alternation(errors, cycles=ALTERNATION_CYCLES, end=LOCK_CYCLES):
    """Half the median |e_k - e_k-1| over the `cycles` injected cycles that end `end` reference cycles after the
    first (the size of a period-2 alternation: +-A gives A), s."""
    t_first = errors[0][0]
    chosen = [e for t, e in errors if end - cycles + 0.5 <= (t - t_first) / T_REF < end + 0.5]
    if len(chosen) < cycles:
        raise ReplayError(f"{len(chosen)} injected cycles in the alternation's window, {cycles} needed")
    return 0.5 * float(np.median(np.abs(np.diff(chosen))))


def final_code(rows, errors, cycles=ALTERNATION_CYCLES, end=LOCK_CYCLES):
    t_first = errors[0][0]
    codes = [row["code"] for row in rows if end - cycles + 0.5 <= (row["t_ref_ns"] * 1e-9 - t_first) / T_REF < end + 0.5]
    if len(codes) < cycles:
        raise ReplayError(f"{len(codes)} cycles in the final code's window, {cycles} needed")
    return float(np.mean(codes))


def final_worst(errors, cycles=10, end=LOCK_CYCLES):
    """The largest |error| over the `cycles` injected cycles that end `end` cycles after the first (the loop bench's
    lock_final_error_ps: the last 10 before standby), s."""
    t_first = errors[0][0]
    chosen = [abs(e) for t, e in errors if end - cycles + 0.5 <= (t - t_first) / T_REF < end + 0.5]
    if len(chosen) < cycles:
        raise ReplayError(f"{len(chosen)} injected cycles in the last {cycles} before standby")
    return max(chosen)


def replay_figures(rows):
    errors = injected(rows)
    zero, _ = first_zero(errors)
    return {"first_zero_ns": zero * 1e9, "overshoot_ps": first_overshoot(errors) * 1e12,
            "alternation_ps": alternation(errors) * 1e12, "final_code_mean": final_code(rows, errors),
            "final_worst_ps": final_worst(errors) * 1e12, "first_injection_ns": errors[0][0] * 1e9}


def agreement(model, transistors, share=AGREE_SHARE):
    """{figure: (model, transistors, |model - transistors| / |transistors|, within share)} for the judged ones."""
    out = {}
    for name in ("first_zero_ns", "overshoot_ps", "alternation_ps"):
        m, t = model[name], transistors[name]
        if t == 0:
            raise ReplayError(f"the transistors' {name} is 0: no share to judge")
        rel = abs(m - t) / abs(t)
        out[name] = (m, t, rel, rel <= share)
    return out


# ---------------------------------------------------------------- the model's side

def run_info(folder):
    """(N, band, code, T_free) of a loop run: the straps from loop.sp, the free period before the first
    injection from its trace (the last row before the first injected cycle with a free-cycle error)."""
    folder = loop_trace.bench_folder(folder)
    n, band, code, _ = loop_trace.deck_straps(folder / "loop.sp")
    rows, _ = measure.read_trace(folder / loop_trace.TRACE_NAME)
    first = next((i for i, row in enumerate(rows) if math.isfinite(row["inj_err_ps"])), None)
    if first is None:
        raise ReplayError(f"{folder}: no injected cycle in the trace")
    before = [row for row in rows[:first] if math.isfinite(row["free_err_ps"])]
    if not before:
        raise ReplayError(f"{folder}: no free ring cycle before the first injection in the trace")
    t_free = 1 / (n * 1e8) + before[-1]["free_err_ps"] * 1e-12
    return n, band, code, t_free, rows


def model_rows(record, n):
    """The model record's cycles as trace rows (the same columns): the DAC code and EARLY the cycle's, VCTRL the
    plant's at the row, the injected error of the window nearest the REF edge, the ring's period error."""
    pins = record["pins"]
    dac, early, vctrl, period = (pins.index(name) for name in ("dac", "early", "vctrl", "period"))
    by_k = {}
    for window in record["windows"]:
        by_k[int(round(window[0] / T_REF))] = window[1]
    rows = []
    for cycle in record["cycles"]:
        k = cycle[0]
        free = cycle[period] - T_REF / n if cycle[period] is not None and math.isfinite(cycle[period]) else math.nan
        rows.append({"t_ref_ns": k * 10.0, "code": int(cycle[dac]), "vctrl_v": float(cycle[vctrl]),
                     "inj_err_ps": by_k.get(k, math.nan) * 1e12, "free_err_ps": free * 1e12,
                     "early": int(cycle[early])})
    return rows


def model_case(params_path, n, band, code, cycles, start_shift=0.0):
    """The replay's case, and the model's free ring period at the preset band and code (its ring law unscaled)."""
    params = rtl_loop.load_params(params_path)
    law = RingLaw(params)
    t_model = 1 / law.frequency(band % law.bands, params["dac"]["levels"][code])
    return {"params": str(params_path), "nsel": n - 8, "settle": SETTLE_START,
            "manual": [band, code], "plant": {"measured": True, "settled": True, "start_shift": start_shift},
            "phases": [{"cycles": cycles}]}, t_model


def start_shift(record, n, phase=START_PHASE):
    """From a probe record (the same case, no shift): the shift of the ring's edges that puts the reference edge
    nearest its first window after INJ rises `phase` T_nominal after the ring's own edge there (the loop bench
    moves that reference edge instead: benches/loop.py first_injection). Returns (shift, t_inj, t0)."""
    rises = [t * 1e-12 for t, name, value in record["changes"] if name == "inj" and value == 1]
    if not rises:
        raise ReplayError("the logic never raised INJ in the probe")
    t_inj = rises[0]
    after = [w[0] for w in record["windows"] if w[0] > t_inj]
    if not after:
        raise ReplayError("no counter window after INJ rose in the probe")
    t0 = after[0]
    quarter = phase * T_REF / n
    edges = [k * T_REF for k in range(int(t_inj // T_REF) + 1, int(t_inj // T_REF) + 4)]
    e_m = min(edges, key=lambda e: abs(e - (t0 + quarter)))
    return e_m - quarter - t0, t_inj, t0


def main(argv):
    global PARAMS
    if argv[:1] == ["--params"] and len(argv) >= 2:
        PARAMS, argv = argv[1], argv[2:]
    if not argv:
        print("usage: python3 -m model.replay [--params FILE] RUN_FOLDER [RUN_FOLDER ...]", file=sys.stderr)
        return 2
    OUT.mkdir(parents=True, exist_ok=True)
    cases, sides = {}, {}
    try:
        for folder in argv:
            n, band, code, t_free, rows = run_info(folder)
            t_figures = replay_figures(rows)
            cycles = int(math.ceil(t_figures["first_injection_ns"] / 10)) + LOCK_CYCLES + 4
            case, t_model = model_case(PARAMS, n, band, code, cycles)
            name = f"n{n}"
            cases[name] = case
            sides[name] = {"folder": str(folder), "n": n, "band": band, "code": code, "t_model_ps": t_model * 1e12,
                           "transistors": t_figures, "t_rows": rows, "cycles": cycles, "t_free": t_free}
        probes = rtl_loop_run({f"probe_{name}": dict(case, phases=[{"cycles": PROBE_CYCLES}])
                               for name, case in cases.items()})
        for name, side in sides.items():
            shift, t_inj, t0 = start_shift(probes[f"probe_{name}"], side["n"])
            side["start_shift_ps"] = shift * 1e12
            print(f"N = {side['n']} probe: INJ rises at {t_inj * 1e9:.3f} ns, the first window's ring edge "
                  f"{t0 * 1e9:.4f} ns; the ring's edges move by {shift * 1e12:+.1f} ps")
            cases[name] = model_case(PARAMS, side["n"], side["band"], side["code"], side["cycles"], shift)[0]
        records = rtl_loop_run(cases)
        failed = False
        for name, side in sides.items():
            rows = model_rows(records[name], side["n"])
            side["m_rows"] = rows
            side["model"] = replay_figures(rows)
            side["agreement"] = agreement(side["model"], side["transistors"])
    except (ReplayError, measure.MeasureError, rtl_loop.CaseError) as error:
        print(f"model replay failed: {error}", file=sys.stderr)
        return 1
    for name, side in sides.items():
        print(f"N = {side['n']}: band {side['band']}, preset code {side['code']}; free ring period there: model "
              f"{side['t_model_ps']:.1f} ps, the transistor run's before its first injection {side['t_free'] * 1e12:.1f} ps; "
              f"transistors {side['folder']}")
        print(f"  {'figure':<22}{'model':>10}{'transistors':>13}{'share':>8}")
        for figure in ("first_injection_ns", "first_zero_ns", "overshoot_ps", "alternation_ps", "final_code_mean",
                       "final_worst_ps"):
            m, t = side["model"][figure], side["transistors"][figure]
            judged = side["agreement"].get(figure)
            note = "" if judged is None else f"{judged[2] * 100:7.1f}% {'within' if judged[3] else 'OUTSIDE'} 25 %"
            print(f"  {figure:<22}{m:>10.2f}{t:>13.2f}  {note}")
        print("  cycle by cycle from the first injection (k: code and injected-cycle error, model | transistors):")
        m_err, t_err = injected(side["m_rows"]), injected(side["t_rows"])
        m_codes = {round((r["t_ref_ns"] * 1e-9 - m_err[0][0]) / T_REF): r["code"] for r in side["m_rows"]}
        t_codes = {round((r["t_ref_ns"] * 1e-9 - t_err[0][0]) / T_REF): r["code"] for r in side["t_rows"]}
        for k in range(0, min(len(m_err), len(t_err), LOCK_CYCLES)):
            print(f"  {k:3d}  {m_codes.get(k, -1):2d} {m_err[k][1] * 1e12:8.1f} | {t_codes.get(k, -1):2d} "
                  f"{t_err[k][1] * 1e12:8.1f}")
        failed |= not all(v[3] for v in side["agreement"].values())
    (OUT / "replay.json").write_text(json.dumps({name: {key: side[key] for key in side if key not in ("t_rows",)}
                                                 for name, side in sides.items()}, indent=1, default=float))
    print("every judged figure within 25 %" if not failed else "a judged figure is outside 25 %")
    return 0


def rtl_loop_run(cases):
    from . import loop
    return loop.run_cases(cases, OUT, jobs=2)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
