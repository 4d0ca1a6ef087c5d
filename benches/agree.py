"""Agreement bench (locked row model_agreement): the model's step response against the transistors'.

A command bench (signoff runs it once a corner, in its own run folder). N = 10. Everything is simulated
here, in this run, at this corner; nothing is read from another bench or cached:

1. The transistors first: the loop bench's presets (benches/loop.py find_presets: its open-loop runs of the
   core at this corner and its rule, the band whose lock code lies nearest mid-scale, the DAC code
   PRESET_OFFSET LSB above it), its phase probe and its closed-loop deck (every analog block in transistors,
   the logic co-simulated through d_cosim) from the preset codes, the first injected reference edge a quarter
   ring period after the ring's edge: the same start as the loop bench's at N = 10. The logic's kick input
   (din[23] of rtl/mdll_wrap.v) rises, a smooth tanh step, KICK_AFTER reference cycles after the first
   injection. The loop can count as locked before the kick only if the injected cycle's error stays within
   15 ps over the BEFORE cycles up to it, so the run pauses (mdllbench.run_ngspice_with_checkpoint) after the
   first of those cycles and after each following reference edge, and stops at the first of them outside
   15 ps (kick_check_decision); while every one is inside it goes on to its pause a quarter period after the
   kicked cycle opens, where the record so far is judged by lock_before_kick, as before. If the loop did not
   lock before the kick there is no settling to compare, and the bench ends there, the row unmeasured (the
   model's side is not run: its own figures come from the model bench); if it did, the run goes on for
   SETTLE_SPAN cycles after the kick, with 2 and 3 beside it.
   Time steps, as the loop bench's (benches/loop.py): the probe and the closed-loop deck have the largest step
   loop.PACED_TMAX and loop's pacer A (a bench-side numerical device, not part of the IP) wherever the ring runs,
   from PACE_MARGIN reference cycles before RUN rises to the run's end; the reset's preamble, with the ring
   stopped, takes the largest step. The bench prints, from the runs' own time points, probe_steps_per_cycle_min
   (from RUN's rise in the probe) and steps_per_cycle_min (from the first injection to where the closed loop
   ends), and fails below STEP_RULE (50); "cpu probe" and "cpu agree" give each deck's CPU seconds.
2. The model's parameters: the model bench's block simulations (benches/modelbench.py extract: the ring's
   tuning, the DAC's levels and filter, the ring's start, the bias, the quantizer) at this corner, in this
   run folder, modelbench.BLOCK_JOBS at a time.
3. The model (model/): the plant closed by the logic's RTL itself (rtl/mdll_ctrl.sv on Icarus through
   cocotb, model/rtl_loop.py) on this run's parameter file, in the logic's manual mode on the transistors'
   preset band and code (model/loop.py kick_case), the kick input raised a quarter period after the REF
   edge that opens slot MODEL_KICK_SLOT - 1 (the model locks from its own start; the kick comes long after).
Each ngspice runs on one thread, and the parallelism changes only the wall time: every deck is simulated
alone, to the same result.

The kick (rtl/mdll_ctrl.sv, which both the transistor run and the model run): for the one REF cycle that starts at the
second REF rising edge at which the kick input is high, while the loop is closed, the DAC code is the
delta-sigma's code plus KICK = 4 LSB (saturating at 31); the integrator does not see it. The extra charge on
the DAC's RC filter speeds the ring for some filter time constants: a step in the phase that the ring
gathers over its N-1 free-running cycles, which the quantizer sees and the injected cycle carries.

Settling time (scripts/measure.py step_settle): t_kick is the opening REF edge of the kicked cycle (found
in the transistor run from the reference's edges and checked on the DAC's pins). The injected cycle's
period error e_k is read at every SEL window (measure.injected_errors, the loop bench's own), each window
numbered by its nearest REF edge; the baseline is the mean over the 10 cycles up to t_kick, the response
d_k = e_k - baseline, its peak p. The settling time is the time from t_kick until |d| first falls to 1/e
of |p| after the peak, linearly interpolated between reference cycles, in reference periods; the response
counts as settled when at least 10 cycles follow and |d| stays below |p| / 2 over the record's last 10.
This, not the locked rows' 15 ps criterion, is the row's figure: the kick's peak is some tens of ps, and
the delta-sigma's LSB toggling alone moves the injected cycle by up to some 19 ps in lock (docs/model.md),
so a 15 ps band is as wide as the response itself and counts whole cycles of the dither; the 1/e time is
set by the loop's dynamics (the filter's pole, the ring's gain, the injection). The 15 ps figure
(measure.lock_cycles from t_kick) is printed beside it under another name when it is met.

Printed:
  steps_per_cycle_min, probe_steps_per_cycle_min   the least time points in a ring cycle (closed loop, probe)
  settle_model_cycles   the model's settling time, reference periods
  settle_tran_cycles    the transistors' settling time, reference periods
  step_err_pct          100 |model - transistors| / transistors
  peak_model_ps, peak_tran_ps, settle15_model_cycles, settle15_tran_cycles, kick_code_step (the DAC code
  of the kicked cycle minus the cycle before it, at the core's pins), lock_before_kick_cycles
If the transistor loop does not lock before the kick (the run then stops at its pause, and the model's side is
not run), or its response does
not settle within the run (or shows no step), settle_tran_cycles and step_err_pct are not printed and the log
says why: the row then fails as unmeasured. The figures come from the model and from the schematic.
Run: signoff sim signoff/mdll.toml agree --corner tt
"""

from __future__ import annotations

import math
import os
import sys
import threading
import time
from pathlib import Path

import numpy as np

import loop as tloop
import mdllbench as mb
import modelbench
from mdllbench import measure

sys.path.insert(0, str(mb.ROOT))

from model import fit, loop as mloop, params as mparams  # noqa: E402

N = 10
KICK = 4                    # rtl/mdll_ctrl.sv's parameter KICK (KICK.amount at reset): LSB added for one cycle
KICK_AFTER = 55             # reference cycles from the first injection to the kick input's rise (transistors);
                            # the specification's lock limit is 50 cycles
SETTLE_SPAN = 30            # reference cycles the transistor run goes on after the kick
CHECK_AFTER = 2.25          # the transistor run pauses KICK_AFTER + CHECK_AFTER cycles after the first injection,
                            # a quarter period after the kicked cycle's opening REF edge (the second after the kick
                            # input rises), and goes on only if the loop locked before the kick
BIAS_SETTLE = 2             # the logic's bias-settle strap: the deck starts from an operating point with the
                            # bias settled, and this run has no standby (the loop bench's 20 covers its wake)
MODEL_KICK_SLOT = 600       # the model's kick input rises before this reference slot (6 us)
MODEL_AFTER = 60            # slots the model runs after it
BEFORE = 10                 # cycles of the baseline before the kick
SETTLED = 10                # cycles that must follow the 1/e crossing
TOLERANCE = 15e-12          # the locked rows' tolerance, for the 15 ps figure
KICKED = KICK_AFTER + 2     # the kicked cycle's opening REF edge, counted from the first injection (edge 0): the
                            # second REF rising edge after the kick input's rise a quarter period after edge KICK_AFTER
PAUSE_AFTER_EDGE = 3e-9     # the early checkpoints, this long after a REF edge: its injected cycle is complete
STEP_RULE = tloop.STEP_RULE  # time points a ring cycle, at least, where a phase or period is read (50)
PROBES = ["v(ref)", "v(xcore.ring)", "v(xcore.sel)", "v(ckout)", "v(xcore.vctrl)", "v(kick)",
          "v(d0)", "v(d1)", "v(d2)", "v(d3)", "v(d4)", "v(run)"]


def kick_edge(ref_rises, t_pin):
    """The opening REF edge of the kicked cycle: the second REF rising edge after the kick input rises
    (the logic's two-flop synchroniser). Raises when the record holds no such edge."""
    later = np.asarray(ref_rises, float)
    later = later[later > t_pin]
    if len(later) < 2:
        raise measure.MeasureError("the record ends before the kicked cycle")
    return float(later[1])


def code_at(time, code_trace, when):
    """The DAC code at the core's pins at `when` (the sample before it)."""
    index = int(np.searchsorted(time, when)) - 1
    if index < 0 or when > time[-1]:
        raise measure.MeasureError(f"{when:.4g} s lies outside the record")
    return int(code_trace[index])


def response(errors, t_kick, label):
    """The settling figures of one record: (1/e cycles, peak, baseline, 15 ps cycles or None)."""
    cycles, peak, baseline = measure.step_settle(errors, t_kick, mb.T_REF, BEFORE, SETTLED)
    after = [(when, error) for when, error in errors if when >= t_kick]
    within = measure.lock_cycles(after, TOLERANCE, mb.T_REF, t_start=t_kick, settled=SETTLED)
    print(f"{label}: baseline {baseline * 1e12:+.2f} ps, peak {peak * 1e12:+.2f} ps, 1/e settling "
          f"{cycles:.2f} cycles, back within 15 ps " + ("never for good" if within is None else f"after {within} cycles"))
    return cycles, peak, baseline, within


# ---------------------------------------------------------------- the transistors

def transistors(corner, band, code, on_locked=None):
    """The transistor run: the paced phase probe, then the paced closed loop with its checkpoints
    (kick_check_decision). When the loop cannot count as locked before the kick there is no settling to
    compare, and the run stops at the checkpoint that shows it (the record so far is read and the reason kept);
    when it is locked, on_locked() is called (the model's side starts beside) and the run goes on to SETTLE_SPAN
    cycles after the kick. Prints the closed loop's time points, steps_per_cycle_min and its CPU seconds."""
    t_nom = 1 / (N * mb.F_REF)
    half = corner.vdd / 2
    # paced as the loop bench's probe (pacer A from PACE_MARGIN cycles before RUN rises, the largest step
    # PACED_TMAX): it prints probe_steps_per_cycle_min and fails below the rule itself
    shift_at, shift, t_first = tloop.phase_probe(corner, N, band, code, settle=BIAS_SETTLE, paced=True)
    t_pin = t_first + (KICK_AFTER + 0.25) * mb.T_REF       # a quarter period after a REF rising edge
    t_check = t_first + (KICK_AFTER + CHECK_AFTER) * mb.T_REF
    t_stop = t_first + (KICK_AFTER + 2 + SETTLE_SPAN) * mb.T_REF
    windows = pacer_windows(t_stop)
    deck = tloop.loop_deck(corner, N, band, code, t_stop, tloop.PACED_TMAX, shift_at=shift_at, shift=shift,
                           probes=PROBES, data="agree.txt", kick_at=t_pin, settle=BIAS_SETTLE,
                           pacers=[tloop.pacer("pace_a", tloop.PACE_A / t_nom, windows)])
    seen = {}

    def locked_before_kick(part):
        # the decision at t_check, as it always was: the whole record up to a quarter period after the kicked
        # cycle opened
        seen["tran"] = read_transistors(corner, t_first, part, code_step=False)
        try:
            seen["locked_at"] = lock_before_kick(seen["tran"])
        except measure.MeasureError as error:
            seen["error"] = error
            return False
        if on_locked is not None:
            on_locked()
        return True

    def stopped_early(part, miss):
        k, _, error = miss
        seen["tran"] = read_record(corner, t_first, part) | {"stopped_cycle": k}
        seen["tran"]["t_kick"] = expected_kick_edge(seen["tran"]["ref_rises"], t_pin)
        seen["error"] = measure.MeasureError(
            f"the transistor loop is not locked before the kick (the injected cycle's error at cycle {k} from the "
            f"first injection, one of the {BEFORE} up to the kick, is {error * 1e12:+.1f} ps, outside 15 ps)")

    decide, pauses = kick_check_decision(corner, t_first, t_check, locked_before_kick, stopped_early)
    start = time.monotonic()
    with DeckCpu("agree.sp") as cpu:
        decide = cpu.sampling(decide)
        go_on = mb.run_ngspice_with_checkpoint(deck, corner.folder, "agree", pauses[0], "agree_before_kick.txt",
                                               decide, minutes=40)
    print(f"cpu agree: {cpu.seconds:.1f} s", flush=True)
    if go_on:
        why = ""
    elif "stopped_cycle" in seen["tran"]:
        k = seen["tran"]["stopped_cycle"]
        why = f", stopped at cycle {k} ({KICKED - k} reference cycles before the kicked cycle opens): {seen['error']}"
    else:
        why = f", stopped {CHECK_AFTER - 2:g} cycles after the kicked cycle opened: {seen['error']}"
    print(f"transistor closed loop: {time.monotonic() - start:.0f} s" + why, flush=True)
    tran = read_transistors(corner, t_first, corner.folder / "agree.txt") if go_on else seen["tran"] | {"stopped": seen["error"]}
    tm = tran["time"]
    print(f"agree: {len(tm)} time points" + ("" if go_on else " (the record up to the stop)"))
    # the step rule, from the run's own time points, over every span read: from the first injection to the end
    least, _ = measure.steps_per_cycle(tm, tran["ring_rises"], t_first - 0.5 * mb.T_REF, tm[-1])
    mb.emit("steps_per_cycle_min", least, "time points a ring cycle, least, from the first injection to the end")
    tloop.cover(windows, tm, tran["run"], half, tm[-1])
    if least < STEP_RULE:
        tran["steps_broken"] = f"the closed loop takes {least} time points in a ring cycle, fewer than {STEP_RULE}"
    return tran


def pacer_windows(t_stop):
    """Pacer A's window in the closed loop, from the logic's schedule (benches/loop.py ring_start, the bias-settle
    strap BIAS_SETTLE from the start): from PACE_MARGIN reference cycles before RUN rises to the run's end (the
    ring runs throughout: no standby). The reset's preamble before it takes the largest step. The run's own RUN
    edges are checked against it (loop.cover)."""
    return [(tloop.ring_start(BIAS_SETTLE) - tloop.PACE_MARGIN * mb.T_REF, t_stop + 1e-9)]


def counted_cycles():
    """The cycles that must all lie within 15 ps for the loop to count as locked before the kick, numbered by REF
    edges from the first injection: the BEFORE up to the kicked cycle's opening edge, KICKED - BEFORE + 1 .. KICKED
    (measure.step_settle's cycles -BEFORE + 1 .. 0). The early checkpoints judge all but the last, KICKED, whose
    window opens just before the kick's edge: it is judged at t_check, by lock_before_kick."""
    return list(range(KICKED - BEFORE + 1, KICKED))


def early_miss(errors, t_first, t_record, t_nom):
    """The first of counted_cycles() known outside TOLERANCE (or with no ring edge where injection expects it) in a
    record that ends at t_record: (cycle, window start, error), or None.

    errors: measure.injected_errors of the record, (SEL window's start, error) pairs. A window is numbered by its
    nearest REF edge from the first injection, round((start - t_first) / T_REF) (its window opens some 0.3 to 0.7
    ns before the edge); a cycle whose output period may not be complete yet (loop.known_errors) is not judged.
    There is no verdict (None) unless the known windows from the first injection are numbered one a reference
    edge, none missing or doubled: the numbering is then the count of lock_before_kick's cycles."""
    if t_nom <= 0:
        raise measure.MeasureError("the nominal period must be positive")
    known = [(when, error) for when, error in tloop.known_errors(errors, t_record, t_nom)
             if when >= t_first - 0.5 * mb.T_REF]
    numbered = [(int(round((when - t_first) / mb.T_REF)), when, error) for when, error in known]
    numbers = [k for k, _, _ in numbered]
    if not numbers or any(b - a != 1 for a, b in zip(numbers, numbers[1:])):
        return None
    counted = set(counted_cycles())
    for k, when, error in numbered:
        if k in counted and not abs(error) <= TOLERANCE:
            return k, when, error
    return None


def kick_check_decision(corner, t_first, t_check, at_check, on_miss):
    """decide() of the closed loop's checkpoints, and their times: one PAUSE_AFTER_EDGE after the REF edge of each
    of counted_cycles() (the first of the BEFORE cycles up to the kick, then each following edge), and t_check, a
    quarter period after the kicked cycle opens. At an early checkpoint the run stops (on_miss(part, miss) is
    called, decide() answers False) at the first counted cycle outside 15 ps (early_miss), and goes on to the next
    checkpoint while every one so far is inside; at t_check at_check(part) decides, as it always has (the loop
    locked before the kick: lock_before_kick on the record up to there).

    The decision is the same as at_check's alone on any record that reaches t_check. Locked there means
    lock_time's last run of cycles within 15 ps before the kick holds BEFORE or more: lock_before_kick's last
    BEFORE cycles before t_kick are all inside. Those are the windows numbered KICKED - BEFORE .. KICKED - 1 when
    the kicked cycle's own window opens after t_kick, and KICKED - BEFORE + 1 .. KICKED when it opens before it
    (as it does: 0.3 to 0.7 ns before the edge); either way they hold every cycle that early_miss judges, provided
    the windows come one a reference edge. early_miss gives its verdict only when the record shows that so far,
    and they do while the loop injects: the SEL window brackets the injecting REF edge and the mux restarts the
    ring's cycle on it, so a doubled number needs the ring's N cycles in under half a reference period, a missing
    one in over one and a half. So an early stop names a cycle that lock_before_kick would count among its last
    BEFORE, outside 15 ps: it would not find the loop locked either. And while no counted cycle is outside, the
    run reaches t_check and at_check decides on the record as before. An injected cycle's error does not change
    as the record grows (its window and the two output edges after its ring edge lie in the past)."""
    half = corner.vdd / 2
    t_nom = 1 / (N * mb.F_REF)
    early = [t_first + k * mb.T_REF + PAUSE_AFTER_EDGE for k in counted_cycles()]
    early = [when for when in early if when < t_check - 1e-9]
    pauses = early + [t_check]
    note = {"pauses": 0}

    def decide(part):
        index = note["pauses"]
        note["pauses"] += 1
        if index >= len(early):
            return at_check(part)
        wave = measure.read_wrdata(part, ["v(xcore.ring)", "v(ckout)", "v(xcore.sel)"])
        tm = wave["time"]
        ring_rises = measure.crossings(tm, wave["v(xcore.ring)"], half, "rise")
        out_rises = measure.crossings(tm, wave["v(ckout)"], half, "rise")
        windows = measure.high_windows(tm, wave["v(xcore.sel)"], half)
        errors = measure.injected_errors(out_rises, ring_rises, windows, t_nom)
        miss = early_miss(errors, t_first, float(tm[-1]), t_nom)
        if miss is not None:
            print(f"checkpoint at {tm[-1] * 1e9:.1f} ns: cycle {miss[0]} (window at {miss[1] * 1e9:.1f} ns) "
                  f"{miss[2] * 1e12:+.1f} ps, outside 15 ps: not locked before the kick; the run stops", flush=True)
            on_miss(part, miss)
            return False
        k = counted_cycles()[index]
        latest = [(when, error) for when, error in errors if round((when - t_first) / mb.T_REF) == k]
        shown = f"{latest[0][1] * 1e12:+.1f} ps" if latest else "not read"
        print(f"checkpoint at {tm[-1] * 1e9:.1f} ns: cycle {k} {shown}; every counted cycle so far within 15 ps",
              flush=True)
        return mb.Resume([], pause_at=pauses[index + 1])

    return decide, pauses


def expected_kick_edge(ref_rises, t_pin):
    """The kicked cycle's opening REF edge (kick_edge) in a record that may end before it: the second REF rising
    edge after t_pin, the record's REF edges extended by whole reference periods from its last (the reference
    source is periodic after its one move, long before). Raises when the record holds fewer than three REF edges
    or its last two are not a reference period apart (within 1 %)."""
    rises = np.asarray(ref_rises, float)
    if rises.ndim != 1 or len(rises) < 3 or np.any(np.diff(rises) <= 0):
        raise measure.MeasureError("fewer than three REF rising edges in order: no kick edge to extend to")
    if abs(rises[-1] - rises[-2] - mb.T_REF) > 0.01 * mb.T_REF:
        raise measure.MeasureError(f"the record's last REF edges are {(rises[-1] - rises[-2]) * 1e9:.3f} ns apart, "
                                   "not a reference period")
    later = int(max(0, math.ceil((t_pin - rises[-1]) / mb.T_REF))) + 2
    extended = np.concatenate([rises, rises[-1] + mb.T_REF * np.arange(1, later + 1)])
    return kick_edge(extended, t_pin)


class DeckCpu:
    """CPU seconds (user and system) of this process's ngspice child on one deck file, read from /proc: at every
    checkpoint (sampling(decide); the run is idle there, so a run stopped at a checkpoint is read whole) and every
    half second in between, to its last sample before it ends (a resumed run to within half a second). Not
    loop.cpu_account's RUSAGE_CHILDREN: when the loop locks, the model's block simulations run beside this deck
    in the same process."""

    def __init__(self, deck_file):
        self.deck_file = deck_file
        self.seconds = 0.0
        self.pid = None
        self.ticks = os.sysconf("SC_CLK_TCK")
        self.done = threading.Event()

    def _find(self):
        me = os.getpid()
        for name in os.listdir("/proc"):
            if not name.isdigit():
                continue
            try:
                stat = Path(f"/proc/{name}/stat").read_text()
                args = Path(f"/proc/{name}/cmdline").read_bytes().split(b"\0")
            except OSError:
                continue
            close = stat.rfind(")")
            fields = stat[close + 1:].split()
            if len(fields) > 1 and fields[1] == str(me) and any(arg.decode(errors="replace").endswith(self.deck_file)
                                                                 for arg in args[1:]):
                return int(name)
        return None

    def sample(self):
        if self.pid is None:
            self.pid = self._find()
            if self.pid is None:
                return
        try:
            self.seconds = max(self.seconds, mb.proc_cpu_seconds(Path(f"/proc/{self.pid}/stat").read_text(), self.ticks))
        except (OSError, measure.MeasureError):
            pass                                # the run has ended: its last sample stands

    def sampling(self, decide):
        def sampled(part):
            self.sample()
            return decide(part)
        return sampled

    def _poll(self):
        while not self.done.wait(0.5):
            self.sample()

    def __enter__(self):
        self.thread = threading.Thread(target=self._poll, daemon=True)
        self.thread.start()
        return self

    def __exit__(self, *exc):
        self.done.set()
        self.thread.join()
        return False


def read_record(corner, t_first, path):
    """A closed-loop record's time axis, injected-cycle errors (measure.injected_errors, the loop bench's own),
    ring and REF rising edges, kick input's rises, DAC code at the pins and RUN."""
    t_nom = 1 / (N * mb.F_REF)
    half = corner.vdd / 2
    wave = measure.read_wrdata(path, PROBES)
    tm = wave["time"]
    ring_rises = measure.crossings(tm, wave["v(xcore.ring)"], half, "rise")
    out_rises = measure.crossings(tm, wave["v(ckout)"], half, "rise")
    windows = measure.high_windows(tm, wave["v(xcore.sel)"], half)
    errors = measure.injected_errors(out_rises, ring_rises, windows, t_nom)
    codes = sum((wave[f"v(d{i})"] > half).astype(int) << i for i in range(5))
    return {"t_first": t_first, "errors": errors, "time": tm, "codes": codes, "ring_rises": ring_rises,
            "ref_rises": measure.crossings(tm, wave["v(ref)"], half, "rise"),
            "kick_rises": measure.crossings(tm, wave["v(kick)"], half, "rise"), "run": wave["v(run)"]}


def read_transistors(corner, t_first, path, code_step=True):
    """The transistor run's injected-cycle errors, the kicked cycle's edge and (code_step) the code step at the
    pins, from the record at `path`."""
    tran = read_record(corner, t_first, path)
    kick_rises = tran["kick_rises"]
    if len(kick_rises) != 1:
        raise mb.BenchError(f"the kick input rose {len(kick_rises)} times, not once")
    t_kick = kick_edge(tran["ref_rises"], float(kick_rises[0]))
    tran["t_kick"] = t_kick
    if code_step:
        # the pins follow the logic's REF edge through d_cosim, a bridge and a kit buffer: read mid-cycle
        tm, codes = tran["time"], tran["codes"]
        tran["kick_code_step"] = code_at(tm, codes, t_kick + mb.T_REF / 2) - code_at(tm, codes, t_kick - mb.T_REF / 2)
    return tran


# ---------------------------------------------------------------- the model

def model(corner, band, code):
    """The model's kick run on the RTL (this run's params.json): (errors, t_kick, events)."""
    start = time.monotonic()
    case = mloop.kick_case(corner.folder / "params.json", N - 8, band, code, MODEL_KICK_SLOT, MODEL_AFTER, KICK)
    try:
        record = mloop.run_cases({"kick": case}, corner.folder / "rtl_kick", jobs=1)["kick"]
        t_kick, errors, events = mloop.kick_response(record)
    except mloop.LoopError as error:
        raise mb.BenchError(f"the model's kick run: {error}") from None
    print(f"model: kicked slot at {t_kick * 1e6:.2f} us, its DAC code step {events['kick_code_step']:+d} "
          f"({time.monotonic() - start:.1f} s, the RTL through cocotb)")
    before = [(when, error) for when, error in errors if when < t_kick]
    t_lock = mloop.lock_after(before, 0.0) if before else None
    if t_lock is None or t_lock > t_kick - BEFORE * mb.T_REF:
        raise mb.BenchError("the model is not locked before its kick: no model settling time")
    row = dict(zip(record["pins"], record["cycles"][round(t_kick / mb.T_REF) - 1]))
    print(f"model: locked at {t_lock * 1e6:.3f} us (band {row['band']}, integrator at code {row['acc'] / 256:.2f} "
          "in the cycle before the kick)")
    return errors, t_kick, events


def draw(corner, curves):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, ax = plt.subplots(figsize=(6.4, 3.4), dpi=90)
    for label, (errors, t_kick, baseline, marker) in curves.items():
        k = [(when - t_kick) / mb.T_REF for when, error in errors if -BEFORE * mb.T_REF <= when - t_kick]
        d = [(error - baseline) * 1e12 for when, error in errors if -BEFORE * mb.T_REF <= when - t_kick]
        ax.plot(k, d, marker=marker, lw=0.8, label=label)
    ax.axvline(0, color="0.5", lw=0.6)
    ax.set_xlabel("reference cycles from the kicked cycle")
    ax.set_ylabel("injected-cycle error\nminus baseline (ps)")
    ax.set_title(f"Kick response, N = {N}, {corner.name} {corner.vdd} V {corner.temp:g} C", fontsize=9)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(corner.folder / f"agree_n{N}.png")


def main():
    corner = mb.Corner.from_environment()
    start = time.monotonic()
    band, lock_code, code = tloop.find_presets(corner, N, N * mb.F_REF)
    print(f"presets (the loop bench's open-loop runs and rule): band {band}, lock code {lock_code:.2f}, preset DAC "
          f"code {code}", flush=True)
    side = {}

    def extract():
        try:
            # modelbench.BLOCK_JOBS at a time beside the transistor run: only the wall time differs
            side["params"] = modelbench.extract(corner, drift_optional=True)
        except (mb.BenchError, measure.MeasureError, fit.FitError, mparams.ParamError) as error:
            side["error"] = error
            print(f"agree bench: the model's block simulations failed: {error}; no model figure", file=sys.stderr,
                  flush=True)

    def start_model_side():
        # the ring's start-up drift shapes only the first reference periods after RUN, long before the kick
        side["thread"] = threading.Thread(target=extract)
        side["thread"].start()

    try:
        tran = transistors(corner, band, code, on_locked=start_model_side)
    finally:
        if "thread" in side:
            side["thread"].join()
    tran["band"], tran["code"] = band, code
    extraction_error = side.get("error")
    params = side.get("params")
    print(f"simulations: {time.monotonic() - start:.0f} s wall")

    curves = {}
    settle_model = settle_tran = None
    try:
        if "stopped" in tran:
            raise mb.BenchError("the model's block simulations and kick run are made only once the transistor loop "
                                "has locked before the kick")
        if params is None:
            raise mb.BenchError("no parameter set")
        errors_model, t_kick_model, events_model = model(corner, tran["band"], tran["code"])
        mb.emit("kick_code_step_model", events_model["kick_code_step"], "DAC code of the kicked slot minus the slot before")
        settle_model, peak_model, base_model, within_model = response(errors_model, t_kick_model, "model")
        curves["model"] = (errors_model, t_kick_model, base_model, ".")
        mb.emit("settle_model_cycles", settle_model, "model: kick to 1/e of the peak, reference periods")
        mb.emit("peak_model_ps", peak_model * 1e12)
        if within_model is not None:
            mb.emit("settle15_model_cycles", within_model, "model: kick until within 15 ps for good")
    except (mb.BenchError, measure.MeasureError) as error:
        print(f"settle_model_cycles and step_err_pct not printed: {error}")

    if "kick_code_step" in tran:
        mb.emit("kick_code_step", tran["kick_code_step"], "transistors: DAC code at the pins, kicked cycle minus the one before")
    errors, t_kick = tran["errors"], tran["t_kick"]
    try:
        settle_tran = transistor_settling(tran, curves)
        mb.emit("settle_tran_cycles", settle_tran, "transistors: kick to 1/e of the peak, reference periods")
    except measure.MeasureError as error:
        print(f"settle_tran_cycles and step_err_pct not printed: {error}; the row is unmeasured")
        finite = [(when, e) for when, e in errors if math.isfinite(e) and when >= t_kick - BEFORE * mb.T_REF]
        if finite:
            label = "not locked before the kick: run stopped there" if "stopped" in tran else "not settled"
            curves[f"transistors (schematic), {label}"] = (finite, t_kick, 0.0, "x")
    if settle_model is not None and settle_tran is not None:
        mb.emit("step_err_pct", 100 * abs(settle_model - settle_tran) / settle_tran, "model against transistors")
    draw(corner, curves)
    print(f"agree bench: {time.monotonic() - start:.0f} s wall")
    if extraction_error is not None:
        raise extraction_error          # a block simulation failed: the bench fails
    if "steps_broken" in tran:
        raise mb.BenchError("the step rule is broken: " + tran["steps_broken"])


def lock_before_kick(tran):
    """When the transistor loop locked (15 ps, 10 cycles) between its first injection and the kicked cycle;
    MeasureError, with the last 10 cycles' largest error, when it did not."""
    errors, t_kick = tran["errors"], tran["t_kick"]
    before = [(when, error) for when, error in errors if tran["t_first"] - 0.5 * mb.T_REF <= when < t_kick]
    locked_at = measure.lock_time(before, TOLERANCE, SETTLED) if before else None
    if locked_at is None:
        finite = [abs(error) for _, error in before if math.isfinite(error)]
        worst = f"; the largest error of the last 10 cycles before it {max(finite[-10:]) * 1e12:.1f} ps" if finite else ""
        raise measure.MeasureError("the transistor loop is not locked before the kick (the injected cycle's "
                                   f"error never stayed within 15 ps for 10 cycles{worst})")
    return locked_at


def transistor_settling(tran, curves):
    """The transistors' settling time, or MeasureError with the reason it can't be read."""
    if "stopped" in tran:
        raise tran["stopped"]
    errors, t_kick = tran["errors"], tran["t_kick"]
    if tran["kick_code_step"] <= 0:
        raise measure.MeasureError(f"the DAC code at the pins did not step up at the kicked cycle "
                                   f"({tran['kick_code_step']:+d})")
    locked_at = lock_before_kick(tran)
    mb.emit("lock_before_kick_cycles", round((locked_at - tran["t_first"]) / mb.T_REF),
            "transistors: first injection to lock (15 ps)")
    settle, peak, baseline, within = response(errors, t_kick, "transistors")
    curves["transistors (schematic)"] = (errors, t_kick, baseline, "x")
    mb.emit("peak_tran_ps", peak * 1e12)
    if within is not None:
        mb.emit("settle15_tran_cycles", within, "transistors: kick until within 15 ps for good")
    return settle


if __name__ == "__main__":
    try:
        main()
    except (mb.BenchError, measure.MeasureError, fit.FitError, mparams.ParamError) as error:
        print(f"agree bench failed: {error}", file=sys.stderr)
        sys.exit(1)
