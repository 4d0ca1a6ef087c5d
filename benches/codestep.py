"""Code-step bench: the delay from a DAC code step at a reference edge to the ring's period, open loop.

The whole analog core in transistors (circuits/mdll_core.sp and the six leaf cells) at this corner, open loop, as
the injection bench builds it: static logic levels through kit buffers, injection off (INJ low), N = nsel, the
band the presets give for N x 100 MHz (loop.find_presets: the band nearest the target and its lock code), the
ring started from its stopped phase (RUN rises at 1 ns) on an operating point at the step's first code. The DAC
code bits D4..D0 come from sources through kit buffers (the logic's output cells) that switch together
STEP_AFTER_REF after one reference edge (a register's clock-to-output), so the code changes at that edge as the
logic's output register changes it; the reference stops after that edge and the falling edge that follows it
(reference_until: a REF edge perturbs the ring's period it falls in, which beats against the ten-cycle mean). One
deck per step, each from its own operating point:
  up          the lock code c to c + 1         down        c + 1 to c
  carry_up    15 to 16 (every bit changes)     carry_down  16 to 15
(a step that repeats another is run once; when c is 15 the plain steps are 14 to 15 and back). For each start code
the same deck also runs with no step (a "still" run): every series measured is the stepped run's less the still
run's, which takes out the ring's own start-up drift (its period still settles by about 1 ps some 50 ns after RUN,
an eighth of a step) and is zero before the step. Each step prints the ring's period cycle by cycle from the step's
reference edge (with the still run's and the difference), the per-reference-cycle mean, and, measured from that
edge (step_figures, on the differences):
  first    the first effect: where the ring's period (a centred mean over N ring cycles, one counter cycle) leaves
           its value before the step by FIRST_SHARE of the step, either way (ns and reference cycles)
  ring63   where that mean period has made 63 % of its step (ns and reference cycles)
  vctrl63  where VCTRL (a centred mean over one ring period) has made 63 % of its step: the DAC filter's share
  na63     the same for the generator's V-to-I diode node na (circuits/mdll_ring.sp): the R_L into na's pole
  gen      ring63 - vctrl63: the current generator's share (R_L into na and its copies, VCP1, the starve mirrors)
  dips     the largest move of VCTRL (mV) and of the mean period (ps) the wrong way (against the step's sign)
           before the 63 % point: the 15/16 carry's glitch through the switch tree
Figures (design figures; no locked row names them): codestep_STEP_first_ns, _first_cycles, _ring63_ns,
_ring63_cycles, _vctrl63_ns, _vctrl_first_ns, _na63_ns, _vcp163_ns, _gen_ns, _vctrl_dip_mv, _period_dip_ps,
_period_step_ps for each step, and
codestep_ring63_cycles_max, the slowest step's code-to-63 % in reference cycles.
Run: signoff sim signoff/mdll.toml codestep --corner tt --at nsel=10 (make codestep CORNER=tt);
CODESTEP_PRESET=band,code skips the preset search (the code is the up step's first code).
"""

from __future__ import annotations

import math
import os
import sys

import numpy as np

import mdllbench as mb
from mdllbench import measure
import loop

RUN_AT = 1e-9               # RUN rises here (the ring starts from its stopped phase)
REF_DELAY = 2e-9            # the reference source's first fall (REF's first rise follows it)
STEP_EDGE = 5               # the step comes after the reference source's STEP_EDGE-th fall (at 52 ns)
STEP_AFTER_REF = 0.2e-9     # the code sources switch this long after the reference source's fall
SOURCE_EDGE = 50e-12        # the code sources' edges, before the kit buffers
BASE_FROM = 22e-9           # the period before the step: from here to the step's edge
AFTER = 350e-9              # the run goes on this long after the step's edge
FINAL_SPAN = 100e-9         # the levels after the step: the run's last FINAL_SPAN (two thirds of the 150 ns beat
                            # between the ring's ten cycles and REF, whose edge moves single periods by a few ps)
PRINT_SPAN = 200e-9         # the periods printed cycle by cycle, from the step's edge
FIRST_SHARE = 0.05          # the first effect: the move that exceeds this share of the step
SETTLED_SHARE = 1 - math.exp(-1)   # 63 %
T_MAX_FRACTION = 53         # time step: at most T/53 at the target frequency (not a divisor of the
                            # reference period: at T/50 = 20 ps the solver's time and a reference edge's breakpoint
                            # met 1e-23 s apart and the step collapsed, "timestep too small" at tt)
CARRY = (15, 16)


def probes():
    return ["v(ref)", "v(xcore.ring)", "v(xcore.vctrl)", "v(xcore.xring.na)", "v(xcore.xring.vcp1)",
            "v(xcore.xdac.tout)", "v(d4)", "v(d0)"]


def steps_for(code):
    """The steps, as (name, from code, to code): up and down by one at the lock code, then the 15/16 carry both
    ways; a step that repeats an earlier one is left out, and a lock code whose up step would be the carry takes
    the plain steps one code lower. code must leave room for code + 1."""
    if not 0 <= code <= 30:
        raise mb.BenchError(f"the up step's first code must be 0..30, not {code}")
    if (code, code + 1) == CARRY:
        code -= 1           # the plain step one code below the carry, which is measured on its own
    out, seen = [], set()
    for name, a, b in (("up", code, code + 1), ("down", code + 1, code), ("carry_up", *CARRY),
                       ("carry_down", *CARRY[::-1])):
        if (a, b) not in seen:
            out.append((name, a, b))
            seen.add((a, b))
    return out


def deck(corner, n, band, code_from, code_to, t_switch, t_stop, t_max, data):
    vdd = corner.vdd
    n0, n1 = mb.bits(n - 8, 2)
    lv = dict.fromkeys(mb.CORE_INPUTS, 0) | {"en": 1, "rstb": 1, "run": 1, "n0": n0, "n1": n1}
    lv |= {f"b{i}": bit for i, bit in enumerate(mb.bits(band, mb.BAND_BITS))}
    lines = mb.deck_head(corner, f"code step {code_from} -> {code_to}, band {band}, N = {n}") + mb.supplies(vdd)
    lines += reference_until(vdd, REF_DELAY, STEP_EDGE)
    lines += [line for line in mb.static_inputs(vdd, lv) if not line.startswith(("v_run ", "v_rstb ", "v_d", "xbuf_d"))]
    # the counter is held in reset over the operating point and released before RUN rises
    lines.append(f"v_rstb rstb_l 0 pulse(0 {vdd} {RUN_AT / 2:.3e} 50p 50p 1 2)")
    lines.append(f"v_run run_l 0 pulse(0 {vdd} {RUN_AT:.3e} 50p 50p 1 2)")
    for i, (a, b) in enumerate(zip(mb.bits(code_from, 5), mb.bits(code_to, 5))):
        if a == b:          # a bit the step leaves: a DC level
            lines.append(f"v_d{i} d{i}_l 0 {vdd * a}")
        else:
            lines.append(f"v_d{i} d{i}_l 0 pwl(0 {vdd * a} {t_switch:.6e} {vdd * a} {t_switch + SOURCE_EDGE:.6e} "
                         f"{vdd * b})")
        lines.append(f"xbuf_d{i} d{i}_l 0 0 vdd vdd d{i} sky130_fd_sc_hd__buf_2")
    lines += mb.core_instance() + mb.logic_loads() + mb.serializer_load()
    control = [".control", "set num_threads=1", mb.OP_CONTROL, "set wr_singlescale", "set wr_vecnames",
               "save " + " ".join(probes()), f"tran 5p {t_stop:.6e} 0 {t_max:.3e}",
               f"wrdata {data} {' '.join(probes())}", "quit", ".endc"]
    return lines + control


def reference_until(vdd, delay, edges):
    """The reference as mdllbench.reference builds it (a source with real edges behind 50 ohm, squared by a kit
    inverter), its source falling (REF rising) at delay + k T_REF for k = 0..edges, then held high from the rise
    after the last fall: REF's last edges are the step's rising edge and the falling edge half a period after it.
    A REF edge moves the ring period it falls in by a few ps (through the mux's REF input and the quantizer's
    clock), and as the ring's ten cycles beat against the reference (some 150 ns at 1 GHz) the mean period wanders
    by +-0.3 ps, 5 % of a step: with no REF edge after the step both runs' periods are clean."""
    high = mb.T_REF / 2 - mb.REF_EDGE
    points = [(0.0, vdd)]
    for k in range(edges + 1):
        t = delay + k * mb.T_REF
        points += [(t, vdd), (t + mb.REF_EDGE, 0.0), (t + mb.REF_EDGE + high, 0.0), (t + 2 * mb.REF_EDGE + high, vdd)]
    pwl = " ".join(f"{t:.6e} {v:g}" for t, v in points)
    return [f"vrefsrc refsrc 0 pwl({pwl})", f"rrefsrc refsrc refin {mb.REF_SOURCE_OHM}",
            "xrefinv refin 0 0 vddb vddb ref sky130_fd_sc_hd__inv_2"]


# ---------------------------------------------------------------- measurements (tests/test_codestep.py)

def centred_mean(times, values, count):
    """The centred running mean of `count` consecutive values, placed at the mean of their times."""
    times, values = np.asarray(times, float), np.asarray(values, float)
    if count < 1 or len(values) < count or times.shape != values.shape:
        raise measure.MeasureError(f"a running mean of {count} needs at least {count} samples and equal lengths")
    kernel = np.ones(count) / count
    return np.convolve(times, kernel, "valid"), np.convolve(values, kernel, "valid")


def ring_periods(time, ring, half):
    """The ring's periods: (the time each starts, its midpoint, its length) from RING's rising edges."""
    rises = measure.crossings(time, ring, half, "rise")
    if len(rises) < 3:
        raise measure.MeasureError("fewer than three ring rising edges")
    return rises[:-1], 0.5 * (rises[:-1] + rises[1:]), np.diff(rises)


def level(times, values, t_from, t_to):
    """The mean of values whose times lie in [t_from, t_to); fails with none there."""
    times, values = np.asarray(times, float), np.asarray(values, float)
    inside = (times >= t_from) & (times < t_to)
    if not np.any(inside):
        raise measure.MeasureError(f"no sample between {t_from * 1e9:.2f} and {t_to * 1e9:.2f} ns")
    return float(np.mean(values[inside]))


def step_figures(times, values, t_step, base, final):
    """A step response measured from t_step: {first, settled, dip, dip_at} for a series (times, values) that goes
    from `base` (before t_step) to `final`.
      first    the first time after t_step that |value - base| exceeds FIRST_SHARE |final - base|, either way,
               interpolated between samples
      settled  the first time after t_step that the value has made SETTLED_SHARE of the step (interpolated)
      dip      the largest move against the step's sign between t_step and `settled` (0 when there is none; a
               positive number in the values' unit), at dip_at (None with no dip)
    Times are absolute. Fails when the step is zero or never reaches the share."""
    times, values = np.asarray(times, float), np.asarray(values, float)
    step = final - base
    if not np.isfinite(step) or step == 0:
        raise measure.MeasureError("the step is zero: nothing to measure")
    sign = 1.0 if step > 0 else -1.0
    after = times >= t_step
    t, moved = times[after], sign * (values[after] - base) / abs(step)    # in shares of the step, toward it
    if len(t) < 2:
        raise measure.MeasureError("fewer than two samples after the step")

    def first_time(mask, threshold, series):
        index = np.nonzero(mask)[0]
        if len(index) == 0:
            return None
        k = int(index[0])
        if k == 0:
            return float(t[0])
        a, b = series[k - 1], series[k]
        return float(t[k - 1] + (threshold - a) / (b - a) * (t[k] - t[k - 1])) if b != a else float(t[k])

    settled = first_time(moved >= SETTLED_SHARE, SETTLED_SHARE, moved)
    if settled is None:
        raise measure.MeasureError(f"the response never makes {SETTLED_SHARE:.0%} of its step")
    away = np.abs(moved)
    first = first_time(away > FIRST_SHARE, FIRST_SHARE, away)
    before = t <= settled
    worst = int(np.argmin(moved[before]))
    dip = max(0.0, -float(moved[before][worst])) * abs(step)
    return {"first": first, "settled": settled, "dip": dip, "dip_at": float(t[before][worst]) if dip > 0 else None}


def reference_means(starts, periods, t_step, t_ref, count):
    """The mean ring period in each of `count` reference cycles from t_step (the periods that start in
    [t_step + j t_ref, t_step + (j + 1) t_ref)); NaN where none starts."""
    starts, periods = np.asarray(starts, float), np.asarray(periods, float)
    out = []
    for j in range(count):
        inside = (starts >= t_step + j * t_ref) & (starts < t_step + (j + 1) * t_ref)
        out.append(float(np.mean(periods[inside])) if np.any(inside) else math.nan)
    return out


def measure_step(wave, still, half, n, t_step, t_end):
    """Every figure of one step from its waveforms (probes()) and those of the same deck with no step (`still`: the
    same start code throughout, from the same operating point): each series is the stepped run's less the still
    run's, so the ring's own start-up drift (its period still settles by about 1 ps 50 ns after RUN) and whatever
    else both runs share drop out, and before the step the difference is zero to the solver's precision. Returns
    the step figures (step_figures, seconds absolute) of the period (a centred mean over n ring cycles, one counter
    cycle: the counter's 5-and-5 pattern moves single periods by some 7 ps) and of VCTRL, na and VCP1 (centred
    means over one ring period), with the levels: p0 the still run's period at the step, p1 = p0 plus the
    difference's mean over the run's last FINAL_SPAN, and each node's v0, v1 likewise."""
    time = wave["time"]
    starts, mids, periods = ring_periods(time, wave["v(xcore.ring)"], half)
    s_starts, s_mids, s_periods = ring_periods(still["time"], still["v(xcore.ring)"], half)
    pt, pv = centred_mean(mids, periods, n)
    st, sv = centred_mean(s_mids, s_periods, n)
    if st[0] > BASE_FROM or st[-1] < t_end - FINAL_SPAN:
        raise measure.MeasureError("the run with no step does not span the step's record")
    diff = pv - np.interp(pt, st, sv)
    t_base, t_final = (BASE_FROM, t_step), (t_end - FINAL_SPAN, t_end)
    p0 = float(np.interp(t_step, st, sv))
    d0, d1 = level(pt, diff, *t_base), level(pt, diff, *t_final)
    ring = step_figures(pt, diff, t_step, d0, d1)
    out = {"p0": p0, "p1": p0 + d1 - d0, "base_error": d0, "ring": ring, "starts": starts, "periods": periods,
           "still_periods": s_periods}
    # the nodes on a uniform grid (the solver's steps are not), each a centred mean over one ring period
    grid = np.arange(BASE_FROM - 5e-9, t_end, 10e-12)
    span = max(1, int(round(p0 / 10e-12)))
    for key, probe in (("vctrl", "v(xcore.vctrl)"), ("na", "v(xcore.xring.na)"), ("vcp1", "v(xcore.xring.vcp1)")):
        gt, gv = centred_mean(grid, np.interp(grid, time, wave[probe]) - np.interp(grid, still["time"], still[probe]),
                              span)
        v0 = float(np.interp(t_step, still["time"], still[probe]))
        e0, e1 = level(gt, gv, *t_base), level(gt, gv, *t_final)
        out[key] = step_figures(gt, gv, t_step, e0, e1) | {"v0": v0, "v1": v0 + e1 - e0}
    return out


def reference_edge(wave, half, near):
    """REF's rising edge (at the core's REF pin) nearest `near`."""
    refs = measure.crossings(wave["time"], wave["v(ref)"], half, "rise")
    if len(refs) == 0:
        raise measure.MeasureError("no reference rising edge")
    return float(refs[np.argmin(np.abs(refs - near))])


def main():
    corner = mb.Corner.from_environment()
    n = loop.nsel_from_environment(corner)
    target = n * mb.F_REF
    half = corner.vdd / 2
    print(f"netlist: {corner.netlist} (mdll_ring " + ("the drawn ring's flat extraction"
          if mb.ring_flat(corner.netlist) else "the schematic") + ")")
    if "CODESTEP_PRESET" in os.environ:
        band, code = (int(word) for word in os.environ["CODESTEP_PRESET"].split(","))
        print(f"presets given: band {band}, code {code}")
    else:
        band, lock_code, code = loop.find_presets(corner, n, target)
        code = min(30, int(math.floor(lock_code)))
        print(f"presets: band {band}, lock code {lock_code:.2f}: the up step from code {code}")
    t_max = 1 / target / T_MAX_FRACTION
    source_fall = REF_DELAY + STEP_EDGE * mb.T_REF
    t_switch = source_fall + STEP_AFTER_REF
    t_stop = source_fall + AFTER
    worst = 0.0
    stills = {}
    for name, a, b in steps_for(code):
        if a not in stills:         # the same deck with no step, once for each start code
            data = f"still_c{a}.txt"
            mb.run_ngspice(deck(corner, n, band, a, a, t_switch, t_stop, t_max, data), corner.folder, f"still_c{a}",
                           minutes=30)
            stills[a] = measure.read_wrdata(corner.folder / data, probes())
        data = f"step_{name}.txt"
        mb.run_ngspice(deck(corner, n, band, a, b, t_switch, t_stop, t_max, data), corner.folder, f"step_{name}",
                       minutes=30)
        wave = measure.read_wrdata(corner.folder / data, probes())
        t_step = reference_edge(wave, half, source_fall)
        r = measure_step(wave, stills[a], half, n, t_step, t_stop)
        print(f"--- step {name}: code {a} -> {b}, band {band}, N = {n}; the step's REF edge at {t_step * 1e9:.4f} ns "
              f"(the code sources switch {(t_switch - t_step) * 1e12:.0f} ps after it); period {r['p0'] * 1e12:.2f} "
              f"-> {r['p1'] * 1e12:.2f} ps ({1e-6 / r['p0']:.2f} -> {1e-6 / r['p1']:.2f} MHz), VCTRL "
              f"{r['vctrl']['v0'] * 1e3:.1f} -> {r['vctrl']['v1'] * 1e3:.1f} mV; against the run with no step "
              f"(code {a}), the mean period's difference before the step {r['base_error'] * 1e15:.1f} fs")
        print("  cycle  start-from-edge(ns)  period(ps)  no-step(ps)  difference(ps)")
        for k, (s0, p) in enumerate(zip(r["starts"], r["periods"])):
            if t_step - 5e-9 <= s0 <= t_step + PRINT_SPAN and k < len(r["still_periods"]):
                q = r["still_periods"][k]
                print(f"  {k:5d}  {(s0 - t_step) * 1e9:10.3f}  {p * 1e12:10.2f}  {q * 1e12:10.2f}  {(p - q) * 1e12:+8.2f}")
        means = reference_means(r["starts"], r["periods"], t_step, mb.T_REF, int(PRINT_SPAN / mb.T_REF))
        print("  mean period in each reference cycle from the edge (ps): " + " ".join(f"{m * 1e12:.2f}" for m in means))
        fig = {"first": r["ring"]["first"], "ring63": r["ring"]["settled"], "vctrl63": r["vctrl"]["settled"],
               "na63": r["na"]["settled"], "vcp163": r["vcp1"]["settled"]}
        for key, value in fig.items():
            ns = (value - t_step) * 1e9
            mb.emit(f"codestep_{name}_{key}_ns", ns, "from the step's REF edge")
            if key in ("first", "ring63"):
                mb.emit(f"codestep_{name}_{key}_cycles", ns * 1e-9 / mb.T_REF, "reference cycles")
        mb.emit(f"codestep_{name}_vctrl_first_ns", (r["vctrl"]["first"] - t_step) * 1e9, "VCTRL's first effect")
        mb.emit(f"codestep_{name}_gen_ns", (fig["ring63"] - fig["vctrl63"]) * 1e9,
                "ring63 - vctrl63: the generator's share")
        mb.emit(f"codestep_{name}_vctrl_dip_mv", r["vctrl"]["dip"] * 1e3,
                "VCTRL's largest move the wrong way before its 63 %"
                + (f", at {(r['vctrl']['dip_at'] - t_step) * 1e9:.2f} ns" if r["vctrl"]["dip_at"] else ""))
        mb.emit(f"codestep_{name}_period_dip_ps", r["ring"]["dip"] * 1e12,
                "the mean period's largest move the wrong way before its 63 %"
                + (f", at {(r['ring']['dip_at'] - t_step) * 1e9:.2f} ns" if r["ring"]["dip_at"] else ""))
        mb.emit(f"codestep_{name}_period_step_ps", (r["p1"] - r["p0"]) * 1e12, "the period's step")
        worst = max(worst, (fig["ring63"] - t_step) / mb.T_REF)
    mb.emit("codestep_ring63_cycles_max", worst, "the slowest step's code-to-63 %, reference cycles")


if __name__ == "__main__":
    try:
        main()
    except (mb.BenchError, measure.MeasureError) as error:
        print(f"codestep bench failed: {error}", file=sys.stderr)
        sys.exit(1)
