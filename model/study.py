"""What lock needs on the plant: the measured plant (model/replay.py's model) with one or more of its figures
changed, from fixed-seed starts, at N = 8, 9 and 10.

    python3 -m model.study [VARIANT ...]          (make model-study; every variant when none is named)
    python3 -m model.study --cold [VARIANT ...]   the model bench's cold start on the measured plant (or on the
                                                  variants named) and on the parameter-set injection (tt parameters)

Each start (SEEDS: random.Random(seed)) takes the loop bench's start (the logic's manual mode, VCTRL and the
generator settled at the start code's level, model/replay.py) with its own first injected reference edge,
START_PHASE_SPAN (shares of the nominal period after the ring's own edge, the cleanly injected range on both
sides of the flip) and its own start code, the bench's preset (benches/loop.py choose_presets on the model's own
ring law and DAC levels: the band whose lock code lies nearest mid-scale, one LSB above its lock code rounded
down) plus CODE_OFFSETS. A start is locked when the injected cycle's error stays within 15 ps (the loop bench's
criterion, measure.lock_cycles, at least 10 cycles) from at most LOCK_BY reference cycles after the first
injection, and its worst |error| over the last WORST_CYCLES of RUN_CYCLES is at most WORST_PS. The variants:
  today          the measured plant as it is (tests/cases/model_params_tt.json, section measured)
  slope_S        the injection map's slope at the flip S (1 - de/dx; today about -0.9 to -1.1): e(x) replaced by
                 the line through the measured table's value at the loop's flip at N = 9 (middle_flip) with
                 de/dx = 1 - S, over the table's range
  flip_X         the quantizer's flip in the loop at x = X ps at every N (today -14.3 ps at N = 8, -28.0 at 10)
  eflip_V        the injected cycle's error at the flip at N = 9 V ps (the table moved as a whole): applied after
                 the changes named before it
  lsb_P          the DAC's LSB worth P ps at the quantizer (N times the ring's period step a code at N = 8, at the
                 preset; today's printed): the levels scaled about code 16
  filter_T       the DAC filter's pole T ns (today 29 ns)
  gen_T          the generator's pole T ns (today 17 ns; its delay kept)
  delay_T        the generator's delay T ns (today 5.5 ns; its pole kept)
  nogen          the generator's pole and delay both 0
  gain_G         the logic's gear: GAIN.gain_final = G (the final step 2^G / 256 LSB; reset value 2), a register
                 write before the loop closes (wake_shift kept at its reset value 5)
  boost_B        the logic's acquisition offset: ACODE.boost = B LSB (reset value 2), a register write likewise
Combinations join names with '+'. The integrator's step-back at a slew's end (rtl/mdll_integrator.sv JUMP_SHIFT)
is a localparam of the RTL: no register or parameter reaches it, so the study can't choose it. The delta-sigma's register out of the loop's path is a change of the RTL
(rtl/mdll_dsm.sv), which this study does not make: it is not run here.
"""

from __future__ import annotations

import json
import math
import random
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import measure  # noqa: E402

from . import loop, params as mparams, replay  # noqa: E402
from .plant import T_REF, RingLaw  # noqa: E402

SEEDS = range(1, 9)
NS = (8, 9, 10)
START_PHASE_SPAN = (-0.05, 0.45)
CODE_OFFSETS = (-1, 0, 1)
RUN_CYCLES = 60
LOCK_BY = 50
WORST_CYCLES = 10
WORST_PS = 10.0
OUT = ROOT / "build/study"
DEFAULT = ["today", "slope_0", "slope_-0.3", "slope_-0.5", "slope_-0.9", "lsb_29", "filter_35", "gen_4",
           "slope_-0.3+lsb_29", "slope_-0.3+lsb_29+gen_4", "slope_0+lsb_29+gen_4"]


def lsb_at_quantizer(data, n=8):
    """N times the ring's period step between the preset code and the one below, at the preset band (ps)."""
    band, lock_code, code = presets(data, n)
    law = RingLaw(mparams.validate(data))
    levels = data["dac"]["levels"]
    return n * (1 / law.frequency(band, levels[code - 1]) - 1 / law.frequency(band, levels[code])) * 1e12


def presets(data, n):
    """The loop bench's preset rule (benches/loop.py choose_presets) on the model's ring law: (band, lock code,
    preset code)."""
    params = mparams.validate(data)
    law = RingLaw(params)
    levels = params["dac"]["levels"]
    target = n * 1e8
    best = None
    for band in range(law.bands):
        curve = [law.frequency(band, v) for v in levels]
        if not all(b > a for a, b in zip(curve, curve[1:])) or not curve[0] <= target <= curve[-1]:
            continue
        code = float(np.interp(target, curve, range(32)))
        if best is None or abs(code - 15.5) < abs(best[1] - 15.5):
            best = (band, code)
    if best is None:
        raise replay.ReplayError(f"no band of the model reaches {target / 1e6:.0f} MHz")
    return best[0], best[1], min(31, int(math.floor(best[1])) + 1)


def middle_flip(inj):
    """The loop's flip at N = 9 (interpolated between the measured N), where slope_S and eflip_V pivot."""
    return float(np.interp(9, inj["loop_flip"]["n"], inj["loop_flip"]["x"]))


def variant(base, name):
    """The parameter set of a variant (names joined by '+')."""
    data = json.loads(json.dumps(base))
    data.pop("generated", None)
    m = data["measured"]
    for part in name.split("+"):
        kind, _, value = part.partition("_")
        if kind == "today":
            continue
        if kind == "slope":
            slope = float(value)
            inj = m["injection"]
            x_f = middle_flip(inj)
            e_flip = float(np.interp(x_f, inj["x"], inj["e"]))
            inj["e"] = [e_flip + (1 - slope) * (xi - x_f) for xi in inj["x"]]
        elif kind == "flip":
            inj = m["injection"]
            inj["loop_flip"]["x"] = [float(value) * 1e-12 for _ in inj["loop_flip"]["x"]]
        elif kind == "eflip":
            inj = m["injection"]
            shift = float(value) * 1e-12 - float(np.interp(middle_flip(inj), inj["x"], inj["e"]))
            inj["e"] = [e + shift for e in inj["e"]]
        elif kind == "lsb":
            today = lsb_at_quantizer(data)
            k = float(value) / today
            levels = data["dac"]["levels"]
            mid = levels[16]
            data["dac"]["levels"] = [mid + (v - mid) * k for v in levels]
        elif kind == "filter":
            m["dac_tau"] = float(value) * 1e-9
        elif kind == "gen":
            m["generator"]["tau"] = float(value) * 1e-9
        elif kind == "delay":
            m["generator"]["delay"] = float(value) * 1e-9
        elif kind == "nogen":
            m["generator"]["tau"], m["generator"]["delay"] = 0.0, 0.0
        elif kind in REGISTER_KINDS:
            register_writes(part)        # checked here, written by the cases (registers())
        else:
            raise replay.ReplayError(f"unknown variant {part}")
    return data


GAIN_ADDR, ACODE_ADDR = 0x1, 0x5       # rtl/mdll_regs.sv's map
WAKE_SHIFT_RESET, ACODE_RESET_CODE = 5, 16
REGISTER_KINDS = ("gain", "boost")


def register_writes(name):
    """The register writes of a variant's logic parts (gain_G, boost_B; module docstring), [(addr, data)] in
    order; [] when it names none. Raises ReplayError on a value outside the field."""
    writes = []
    for part in name.split("+"):
        kind, _, value = part.partition("_")
        if kind == "gain":
            g = int(value)
            if not 0 <= g <= 7:
                raise replay.ReplayError(f"gain_final {g} outside 0..7")
            writes.append((GAIN_ADDR, WAKE_SHIFT_RESET << 4 | g))
        elif kind == "boost":
            b = int(value)
            if not 0 <= b <= 3:
                raise replay.ReplayError(f"boost {b} outside 0..3")
            writes.append((ACODE_ADDR, b << 6 | ACODE_RESET_CODE))
    return writes


def with_writes(case, writes):
    """The case with the register writes made at the first cycles the logic takes a write (rtl_loop.WRITE_FROM
    on, one a cycle, long before the manual mode closes the loop), its cycles kept: the writes' cycles come out
    of its first phase of cycles."""
    if not writes:
        return case
    from . import rtl_loop
    case = json.loads(json.dumps(case))
    phases = case["phases"]
    if not phases or "cycles" not in phases[0] or int(phases[0]["cycles"]) < rtl_loop.WRITE_FROM + len(writes) + 1:
        raise replay.ReplayError("a case with register writes needs a first phase of cycles longer than the writes")
    lead = [{"cycles": rtl_loop.WRITE_FROM}]
    for addr, data in writes:
        lead += [{"write": [addr, data]}, {"cycles": 1}]
    rest = int(phases[0]["cycles"]) - rtl_loop.WRITE_FROM - len(writes)
    case["phases"] = lead + [dict(phases[0], cycles=rest)] + phases[1:]
    return case


def judge(record, n):
    """(lock cycles or None, worst |error| over the last WORST_CYCLES in ps, locked by the study's rule)."""
    errors = [(w[0], w[1]) for w in record["windows"]]
    if len(errors) < RUN_CYCLES - 2:
        raise replay.ReplayError(f"{len(errors)} windows in a start's record, {RUN_CYCLES} expected")
    t_first = errors[0][0]
    part = [(t, e) for t, e in errors if t < t_first + (RUN_CYCLES - 0.5) * T_REF]
    cycles = measure.lock_cycles(part, loop.LOCK_TOLERANCE, T_REF, t_start=t_first)
    worst = max(abs(e) for _, e in part[-WORST_CYCLES:]) * 1e12
    locked = cycles is not None and cycles <= LOCK_BY and worst <= WORST_PS
    return cycles, worst, locked


def starts(data, path, out, writes=()):
    """The eight fixed-seed starts at each N on the parameter set `data` (saved at `path`), with the register
    `writes` (register_writes) before the loop closes: {key: row} with each start's N, band, code, lock code, phase,
    lock cycles, worst last-WORST_CYCLES error (ps) and whether it locked (judge). out: the records' folder."""
    path = Path(path)
    path.write_text(json.dumps(data))
    chosen, probes = {}, {}
    for n in NS:
        band, lock_code, preset = presets(data, n)
        for seed in SEEDS:
            rng = random.Random(seed * 100 + n)
            phase = rng.uniform(*START_PHASE_SPAN)
            code = max(0, min(31, preset + rng.choice(CODE_OFFSETS)))
            chosen[f"n{n}_s{seed}"] = (n, band, code, phase, lock_code)
            probes.setdefault((n, code), with_writes(replay.model_case(path, n, band, code, 16)[0], writes))
    probe_records = loop.run_cases({f"p{n}_{c}": case for (n, c), case in probes.items()}, Path(out) / "probes")
    cases = {}
    for key, (n, band, code, phase, _) in chosen.items():
        shift, _, _ = replay.start_shift(probe_records[f"p{n}_{code}"], n, phase)
        cycles = 12 + RUN_CYCLES
        cases[key] = with_writes(replay.model_case(path, n, band, code, cycles, shift)[0], writes)
    records = loop.run_cases(cases, Path(out) / "starts")
    rows = {}
    for key, (n, band, code, phase, lock_code) in chosen.items():
        cycles, worst, locked = judge(records[key], n)
        rows[key] = {"n": n, "band": band, "code": code, "lock_code": lock_code, "phase": phase,
                     "lock_cycles": cycles, "worst_ps": worst, "locked": locked}
    return rows


def summary(rows):
    """({N: starts locked}, {N: worst last-WORST_CYCLES error, ps}, starts locked in all) of starts()' rows."""
    by_n = {n: sum(r["locked"] for r in rows.values() if r["n"] == n) for n in NS}
    worst = {n: max(r["worst_ps"] for r in rows.values() if r["n"] == n) for n in NS}
    return by_n, worst, sum(by_n.values())


def run(names, base=None, out=OUT):
    """Every variant named, on the parameter set `base` (default: tests/cases/model_params_tt.json): prints a line a
    variant and writes study.json into out; returns {name: {"lsb_ps", "starts"}}."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    base = json.loads((ROOT / replay.PARAMS).read_text()) if base is None else base
    results = {}
    for name in names:
        data = variant(base, name)
        rows = starts(data, out / f"params_{name}.json", out / name, register_writes(name))
        results[name] = {"lsb_ps": lsb_at_quantizer(data), "starts": rows}
        by_n, worst, count = summary(rows)
        print(f"{name:<28} locked {count:2d} of {len(rows)} (N = 8, 9, 10: {by_n[8]}, {by_n[9]}, {by_n[10]} of "
              f"{len(SEEDS)}); worst last-{WORST_CYCLES} error {worst[8]:.1f}, {worst[9]:.1f}, {worst[10]:.1f} ps; "
              f"LSB at the quantizer (N = 8) {results[name]['lsb_ps']:.1f} ps", flush=True)
    (out / "study.json").write_text(json.dumps(results, indent=1))
    return results


COLD_SLOTS = 3000           # benches/modelbench.py COLD_SLOTS: the cold start runs 30 us


def cold_start(measured=True, name="today"):
    """The model bench's cold start (power-up, band search, lock: model/loop.py cold_start_case) at N = 8, 9, 10 on
    the measured plant (a variant of it: `name`) or on the parameter-set injection: {N: lock time in s or None}."""
    path = ROOT / replay.PARAMS
    if name != "today":
        OUT.mkdir(parents=True, exist_ok=True)
        path = OUT / f"params_{name}.json"
        path.write_text(json.dumps(variant(json.loads((ROOT / replay.PARAMS).read_text()), name)))
    cases = {}
    for n in NS:
        case = loop.cold_start_case(path, n - 8, COLD_SLOTS)
        case["plant"] = {"measured": measured}
        cases[f"cold_n{n}"] = case
    records = loop.run_cases(cases, OUT / (f"cold_{name}" if measured else "cold_parameter_set"))
    out = {}
    for n in NS:
        t_lock = loop.lock_after(records[f"cold_n{n}"]["windows"], 0.0)
        out[n] = t_lock
        print(f"cold start, N = {n}, {('measured plant ' + name) if measured else 'parameter-set injection'}: "
              + ("not locked in 30 us" if t_lock is None else f"locked at {t_lock * 1e6:.2f} us"), flush=True)
    return out


def main(argv):
    if argv[:1] == ["--cold"]:
        try:
            for name in argv[1:] or ["today"]:
                cold_start(True, name)
            if not argv[1:]:
                cold_start(False)
        except (replay.ReplayError, loop.LoopError) as error:
            print(f"model study failed: {error}", file=sys.stderr)
            return 1
        return 0
    try:
        run(argv or DEFAULT)
    except (replay.ReplayError, measure.MeasureError, loop.LoopError) as error:
        print(f"model study failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
