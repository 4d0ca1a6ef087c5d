"""Injection transfer bench: the reference edge in, the injected edge out, over the whole window.

The whole analog core in transistors (circuits/mdll_core.sp and the six leaf cells) at this corner, open loop:
static logic levels through kit buffers, the ring started from its stopped phase (RUN rises at 1 ns), the lock
preset band and DAC code for N = nsel, and injection enabled (INJ high) for exactly one counter window. The
reference's rising edge in that window is placed at x = t_ref - t0, where t0 is the ring's own rising edge
that the window brackets (read from a first run with injection off: the counter's state 10000 ends on it), for
x swept over -T/2..+T/2 of the ring period T. Each point measures, from the waveforms:
  D      reference rise to the injected RING fall (the ring's next falling edge after it)
  e      the injected cycle's error: the RING period that starts at t0, minus the free-running period T
         (a full phase reset gives e = x; e - x is the injection's own error)
  early  the quantizer's decision (EARLY after the reference edge; 1 = ring early)
  state  injected / not injected (the mux's select latch was low when the reference reached the mux's stacks: at
         the rise of the mux's buffered reference refx where its stacks take one, else at the core's refi), and any
         lost, doubled or stalled ring cycle in the N + 2 periods after the window (a period outside 0.6..1.5 T)
Figures (design targets in the header of circuits/mdll_mux.sp; none is a locked row):
  inj_x_min_pct, inj_x_max_pct  the injected range of x, as a share of T, with no bad cycle anywhere inside
  dd_dx_max    the largest |dD/dx| over |x| <= T/4 (the phase map's slope)
  x_flip_ps    where EARLY flips from 0 to 1 (interpolated)
  e_flip_ps    e at x_flip (the static error of the injected cycle at lock)
  phase_slope_min, phase_slope_max   the phase map's slope 1 - de/dx between neighbouring injected points within
               FLIP_SPAN of x_flip, least and greatest (a full phase reset gives 0; the map settles without
               alternating steps for slopes in 0..1, with alternating ones in -1..0)
  after3_flip_ps   the worst of the three cycles after the injected one against the same cycles of the run with
               injection off (the signed period error of largest size), over the injected points within FLIP_SPAN
               of x_flip
  after3_range_ps  the same over every cleanly injected point (inj_x_min_pct..inj_x_max_pct)
It draws injection.png in its run folder (make injection copies it to docs/plots/injection_CORNER.png).
Run: signoff sim signoff/mdll.toml injection --corner tt --at nsel=10
"""

from __future__ import annotations

import concurrent.futures as cf
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

import mdllbench as mb
from mdllbench import measure
import loop

POINTS = 25                 # x steps over -T/2..+T/2 (at least 21, for the capture limits and the slope at the flip)
RUN_AT = 1e-9               # RUN rises here (the ring starts from its stopped phase)
WINDOW_AFTER = 18e-9        # the bracketed window is the first whose t0 lies after this
T_MAX_FRACTION = 100        # time step: at most T/100
PARALLEL = 3                # ngspice processes for the sweep (one thread each; INJECTION_PARALLEL sets another)
FINE_POINTS = 6             # points of the finer sweep across the quantizer's flip
FLIP_SPAN = 30e-12          # the span about the flip over which the phase map's slope and the cycles after are read
AFTER_CYCLES = 3            # the cycles after the injected one whose period error after3_* reads


def select_latch(flat):
    """The probe of the mux's select latch (its node smx), as the netlist in use names it: xcore.xring.xmux_smx in
    the drawn ring's flat extraction (every run of signoff/mdll.toml), xcore.xring.xmux.smx in the schematic
    (mdllbench.ring_flat, mux_net)."""
    return f"v(xcore.xring.{mb.mux_net('smx', flat)})"


def reference_taken(flat):
    """The probe of the net whose edge the mux's reference stacks take (its node refx, the reference through the
    mux's own two-inverter buffer), as the netlist in use names it: the select latch is read at its crossing."""
    return f"v(xcore.xring.{mb.mux_net('refx', flat)})"


def takes_buffered_reference(netlist, flat):
    """True when the netlist's mux takes the reference through a buffer of its own (an inner net refx: the drawn
    extraction's xmux_refx, or refx inside the schematic's mdll_mux), False when its stacks take REF itself."""
    text = Path(netlist).read_text()
    if flat:
        return re.search(r"(?<![\w.])xmux_refx(?![\w.])", text) is not None
    body = re.search(r"^\.subckt\s+mdll_mux\s.*?^\.ends", text, re.M | re.S | re.I)
    return body is not None and re.search(r"(?<![\w.])refx(?![\w.])", body.group(0)) is not None


def probes_for(flat, buffered=True):
    """The sweep's probes for the netlist in use (flat: mdllbench.ring_flat of the corner's netlist; buffered:
    takes_buffered_reference, which adds the buffered reference's probe)."""
    probes = ["v(xcore.refi)", "v(xcore.ring)", "v(xcore.sel)", "v(early)", "v(xcore.xring.n1)", select_latch(flat),
              "v(xcore.xcount.q1)", "v(xcore.xcount.q2)"]
    return probes + [reference_taken(flat)] if buffered else probes


def parallel_from_environment(environ=None):
    """The sweep's ngspice processes: INJECTION_PARALLEL (a whole number from 1 to 8) or PARALLEL. The figures do
    not depend on it (each deck runs alone, one thread); a garbled value fails."""
    text = (os.environ if environ is None else environ).get("INJECTION_PARALLEL")
    if text is None:
        return PARALLEL
    if not text.strip().isdigit() or not 1 <= int(text) <= 8:
        raise mb.BenchError(f"INJECTION_PARALLEL={text!r} is not a whole number from 1 to 8")
    return int(text)


def levels(n, band, code):
    n0, n1 = mb.bits(n - 8, 2)
    lv = dict.fromkeys(mb.CORE_INPUTS, 0) | {"en": 1, "rstb": 1, "run": 1, "n0": n0, "n1": n1}
    lv |= {f"d{i}": bit for i, bit in enumerate(mb.bits(code, 5))}
    lv |= {f"b{i}": bit for i, bit in enumerate(mb.bits(band, mb.BAND_BITS))}
    return lv


def deck(corner, n, band, code, ref_delays, inj_window, t_stop, t_max, prefix):
    """One deck, one transient per reference delay: writes `prefix`K.txt for the K-th delay.

    inj_window: (rise, fall) of INJ at its buffer's input, or None for injection off.
    """
    vdd = corner.vdd
    lines = mb.deck_head(corner, f"injection transfer, N = {n}") + mb.supplies(vdd)
    high = mb.T_REF / 2 - mb.REF_EDGE
    # REF is high (the source low) from the start until the source first rises at refdel, so RUN rises with REF
    # high and the ring starts through its feedback at RUN_AT, whatever the sweep does to REF's phase; REF's
    # rising edges come at refdel + T_REF/2 + k T_REF (plus the inverter's lag)
    lines += [".param refdel=5n",
              f"vrefsrc refsrc 0 pulse(0 {vdd} {{refdel}} {mb.REF_EDGE:.3e} {mb.REF_EDGE:.3e} {high:.6e} {mb.T_REF:.6e})",
              f"rrefsrc refsrc refin {mb.REF_SOURCE_OHM}",
              "xrefinv refin 0 0 vddb vddb ref sky130_fd_sc_hd__inv_2"]
    lv = levels(n, band, code)
    for line in mb.static_inputs(vdd, lv):
        if line.startswith(("v_run ", "v_inj ", "v_rstb ")):
            continue
        lines.append(line)
    # the counter's reset holds its flops in state 00000 at the operating point, released before RUN rises
    lines.append(f"v_rstb rstb_l 0 pulse(0 {vdd} {RUN_AT / 2:.3e} 50p 50p 1 2)")
    lines.append(f"v_run run_l 0 pulse(0 {vdd} {RUN_AT:.3e} 50p 50p 1 2)")
    if inj_window is None:
        lines.append("v_inj inj_l 0 0")
    else:
        rise, fall = inj_window
        lines.append(f"v_inj inj_l 0 pulse(0 {vdd} {rise:.6e} 50p 50p {fall - rise:.6e} 1)")
    lines += mb.core_instance() + mb.logic_loads() + mb.serializer_load()
    flat = mb.ring_flat(corner.netlist)
    probes = probes_for(flat, takes_buffered_reference(corner.netlist, flat))
    control = [".control", "set num_threads=1", mb.OP_CONTROL, "set wr_singlescale", "set wr_vecnames"]
    for index, delay in enumerate(ref_delays):
        control += [f"alterparam refdel = {delay:.6e}", "reset",
                    f"tran 5p {t_stop:.6e} 0 {t_max:.3e}", f"wrdata {prefix}{index}.txt {' '.join(probes)}",
                    "destroy all"]
    return lines + control + ["quit", ".endc"], probes


def free_running_window(wave, half):
    """t0 (the ring's rising edge that ends the counter's state 10000, the first after WINDOW_AFTER), the
    free-running period around it and the ring's rising edges."""
    time = wave["time"]
    ring = measure.crossings(time, wave["v(xcore.ring)"], half, "rise")
    q1 = wave["v(xcore.xcount.q1)"]
    q2 = wave["v(xcore.xcount.q2)"]
    for edge in ring[ring > WINDOW_AFTER]:
        before = np.searchsorted(time, edge - 5e-12) - 1
        if q1[before] > half and q2[before] < half:
            periods = np.diff(ring[(ring > edge - 4e-9) & (ring < edge + 1e-12)])
            if len(periods) < 2:
                break
            return float(edge), float(np.mean(periods)), ring
    raise mb.BenchError("no counter window (state 10000) found after the start in the free-running run")


def free_cycles(ring, t0, t_free, count=AFTER_CYCLES + 1):
    """The free-running run's own periods from t0 on (the cycle that starts at t0 first, then the ones after): the
    free ring's period is not one number, it moves with the counter's state (some 997 and 1004 ps in groups of five
    at tt, N = 10), so the cycles after an injection are compared with the same cycles of the free run. Raises
    when the free run has fewer cycles after t0."""
    ring = np.asarray(ring, float)
    start = ring[np.abs(ring - t0) < 0.25 * t_free]
    if len(start) != 1:
        raise mb.BenchError("the free-running run has no single RING rise at t0")
    rises = np.concatenate([start, ring[ring > t0 + 0.25 * t_free]])
    if len(rises) < count + 1:
        raise mb.BenchError(f"the free-running run has {len(rises) - 1} cycles after t0, not {count}")
    return np.diff(rises[:count + 1])


def classify(wave, half, t0, t_free, t_ref, n, latch, free_periods=None, taken=None):
    """Measure one point: returns dict with D, e, early, injected, bad (lost/doubled/stalled), after (the worst
    of the AFTER_CYCLES cycles after the injected one: the signed period error of largest size against the same
    cycles of the free run, free_periods from free_cycles, or against t_free when free_periods is None). latch:
    the select latch's probe in the wave (select_latch); taken: the probe of the net the mux's reference stacks
    take (reference_taken), whose first rise after the reference's is where the latch is read (None: at the
    reference's own rise; a record with no such rise within a ring period fails)."""
    time = wave["time"]
    ring_r = measure.crossings(time, wave["v(xcore.ring)"], half, "rise")
    ring_f = measure.crossings(time, wave["v(xcore.ring)"], half, "fall")
    refs = measure.crossings(time, wave["v(xcore.refi)"], half, "rise")
    near = refs[np.abs(refs - t0) < t_free]
    if len(near) != 1:
        raise mb.BenchError(f"{len(near)} reference edges within a ring period of t0, not one")
    tr = float(near[0])
    falls = ring_f[ring_f > tr]
    if len(falls) == 0:
        raise mb.BenchError("no RING falling edge after the reference edge")
    d = float(falls[0] - tr)
    # the injected cycle: the RING period that starts at t0 (the free-running edge is still in flight for x < 0,
    # and has already come for x > 0); with no RING rise near t0 the window swallowed it
    start = ring_r[np.abs(ring_r - t0) < 0.25 * t_free]
    after = ring_r[ring_r > t0 + 0.25 * t_free]
    if len(start) != 1 or len(after) < n + 2:
        return {"x": tr - t0, "D": d, "e": math.nan, "early": math.nan, "injected": False, "bad": True,
                "after": math.nan}
    e = float(after[0] - start[0] - t_free)
    periods = np.diff(np.concatenate([[start[0]], after[: n + 2]]))
    reference = t_free if free_periods is None else np.asarray(free_periods, float)[1:1 + AFTER_CYCLES]
    following = periods[1:1 + AFTER_CYCLES] - reference
    after_worst = float(following[int(np.argmax(np.abs(following)))])
    bad = bool(np.any(periods[1:] > 1.5 * t_free) or np.any(periods < 0.6 * t_free) or periods[0] > 1.6 * t_free)
    # injected: the mux's select latch was high when the reference reached the mux's stacks (the reference took
    # the mux): at the buffered reference's rise, which comes a buffer's delay after the core's refi
    t_take = tr
    if taken is not None:
        rises = measure.crossings(time, wave[taken], half, "rise")
        rises = rises[(rises >= tr) & (rises < tr + t_free)]
        if len(rises) == 0:
            raise mb.BenchError("the buffered reference does not rise within a ring period of the reference")
        t_take = float(rises[0])
    sm = wave[latch]
    injected = bool(np.interp(t_take, time, sm) > half)
    early_v = float(np.interp(tr + 0.3 * mb.T_REF, time, wave["v(early)"]))
    return {"x": tr - t0, "D": d, "e": e, "early": 1.0 if early_v > half else 0.0, "injected": injected, "bad": bad,
            "after": after_worst}


def flip_point(xs, early):
    """x where the quantizer's decision flips from 0 (ring late) to 1 (ring early), interpolated between the
    last 0 and the first 1; raises if the decisions do not form one 0-to-1 step."""
    xs, early = np.asarray(xs, float), np.asarray(early, float)
    order = np.argsort(xs)
    xs, early = xs[order], early[order]
    ones = np.nonzero(early == 1)[0]
    zeros = np.nonzero(early == 0)[0]
    if len(ones) == 0 or len(zeros) == 0 or zeros[-1] > ones[0]:
        raise measure.MeasureError("the quantizer's decisions do not step once from 0 to 1 over x")
    return 0.5 * (xs[zeros[-1]] + xs[ones[0]])


def phase_slopes(xs, es, x_flip, span=FLIP_SPAN):
    """The phase map's slope 1 - de/dx between neighbouring points (x sorted) within `span` of x_flip: returns
    (least, greatest). xs, es: the injected points' x and e. Raises when fewer than two points lie in the span or
    an e there is not a number."""
    xs, es = np.asarray(xs, float), np.asarray(es, float)
    order = np.argsort(xs)
    xs, es = xs[order], es[order]
    inside = np.abs(xs - x_flip) <= span + 1e-15
    x, e = xs[inside], es[inside]
    if len(x) < 2:
        raise measure.MeasureError(f"{len(x)} injected points within {span * 1e12:.0f} ps of the flip, not two")
    if not np.all(np.isfinite(e)) or np.any(np.diff(x) <= 0):
        raise measure.MeasureError("the points about the flip have a missing e or a repeated x")
    slope = 1 - np.diff(e) / np.diff(x)
    return float(np.min(slope)), float(np.max(slope))


def worst_after(rows, x_flip=None, span=FLIP_SPAN):
    """The signed period error of largest size among the rows' cycles after the injected one ("after"), over the
    rows within `span` of x_flip (every row when x_flip is None). Raises when no row is left or one's figure is
    missing."""
    chosen = [row for row in rows if x_flip is None or abs(row["x"] - x_flip) <= span + 1e-15]
    if not chosen:
        raise measure.MeasureError("no injected point to read the cycles after the injection from")
    values = np.array([row["after"] for row in chosen], float)
    if not np.all(np.isfinite(values)):
        raise measure.MeasureError("a point's cycles after the injection are missing")
    return float(values[int(np.argmax(np.abs(values)))])


def main():
    corner = mb.Corner.from_environment()
    n = loop.nsel_from_environment(corner)
    target = n * mb.F_REF
    t_nom = 1 / target
    half = corner.vdd / 2
    flat = mb.ring_flat(corner.netlist)
    buffered = takes_buffered_reference(corner.netlist, flat)
    print(f"netlist: {corner.netlist} (mdll_ring " + ("the drawn ring's flat extraction" if flat else "the schematic")
          + f"; the select latch probed as {select_latch(flat)}, read at the rise of "
          + (f"the mux's buffered reference {reference_taken(flat)})" if buffered else "the core's refi)"))
    if "INJECTION_PRESET" in os.environ:
        band, code = (int(word) for word in os.environ["INJECTION_PRESET"].split(","))
        print(f"presets given: band {band}, DAC code {code}")
    else:
        band, lock_code, code = loop.find_presets(corner, n, target)
        code = int(round(lock_code))
        print(f"presets: band {band}, DAC code {code} (open-loop lock code {lock_code:.2f})")
    t_max = t_nom / T_MAX_FRACTION
    parallel = parallel_from_environment()
    # 1. injection off: the free-running t0 and period, and the reference inverter's delay
    lines, probes = deck(corner, n, band, code, [5e-9], None, WINDOW_AFTER + 1.6 * n * t_nom + 2e-9, t_max, "free")
    mb.run_ngspice(lines, corner.folder, "free", minutes=10)
    wave = measure.read_wrdata(corner.folder / "free0.txt", probes)
    t0, t_free, free_ring = free_running_window(wave, half)
    free_periods = free_cycles(free_ring, t0, t_free)
    refs = measure.crossings(wave["time"], wave["v(xcore.refi)"], half, "rise")
    lag = float(refs[0] - 5e-9 - mb.T_REF / 2)     # source fall to REF rise (edge and inverter)
    print(f"free-running: t0 {t0 * 1e9:.4f} ns, period {t_free * 1e12:.1f} ps ({1e-6 / t_free:.1f} MHz), "
          f"reference lag {lag * 1e12:.1f} ps; its cycles from t0 "
          + ", ".join(f"{period * 1e12:.1f}" for period in free_periods) + " ps")
    # 2. the sweep: the reference's edge nearest t0 at t0 + x; INJ high for this window only
    t_stop = t0 + (n + 3) * t_free + 1e-9
    inj = (t0 - 0.5 * mb.T_REF, t0 + 0.5 * mb.T_REF)

    def sweep(xs, name):
        """One transient per x, PARALLEL decks at a time; returns the classified points."""
        # the source's first rise (REF's first fall) at 2..12 ns, so REF is high when RUN rises at RUN_AT
        delays = [2e-9 + math.fmod(t0 + x - lag - mb.T_REF / 2 - 2e-9, mb.T_REF) for x in xs]
        chunks = [list(range(k, len(xs), parallel)) for k in range(parallel)]
        chunks = [chunk for chunk in chunks if chunk]
        with cf.ThreadPoolExecutor(parallel) as pool:
            jobs = []
            for k, chunk in enumerate(chunks):
                lines, probes = deck(corner, n, band, code, [delays[i] for i in chunk], inj, t_stop, t_max,
                                     f"{name}{k}_")
                jobs.append(pool.submit(mb.run_ngspice, lines, corner.folder, f"{name}{k}", 30))
            for job in jobs:
                job.result()
        out = []
        for k, chunk in enumerate(chunks):
            for j, _ in enumerate(chunk):
                wave = measure.read_wrdata(corner.folder / f"{name}{k}_{j}.txt", probes)
                out.append(classify(wave, half, t0, t_free, mb.T_REF, n, select_latch(flat), free_periods,
                                    reference_taken(flat) if buffered else None))
        return out

    rows = sweep(np.linspace(-0.5, 0.5, POINTS) * t_free, "sweep")
    rows.sort(key=lambda row: row["x"])
    # 3. a finer sweep across the quantizer's flip (between the last 0 and the first 1 of the coarse one), so
    # that the static error at lock is read to a few ps
    decided = [row for row in rows if row["injected"] and not row["bad"]]
    ones = [row["x"] for row in decided if row["early"] == 1]
    zeros = [row["x"] for row in decided if row["early"] == 0 and (not ones or row["x"] < min(ones))]
    if ones and zeros:
        lo_x, hi_x = max(zeros), min(ones)
        rows += sweep(np.linspace(lo_x, hi_x, FINE_POINTS + 2)[1:-1], "fine")
        rows.sort(key=lambda row: row["x"])
    print("      x/T     x(ps)     D(ps)     e(ps)  e-x(ps)  after(ps)  early  injected  bad")
    for row in rows:
        print(f"  {row['x'] / t_free:+7.3f} {row['x'] * 1e12:9.1f} {row['D'] * 1e12:9.1f} {row['e'] * 1e12:9.1f} "
              f"{(row['e'] - row['x']) * 1e12:8.1f}  {row['after'] * 1e12:9.1f}  {row['early']:5.0f}  "
              f"{str(row['injected']):8s}  {row['bad']}")
    # the plot of every point first, so that a run whose checks below fail still shows what it measured; it is
    # drawn again with the flip once that is known
    draw(corner, n, rows, t_free, None, flat)
    good = [row for row in rows if row["injected"] and not row["bad"]]
    # the injected range: the longest run of consecutive good points containing the point nearest x = 0
    flags = [row["injected"] and not row["bad"] for row in rows]
    centre = int(np.argmin([abs(row["x"]) for row in rows]))
    if not flags[centre]:
        raise mb.BenchError("the reference edge at x = 0 is not injected cleanly")
    lo = hi = centre
    while lo > 0 and flags[lo - 1]:
        lo -= 1
    while hi < len(rows) - 1 and flags[hi + 1]:
        hi += 1
    mb.emit("inj_x_min_pct", rows[lo]["x"] / t_free * 100, "earliest cleanly injected reference, share of T")
    mb.emit("inj_x_max_pct", rows[hi]["x"] / t_free * 100, "latest cleanly injected reference, share of T")
    quarter = [row for row in rows[lo:hi + 1] if abs(row["x"]) <= 0.25 * t_free + 1e-15]
    if len(quarter) >= 3:
        x = np.array([row["x"] for row in quarter])
        dd = np.array([row["D"] for row in quarter])
        slopes = np.diff(dd) / np.diff(x)
        mb.emit("dd_dx_max", float(np.max(np.abs(slopes))), "largest |dD/dx| over |x| <= T/4")
    x_flip = flip_point([row["x"] for row in good], [row["early"] for row in good])
    e_flip = float(np.interp(x_flip, [row["x"] for row in good], [row["e"] for row in good]))
    mb.emit("x_flip_ps", x_flip * 1e12, "where EARLY flips from 0 to 1")
    mb.emit("e_flip_ps", e_flip * 1e12, "injected cycle's error at the flip (its static error at lock)")
    slope_min, slope_max = phase_slopes([row["x"] for row in good], [row["e"] for row in good], x_flip)
    mb.emit("phase_slope_min", slope_min, f"least 1 - de/dx within {FLIP_SPAN * 1e12:.0f} ps of the flip")
    mb.emit("phase_slope_max", slope_max, f"greatest 1 - de/dx within {FLIP_SPAN * 1e12:.0f} ps of the flip")
    mb.emit("after3_flip_ps", worst_after(good, x_flip) * 1e12,
            f"worst of the {AFTER_CYCLES} cycles after the injected one against the free run's, within "
            f"{FLIP_SPAN * 1e12:.0f} ps of the flip")
    mb.emit("after3_range_ps", worst_after(rows[lo:hi + 1]) * 1e12,
            f"worst of the {AFTER_CYCLES} cycles after the injected one against the free run's, over the "
            "injected range")
    draw(corner, n, rows, t_free, x_flip, flat)


def draw(corner, n, rows, t_free, x_flip, flat):
    """injection.png in the run folder: D, e and EARLY over x, the injected points apart from the others; the
    quantizer's flip marked when x_flip is known (None: not found)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    x = np.array([row["x"] for row in rows]) * 1e12
    figure, axes = plt.subplots(3, 1, figsize=(6, 6.5), dpi=90, sharex=True)
    ok = np.array([row["injected"] and not row["bad"] for row in rows])
    for ax, key, label in ((axes[0], "D", "D: REF rise to\ninjected RING fall (ps)"), (axes[1], "e", "injected cycle's\nerror e (ps)")):
        y = np.array([row[key] for row in rows]) * 1e12
        ax.plot(x[ok], y[ok], "o-", ms=3, lw=1, label="injected")
        ax.plot(x[~ok], y[~ok], "x", color="C3", label="not injected or bad cycle")
        ax.set_ylabel(label)
        ax.grid(alpha=0.3)
    axes[1].plot(x, x, ":", color="0.5", lw=1, label="e = x (full phase reset)")
    axes[1].legend(fontsize=7)
    axes[2].step(x, [row["early"] for row in rows], where="mid")
    axes[2].set_ylabel("EARLY")
    axes[2].set_xlabel("x = reference rise - free-running ring rise t0 (ps)")
    if x_flip is not None:
        for ax in axes:
            ax.axvline(x_flip * 1e12, color="0.6", lw=0.8)
    source = "drawn ring (extracted)" if flat else "schematic"
    axes[0].set_title(f"Injection transfer, {source}, N = {n}, {corner.name} {corner.vdd} V {corner.temp:g} C, "
                      f"T = {t_free * 1e12:.0f} ps", fontsize=9)
    figure.tight_layout()
    figure.savefig(corner.folder / "injection.png")


if __name__ == "__main__":
    try:
        main()
    except (mb.BenchError, measure.MeasureError) as error:
        print(f"injection bench failed: {error}", file=sys.stderr)
        sys.exit(1)
