"""The lost-window case of the loop bench: the reference starts outside the select window, and the logic's window
watch must bring the window back onto it (rtl/mdll_ctrl.sv, RE_INJOFF and RE_STOP; mdll_core's HIT flop).

Run: signoff sim signoff/mdll.toml realign --corner tt --at nsel=10 [--at lost_ring=K] [--at band=B --at code=C]
(its own bench in signoff/mdll.toml; the runs recorded in docs/ were made as `loop ... --at lost=1`, when the loop
bench handed the run here; lost_ring the reference's extra move
in nominal ring periods, LOST_RING_CYCLES = 3 unless given, negative for a reference edge before the window opens;
band and code give the presets, which the loop bench's own search finds otherwise).

The same transistor deck as the loop bench's main run (benches/loop.py loop_deck: every analog block in transistors,
the drawn ring's extraction under signoff, the logic co-simulated) on the preset codes, with one change: the
reference's move after the phase probe puts the first injected reference edge LOST_RING_CYCLES (or lost_ring) nominal
ring periods later than the loop bench's quarter period after the free-running ring's edge t0, so the first windows
open and close before the reference edge (or, moved earlier, open after it), and no window holds it. The run lasts CASE_CYCLES reference cycles from the first
injection. Printed (cycles counted on the reference's rising edges at the core's buffered refi, k = 0 the first
after INJ's rise; measure.realign_figures):
  realign_lost_cycle     the first k whose edge falls in no SEL window
  realign_cycle          the k of the last edge before RUN falls (the logic's restart; not printed when the window
                         came back by itself, before the watch had read two misses in a row)
  realign_resume_cycle   the first k after the restart (after the loss when there is none) from which HOLD edges in a
                         row each fall in a SEL window
  realign_resume_after   realign_resume_cycle - realign_lost_cycle
  realign_restarts       RUN's falls after INJ's rise
  realign_resume_error_ps  the largest injected-cycle error (measure.injected_errors) over the HOLD windows from
                         the resume: whether the windows that hold the reference edge also inject it
  hit_pin_mismatches     reference edges whose HIT (the core's pin, half a reference period after the edge)
                         differs from the window-hit read from SEL and refi
and writes realign_trace.txt (one row a reference edge: k, its time, the window-hit, HIT, INJ, RUN, the state, the
DAC code). Fails when the window is not lost at the start or when it does not come back (no HOLD edges in a row in a
window by the run's end). The edges within EDGE_TAIL of the record's end are left out (their windows may be cut).
"""

from __future__ import annotations

import sys

import numpy as np

import loop
import mdllbench as mb
from mdllbench import measure

LOST_RING_CYCLES = 3       # the first injected reference edge this many nominal ring periods later than t0 + T/4
CASE_CYCLES = 36           # reference cycles from the first injection to the run's end
HOLD = 10                  # edges in a row inside a window that count as injection resumed
PROBES = ["v(ref)", "v(xcore.refi)", "v(xcore.ring)", "v(xcore.sel)", "v(ckout)", "v(inj)", "v(run)", "v(hit)",
          "v(early)", "v(st0)", "v(st1)", "v(st2)", "v(st3)", "v(d0)", "v(d1)", "v(d2)", "v(d3)", "v(d4)"]
TRACE = "realign_trace.txt"
EDGE_TAIL = 1e-9           # reference edges this close to the record's end are not read (a window may close after it)


def presets(corner, n):
    """The presets: the parameters band and code when both are given, the loop bench's search otherwise."""
    band, code = corner.params.get("band"), corner.params.get("code")
    if (band is None) != (code is None):
        raise mb.BenchError("give both band and code, or neither")
    if band is not None:
        band, code = int(float(band)), int(float(code))
        if not (0 <= band < 2 ** mb.BAND_BITS and 0 <= code <= 31):
            raise mb.BenchError(f"presets band {band}, code {code} outside the bank's bands or 0..31")
        print(f"presets given: band {band}, preset DAC code {code}")
        return band, code
    band, lock_code, code = loop.find_presets(corner, n, n * mb.F_REF)
    print(f"presets: band {band}, lock code {lock_code:.2f} (open loop, settled), preset DAC code {code}")
    return band, code


def main(corner, n):
    t_nom = 1 / (n * mb.F_REF)
    half = corner.vdd / 2
    band, code = presets(corner, n)
    shift_at, shift, t_first = loop.phase_probe(corner, n, band, code, settle_start=loop.SETTLE_START, paced=True)
    # the reference's move of the loop bench, LOST_RING_CYCLES nominal ring periods further (the move's time follows
    # its size as in loop.phase_probe: the source sits at a rail before and after it)
    e_m = t_first - shift
    rings = float(corner.params.get("lost_ring", LOST_RING_CYCLES))
    if rings == 0:
        raise mb.BenchError("lost_ring 0 does not move the reference out of the window")
    lost_shift = shift + rings * t_nom
    if abs(lost_shift) > loop.MAX_SHIFT:
        raise mb.BenchError(f"the reference's move {lost_shift * 1e12:.0f} ps exceeds {loop.MAX_SHIFT * 1e12:.0f} ps")
    lost_at = e_m + lost_shift / 2 - mb.T_REF / 4
    # (the move's centre lies mid-way in the flat half period before both the old and the new edge: loop.phase_probe)
    t_lost = e_m + lost_shift
    print(f"lost start: the first injected reference edge at {t_lost * 1e9:.4f} ns, {rings:g} ring periods "
          f"after the loop bench's ({t_first * 1e9:.4f} ns); the move at {lost_at * 1e9:.4f} ns")
    mb.emit("lost_start_phase_ps", (t_nom / 4 + rings * t_nom) * 1e12,
            "first injected reference edge minus the free-running ring edge")
    t_stop = t_lost + CASE_CYCLES * mb.T_REF
    windows_a = [(loop.ring_start(loop.SETTLE_START) - loop.PACE_MARGIN * mb.T_REF, t_stop + 1e-9)]
    deck = loop.loop_deck(corner, n, band, code, t_stop, loop.PACED_TMAX, shift_at=lost_at, shift=lost_shift,
                          probes=PROBES, data="realign.txt", settle_start=loop.SETTLE_START,
                          pacers=[loop.pacer("pace_a", loop.PACE_A / t_nom, windows_a)])
    with loop.cpu_account("realign"):
        mb.run_ngspice(deck, corner.folder, "realign", minutes=mb.DECK_MINUTES)
    wave = measure.read_wrdata(corner.folder / "realign.txt", PROBES)
    time = wave["time"]
    print(f"realign: {len(time)} time points")
    figures(corner, n, wave, t_nom, half, t_stop)


def figures(corner, n, wave, t_nom, half, t_stop):
    time = wave["time"]
    refs = measure.crossings(time, wave["v(xcore.refi)"], half, "rise")
    refs = refs[refs <= time[-1] - EDGE_TAIL]
    sel = measure.high_windows(time, wave["v(xcore.sel)"], half)
    inj = measure.crossings(time, wave["v(inj)"], half, "rise")
    run_falls = measure.crossings(time, wave["v(run)"], half, "fall")
    if len(inj) == 0:
        raise mb.BenchError("INJ never rose")
    t_from = float(refs[refs > inj[0]][0])
    got = measure.realign_figures(refs, sel, run_falls, t_from, hold=HOLD)
    edges = refs[refs >= t_from]
    hits = got["hits"]
    # the HIT pin half a reference period after each edge (it holds the sample for the whole period)
    hit_pin = np.interp(edges + mb.T_REF / 2, time, wave["v(hit)"]) > half
    full = edges + mb.T_REF / 2 <= time[-1]
    mismatches = int(np.sum(hit_pin[full] != hits[full]))
    state = sum((np.interp(edges + mb.T_REF / 2, time, wave[f"v(st{i})"]) > half).astype(int) << i for i in range(4))
    dac = sum((np.interp(edges + mb.T_REF / 2, time, wave[f"v(d{i})"]) > half).astype(int) << i for i in range(5))
    levels = {name: np.interp(edges + mb.T_REF / 2, time, wave[f"v({name})"]) > half for name in ("inj", "run")}
    rows = ["# k t_ref_ns window_hit HIT INJ RUN state dac (levels half a reference period after the edge)"]
    for k, t in enumerate(edges):
        rows.append(f"{k} {t * 1e9:.4f} {int(hits[k])} {int(hit_pin[k])} {int(levels['inj'][k])} "
                    f"{int(levels['run'][k])} {int(state[k])} {int(dac[k])}")
    (corner.folder / TRACE).write_text("\n".join(rows) + "\n")
    print(f"window-hit per reference edge from k = 0 ({t_from * 1e9:.4f} ns): "
          + "".join("1" if h else "0" for h in hits))
    mb.emit("hit_pin_mismatches", mismatches, "reference edges whose HIT pin differs from the window-hit read from SEL")
    mb.emit("realign_restarts", got["restarts"], "RUN's falls after INJ's rise")
    if got["lost_cycle"] is None:
        raise mb.BenchError("the window held every reference edge: the case did not start lost")
    mb.emit("realign_lost_cycle", got["lost_cycle"], "first reference edge in no SEL window (k from INJ's rise)")
    if got["realign_cycle"] is None:
        print("no restart: the window came back onto the reference before the watch read two misses in a row")
    else:
        mb.emit("realign_cycle", got["realign_cycle"], "last reference edge before RUN falls")
        falls = run_falls[run_falls > edges[got["lost_cycle"]]]
        rises = measure.crossings(time, wave["v(run)"], half, "rise")
        rises = rises[rises > falls[0]]
        if len(rises):
            mb.emit("realign_run_low_ns", (rises[0] - falls[0]) * 1e9, "RUN low in the restart")
    if got["resume_cycle"] is None:
        raise mb.BenchError(f"the window did not come back: no {HOLD} reference edges in a row inside a SEL window "
                            "after the loss (and the restart, if any)")
    k = got["resume_cycle"]
    mb.emit("realign_resume_cycle", k, f"first reference edge after the restart from which {HOLD} in a row fall in "
            "a SEL window")
    mb.emit("realign_resume_after", k - got["lost_cycle"], "reference cycles from the loss to the resume")
    ring_rises = measure.crossings(time, wave["v(xcore.ring)"], half, "rise")
    out_rises = measure.crossings(time, wave["v(ckout)"], half, "rise")
    held = [w for w in sel if edges[k] - mb.T_REF / 2 < w[1] and w[0] < edges[k + HOLD - 1] + 1e-12]
    errors = measure.injected_errors(out_rises, ring_rises, held, t_nom)
    finite = [abs(e) for _, e in errors if np.isfinite(e)]
    if finite:
        mb.emit("realign_resume_error_ps", max(finite) * 1e12, f"largest injected-cycle error over the {HOLD} windows "
                "from the resume")
        print("injected-cycle errors from the resume (ps): " + " ".join(f"{e * 1e12:+.1f}" for _, e in errors))
    least, _ = measure.steps_per_cycle(time, ring_rises, t_from - mb.T_REF / 2, time[-1])
    mb.emit("realign_steps_per_cycle_min", least, "time points a ring cycle, least, from the first injection")
    if least < loop.STEP_RULE:
        raise mb.BenchError(f"{least} time points in a ring cycle, fewer than {loop.STEP_RULE}")


if __name__ == "__main__":
    try:
        corner = mb.Corner.from_environment()
        main(corner, loop.nsel_from_environment(corner))
    except (mb.BenchError, measure.MeasureError) as error:
        print(f"realign bench failed: {error}", file=sys.stderr)
        sys.exit(1)
