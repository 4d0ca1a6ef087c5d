"""The model bench's measured plant: the injection's e(x), the DAC filter with the ring running, the top-bit kick and
the current generator's lag, measured at the bench's corner in its own run folder (benches/modelbench.py calls
measure_plant after its block simulations; no figure is read from another bench or a committed file).

  presets   the band and the code at which the model's own ring law (this run's tune sweeps) and DAC levels reach
            PLANT_N x 100 MHz, by the loop bench's rule (model/study.py presets): the injection sweep runs at the
            band and the lock code rounded, as the injection bench does with the loop bench's presets
  injection the injection bench's decks (benches/injection.py deck, free_running_window, free_cycles, classify):
            one run with injection off (t0, the free period, the reference inverter's lag), then one short
            transient a point, the reference's rising edge at x = SWEEP_SHARES of the free period from t0, INJ high
            for that one window, then FINE_POINTS more inside the quantizer flip's bracket (fine_targets, aimed);
            the table is the cleanly injected points in the run about x = 0 (injection_table), and the quantizer's
            flip the injection bench's (injection.flip_point) on them
  steps     the code-step bench's deck (benches/codestep.py deck) at the same band with two steps: one LSB
            (14 to 15) at a REF edge, then the 15/16 carry STEP_GAP later: the DAC filter's pole with the ring
            running and the top-bit kick (model/fit.py dac_pole_fit, from DAC_BEFORE before the first step) and the
            generator's lag from VCTRL to the ring's period (model/fit.py generator_lag_fit, from GEN_AFTER after
            it, the reference stopped)
The figures make the "measured" section of the model's parameters (model/params.py MEASURED; measured_section),
written as params_measured.json beside params.json. The quantizer's flip in the loop is not measured here (it needs
a closed-loop transistor run): the plant takes the injection sweep's own flip at every N, and says so.
"""

from __future__ import annotations

import concurrent.futures as cf
import math
import time

import numpy as np

import mdllbench as mb
from mdllbench import measure

import codestep
import injection

PLANT_N = 10                 # the sweep's multiplication (the committed table's, tests/cases/injection_table_tt_n10.json)
# the sweep's first round of reference edges, as shares of the free period from t0 (the points land some 0.03 T later
# at tt: aimed): the capture's early side (some -0.1 T at tt and ff, -0.01 T at ss: a point outside it is not
# injected and is left out of the table; -0.18 asks for one there, so that the capture's early edge is bracketed),
# about the quantizer's flip (some -0.01 T), and the late side to the table's end (+0.51 T)
SWEEP_SHARES = (-0.18, -0.12, -0.06, -0.02, 0.03, 0.15, 0.45)
FINE_POINTS = 2              # the second round's points inside the flip's bracket (the first round's last EARLY = 0
                             # and first EARLY = 1)
STEPS = ((14, 15), (15, 16))  # the code deck's steps: one LSB below the carry (the filter's pole), then the carry
STEP_GAP = 100e-9            # the carry comes this long after the first step's REF edge
STEP_AFTER = 150e-9          # and the deck runs this long after it (some four DAC and generator time constants)
DAC_BEFORE = 20e-9           # the DAC fit starts this long before the first step's REF edge (the ring at code 14)
SETTLED_BEFORE = 25e-9       # and takes VCTRL as settled at code 14's level this long before it (the ring started at
                             # some 3 ns: its start-up drift has decayed)
GEN_AFTER = 6e-9             # the generator's fit starts this long after the first step's REF edge: the reference
                             # stops after that edge and its falling edge (codestep.reference_until), and its level
                             # moves single periods by some 7 ps while it runs (the 5-and-5 pattern at tt, N = 10)


class PlantError(RuntimeError):
    """The measured plant could not be measured (a deck, a table or a fit)."""


def injection_table(rows, t_free):
    """The injection's e(x) table from the sweep's classified points (injection.classify rows): the longest run of
    consecutive cleanly injected points (injected, no bad cycle) that holds the point nearest x = 0, sorted by x.
    Returns (x, e, x_flip): x and e in seconds, x_flip where EARLY flips from 0 to 1 on those points
    (injection.flip_point). Raises PlantError when the point nearest x = 0 is not injected cleanly, when fewer than
    three points are left, when x or e does not increase, or when a figure is missing."""
    rows = sorted(rows, key=lambda row: row["x"])
    if len(rows) < 3 or not t_free > 0:
        raise PlantError(f"{len(rows)} injection points (free period {t_free}): at least three are needed")
    flags = [bool(row["injected"]) and not row["bad"] for row in rows]
    centre = int(np.argmin([abs(row["x"]) for row in rows]))
    if not flags[centre]:
        raise PlantError("the reference edge nearest x = 0 is not injected cleanly")
    lo = hi = centre
    while lo > 0 and flags[lo - 1]:
        lo -= 1
    while hi < len(rows) - 1 and flags[hi + 1]:
        hi += 1
    good = rows[lo:hi + 1]
    x = np.array([row["x"] for row in good], float)
    e = np.array([row["e"] for row in good], float)
    if len(good) < 3:
        raise PlantError(f"{len(good)} cleanly injected points about x = 0, at least three are needed")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(e))):
        raise PlantError("an injected point has no x or no e")
    if np.any(np.diff(x) <= 0) or np.any(np.diff(e) <= 0):
        raise PlantError("the injected points' x or e does not increase: "
                         + ", ".join(f"e({a * 1e12:.1f} ps) = {b * 1e12:.1f} ps" for a, b in zip(x, e)))
    try:
        x_flip = injection.flip_point(x, [row["early"] for row in good])
    except measure.MeasureError as error:
        raise PlantError(f"the sweep's quantizer flip: {error}") from None
    return [float(v) for v in x], [float(v) for v in e], float(x_flip)


def capture_edge(rows, x_first):
    """The x of the latest sweep point before the table's first point x_first that is not injected cleanly (not
    injected, or with a bad cycle), or None when there is none: with x_first, the bracket of the capture's early
    edge."""
    before = [row["x"] for row in rows if row["x"] < x_first and not (row["injected"] and not row["bad"])
              and math.isfinite(row["x"])]
    return max(before) if before else None


def steps_deck(corner, n, band, t_first, t_stop, t_max, data):
    """The code-step bench's deck (benches/codestep.py deck: the core open loop, injection off, the ring started
    from its stopped phase at 1 ns on an operating point at the first code, the reference stopped after the
    step's edge) with the two STEPS, the first at t_first (a switch time after a REF edge), the carry STEP_GAP
    later."""
    (a, b), (_, c) = STEPS
    lines = codestep.deck(corner, n, band, a, b, t_first, t_stop, t_max, data)
    t_carry = t_first + STEP_GAP
    vdd = corner.vdd
    out = []
    for line in lines:
        for i in range(5):
            if line.startswith(f"v_d{i} "):
                levels = [vdd * bit for bit in (mb.bits(a, 5)[i], mb.bits(b, 5)[i], mb.bits(c, 5)[i])]
                edge = codestep.SOURCE_EDGE
                line = (f"v_d{i} d{i}_l 0 pwl(0 {levels[0]} {t_first:.6e} {levels[0]} {t_first + edge:.6e} {levels[1]} "
                        f"{t_carry:.6e} {levels[1]} {t_carry + edge:.6e} {levels[2]})")
        out.append(line.replace(f"code step {a} -> {b}", f"code steps {a} -> {b} -> {c}"))
    return out


def step_fits(wave, levels, half, t_step):
    """The code deck's fits (model/fit.py): (dac (tau, kick, peak, offset, rms), generator (tau, delay, a, b, rms)).
    The DAC fit over [t_step - DAC_BEFORE, the record's end - 2 ns], VCTRL taken as settled at the first code's
    level SETTLED_BEFORE before the step (the one-LSB step gives the filter's pole, the carry the top-bit kick); the
    generator's fit over the ring's periods from GEN_AFTER after the step (the reference stopped) to the same end.
    wave: the deck's record (codestep.probes(): D4 and D0 among them); levels: the 32 DAC levels (the model
    bench's)."""
    from model import fit
    time_points = wave["time"]
    t_to = float(time_points[-1]) - 2e-9
    t_settled = t_step - SETTLED_BEFORE
    d4 = np.asarray(wave["v(d4)"], float) > half
    d0 = np.asarray(wave["v(d0)"], float) > half
    if not np.any(d4) or np.all(d0) or not np.any(d0):
        raise PlantError("the code deck's bits do not step (D0 up at the first step, D4 at the carry)")
    (a, b), (_, c) = STEPS
    code = np.where(d4, c, np.where(d0, b, a)).astype(float)
    try:
        dac = fit.dac_pole_fit(time_points, wave["v(xcore.vctrl)"], code, levels, t_step - DAC_BEFORE, t_to, 0.5,
                               t_settled)
        rises = measure.crossings(time_points, wave["v(xcore.ring)"], half, "rise")
        gen = fit.generator_lag_fit(time_points, wave["v(xcore.vctrl)"], rises, set(), t_step + GEN_AFTER, t_to,
                                    t_settled)
    except fit.FitError as error:
        raise PlantError(f"the code deck's fit: {error}") from None
    return dac, gen


def measured_section(x, e, x_flip, t_free, n, dac, gen, where):
    """The parameters' "measured" section (model/params.py MEASURED) from the sweep's table and the carry fits."""
    if len(x) != len(e) or len(x) < 2:
        raise PlantError("the injection table's x and e must pair up, two points or more")
    return {
        "injection": {"x": list(x), "e": list(e), "x_flip": x_flip, "t_free": t_free, "t_nominal": 1 / (n * mb.F_REF),
                      "run": f"{where}: the injection sweep (benches/modelplant.py) at N = {n}; loop_flip: the sweep's "
                             "own flip at every N (no closed-loop run here)",
                      "loop_flip": {"n": [float(n)], "x": [x_flip]}},
        "dac_tau": dac[0], "dac_tau_run": f"{where}: model/fit.py dac_pole_fit on the code deck",
        "generator": {"tau": gen[0], "delay": gen[1], "run": f"{where}: model/fit.py generator_lag_fit on the code deck"},
        "carry": {"amplitude": dac[1], "peak": dac[2], "run": f"{where}: model/fit.py dac_pole_fit on the code deck"},
    }


def sweep_delays(t0, lag, xs):
    """The injection decks' reference delays for the points x (benches/injection.py main's rule: the source's first
    rise, REF's first fall, at 2..12 ns, so that REF is high when RUN rises)."""
    return [2e-9 + math.fmod(t0 + x - lag - mb.T_REF / 2 - 2e-9, mb.T_REF) for x in xs]


def fine_targets(rows, count=FINE_POINTS):
    """Where the sweep's second round puts its points: `count` x values evenly inside the bracket of the
    quantizer's flip (the last EARLY = 0 and the first EARLY = 1 among the cleanly injected points), or [] when the
    points show no single flip."""
    good = sorted((row for row in rows if row["injected"] and not row["bad"]), key=lambda row: row["x"])
    ones = [row["x"] for row in good if row["early"] == 1]
    zeros = [row["x"] for row in good if row["early"] == 0 and ones and row["x"] < min(ones)]
    if not ones or not zeros:
        return []
    lo, hi = max(zeros), min(ones)
    return [lo + (hi - lo) * (k + 1) / (count + 1) for k in range(count)]


def aimed(targets, asked, got):
    """The x to ask for so that the sweep's point lands at each target: the x a point lands at is not the x asked
    for (the reference's phase moves the free ring's own edge t0 before the window: some +33 ps at tt, N = 10, near
    x = 0), so each target is moved by the landing offset (got - asked) of the first round's points, interpolated
    over the landed x."""
    order = np.argsort(got)
    got, asked = np.asarray(got, float)[order], np.asarray(asked, float)[order]
    return [float(t - np.interp(t, got, got - asked)) for t in targets]


def measure_plant(corner, data, jobs=2):
    """The measured section at this corner (module docstring), `jobs` ngspice at a time; data: the model bench's
    parameter set (params.json's content). Prints what it ran and measured; returns (section, {deck: wall s}).
    The schedule: the injection's free run and the code deck side by side; the sweep's first round (SWEEP_SHARES,
    two decks) each as soon as a slot is free after the free run; then its second round (fine_targets: FINE_POINTS
    inside the flip's bracket, one deck each)."""
    from model import study
    n = PLANT_N
    target = n * mb.F_REF
    half = corner.vdd / 2
    band, lock_code, _ = study.presets(data, n)
    code = int(round(lock_code))
    print(f"measured plant: N = {n}, the model's presets band {band}, lock code {lock_code:.2f}: the injection sweep "
          f"at code {code}, the code deck {STEPS[0][0]} -> {STEPS[0][1]} -> {STEPS[1][1]} in band {band}", flush=True)
    flat = mb.ring_flat(corner.netlist)
    t_nom = 1 / target
    t_max = t_nom / injection.T_MAX_FRACTION
    timing = {}

    def timed(name, deck):
        start = time.monotonic()
        log = mb.run_ngspice(deck, corner.folder, name, minutes=20)
        timing[name] = time.monotonic() - start
        return log

    free_stop = injection.WINDOW_AFTER + 1.6 * n * t_nom + 2e-9
    free_deck, probes = injection.deck(corner, n, band, code, [5e-9], None, free_stop, t_max, "plant_free")
    source_fall = codestep.REF_DELAY + codestep.STEP_EDGE * mb.T_REF
    t_switch = source_fall + codestep.STEP_AFTER_REF
    code_deck = steps_deck(corner, n, band, t_switch, source_fall + STEP_GAP + STEP_AFTER,
                           t_nom / codestep.T_MAX_FRACTION, "plant_steps.txt")
    latch = injection.select_latch(flat)
    with cf.ThreadPoolExecutor(jobs) as pool:
        running = {"plant_free": pool.submit(timed, "plant_free", free_deck),
                   "plant_steps": pool.submit(timed, "plant_steps", code_deck)}
        running.pop("plant_free").result()
        wave = measure.read_wrdata(corner.folder / "plant_free0.txt", probes)
        t0, t_free, free_ring = injection.free_running_window(wave, half)
        free_periods = injection.free_cycles(free_ring, t0, t_free)
        refs = measure.crossings(wave["time"], wave["v(xcore.refi)"], half, "rise")
        if len(refs) == 0:
            raise PlantError("the injection's free run shows no reference edge")
        lag = float(refs[0] - 5e-9 - mb.T_REF / 2)
        print(f"  injection, free run: t0 {t0 * 1e9:.4f} ns, period {t_free * 1e12:.1f} ps, reference lag "
              f"{lag * 1e12:.1f} ps", flush=True)
        t_stop = t0 + (n + 3) * t_free + 1e-9
        inj = (t0 - 0.5 * mb.T_REF, t0 + 0.5 * mb.T_REF)

        def submit(name, xs):
            lines, _ = injection.deck(corner, n, band, code, sweep_delays(t0, lag, xs), inj, t_stop, t_max, f"{name}_")
            return pool.submit(timed, name, lines)

        def read(name, count):
            return [injection.classify(measure.read_wrdata(corner.folder / f"{name}_{j}.txt", probes), half, t0,
                                       t_free, mb.T_REF, n, latch, free_periods) for j in range(count)]

        asked = [share * t_free for share in SWEEP_SHARES]
        groups = [asked[k::jobs] for k in range(jobs)]
        first = {f"plant_inj{k}": submit(f"plant_inj{k}", xs) for k, xs in enumerate(groups) if xs}
        for future in list(first.values()) + list(running.values()):
            future.result()
        rows, got = [], {}
        for k, xs in enumerate(groups):
            if xs:
                part = read(f"plant_inj{k}", len(xs))
                rows += part
                for x_asked, row in zip(xs, part):
                    got[x_asked] = row["x"]
        targets = fine_targets(rows)
        if targets:
            order = sorted(got)
            fine = aimed(targets, order, [got[x] for x in order])
            print("  the flip's bracket: " + ", ".join(f"{t * 1e12:+.1f}" for t in targets) + " ps aimed at as "
                  + ", ".join(f"{x * 1e12:+.1f}" for x in fine) + " ps", flush=True)
            second = {f"plant_fine{k}": submit(f"plant_fine{k}", [x]) for k, x in enumerate(fine)}
            for future in second.values():
                future.result()
            for k in range(len(fine)):
                rows += read(f"plant_fine{k}", 1)
    rows.sort(key=lambda row: row["x"])
    print("  injection sweep:      x/T     x(ps)     e(ps)  early  injected  bad")
    for row in rows:
        print(f"                   {row['x'] / t_free:+7.3f} {row['x'] * 1e12:9.1f} {row['e'] * 1e12:9.1f}  "
              f"{row['early']:5.0f}  {str(row['injected']):8s}  {row['bad']}")
    x, e, x_flip = injection_table(rows, t_free)
    # 3. the code deck's fits
    steps = measure.read_wrdata(corner.folder / "plant_steps.txt", codestep.probes())
    t_step = codestep.reference_edge(steps, half, source_fall)
    dac, gen = step_fits(steps, data["dac"]["levels"], half, t_step)
    where = f"the model bench at {corner.name} ({corner.vdd} V, {corner.temp:g} C), " + (
        "drawn ring extracted" if flat else "schematic ring")
    section = measured_section(x, e, x_flip, t_free, n, dac, gen, where)
    print(f"  injection table: {len(x)} points, x {x[0] * 1e12:+.1f} .. {x[-1] * 1e12:+.1f} ps; the sweep's quantizer "
          f"flip x = {x_flip * 1e12:+.1f} ps, e there {float(np.interp(x_flip, x, e)) * 1e12:+.1f} ps "
          f"(the plant's flip at every N)")
    print(f"  code deck {STEPS[0][0]} -> {STEPS[0][1]} -> {STEPS[1][1]}: DAC pole with the ring running {dac[0] * 1e9:.0f} ns (the DAC "
          f"deck's, ring stopped: {data['dac']['tau'] * 1e9:.1f} ns), top-bit kick {dac[1] * 1e3:.1f} mV at "
          f"{dac[2] * 1e9:.0f} ns (rms {dac[4] * 1e3:.2f} mV); generator pole {gen[0] * 1e9:.0f} ns after "
          f"{gen[1] * 1e9:.1f} ns (rms {gen[4] * 1e12:.2f} ps)", flush=True)
    mb.emit("plant_x_flip_ps", x_flip * 1e12, "measured plant: the injection sweep's quantizer flip (N = 10)")
    mb.emit("plant_e_flip_ps", float(np.interp(x_flip, x, e)) * 1e12, "measured plant: e at that flip")
    mb.emit("plant_x_min_pct", x[0] / t_free * 100, "measured plant: the earliest cleanly injected sweep point, % of T")
    edge = capture_edge(rows, x[0])
    if edge is None:
        print("  the capture's early edge is not bracketed: every sweep point before the table's first is injected "
              "cleanly, or there is none", flush=True)
    else:
        print(f"  the capture's early edge lies between x = {edge * 1e12:+.1f} ps (not injected cleanly) and the "
              f"table's first point {x[0] * 1e12:+.1f} ps", flush=True)
    mb.emit("plant_dac_tau_ns", dac[0] * 1e9, "measured plant: the DAC filter's time constant, ring running")
    mb.emit("plant_gen_tau_ns", gen[0] * 1e9, "measured plant: the generator's pole")
    mb.emit("plant_gen_delay_ns", gen[1] * 1e9, "measured plant: the generator's delay")
    mb.emit("plant_carry_mv", dac[1] * 1e3, "measured plant: the top-bit kick")
    return section, timing
