"""Agreement bench (locked row model_agreement): the model's step response against the transistors'.

A command bench (signoff runs it once a corner, in its own run folder). N = 10. Everything is simulated
here, in this run, at this corner; nothing is read from another bench or cached:

1. The transistors first: the loop bench's presets (benches/loop.py find_presets: its open-loop runs of the
   core at this corner and its rule, the band whose lock code lies nearest mid-scale, the DAC code
   PRESET_OFFSET LSB above it), its phase probe and its closed-loop deck (every analog block in transistors,
   the logic co-simulated through d_cosim) from the preset codes, the first injected reference edge a quarter
   ring period after the ring's edge: the same start as the loop bench's at N = 10. The logic's kick input
   (din[23] of rtl/mdll_wrap.v) rises, a smooth tanh step, KICK_AFTER reference cycles after the first
   injection. The run pauses a quarter period after the kicked cycle opens (mdllbench.run_ngspice_with_checkpoint)
   and its record so far is read: if the loop did not lock before the kick there is no settling to compare,
   and the bench ends there, the row unmeasured (the model's side is not run: its own figures come from the
   model bench); if it did, the run goes on for SETTLE_SPAN cycles after the kick, with 2 and 3 beside it.
2. The model's parameters: the model bench's block simulations (benches/modelbench.py extract: the ring's
   tuning, the DAC's levels and filter, the ring's start, the bias, the quantizer) at this corner, in this
   run folder, two at a time, or four where the machine has the idle cores for them (modelbench.block_jobs).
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
import sys
import threading
import time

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
PROBES = ["v(ref)", "v(xcore.ring)", "v(xcore.sel)", "v(ckout)", "v(xcore.vctrl)", "v(kick)",
          "v(d0)", "v(d1)", "v(d2)", "v(d3)", "v(d4)"]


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
    """The transistor run, paused at CHECK_AFTER cycles (a quarter period after the kicked cycle opens): when the
    loop is not locked before the kick there is no settling to compare, and the run stops there (the record so
    far is read and the reason kept); when it is, on_locked() is called (the model's side starts beside) and the
    run goes on to SETTLE_SPAN cycles after the kick."""
    t_nom = 1 / (N * mb.F_REF)
    shift_at, shift, t_first = tloop.phase_probe(corner, N, band, code, settle=BIAS_SETTLE)
    t_pin = t_first + (KICK_AFTER + 0.25) * mb.T_REF       # a quarter period after a REF rising edge
    t_check = t_first + (KICK_AFTER + CHECK_AFTER) * mb.T_REF
    t_stop = t_first + (KICK_AFTER + 2 + SETTLE_SPAN) * mb.T_REF
    seen = {}

    def locked_before_kick(part):
        seen["tran"] = read_transistors(corner, t_first, part, code_step=False)
        try:
            seen["locked_at"] = lock_before_kick(seen["tran"])
        except measure.MeasureError as error:
            seen["error"] = error
            return False
        if on_locked is not None:
            on_locked()
        return True

    start = time.monotonic()
    go_on = mb.run_ngspice_with_checkpoint(
        tloop.loop_deck(corner, N, band, code, t_stop, t_nom / 50, shift_at=shift_at, shift=shift, probes=PROBES,
                        data="agree.txt", kick_at=t_pin, settle=BIAS_SETTLE),
        corner.folder, "agree", t_check, "agree_before_kick.txt", locked_before_kick, minutes=40)
    print(f"transistor closed loop: {time.monotonic() - start:.0f} s"
          + ("" if go_on else f", stopped {CHECK_AFTER - 2:g} cycles after the kicked cycle opened: {seen['error']}"),
          flush=True)
    if not go_on:
        return seen["tran"] | {"stopped": seen["error"]}
    return read_transistors(corner, t_first, corner.folder / "agree.txt")


def read_transistors(corner, t_first, path, code_step=True):
    """The transistor run's injected-cycle errors, the kicked cycle's edge and (code_step) the code step at the
    pins, from the record at `path`."""
    t_nom = 1 / (N * mb.F_REF)
    half = corner.vdd / 2
    wave = measure.read_wrdata(path, PROBES)
    tm = wave["time"]
    ring_rises = measure.crossings(tm, wave["v(xcore.ring)"], half, "rise")
    out_rises = measure.crossings(tm, wave["v(ckout)"], half, "rise")
    windows = measure.high_windows(tm, wave["v(xcore.sel)"], half)
    errors = measure.injected_errors(out_rises, ring_rises, windows, t_nom)
    kick_rises = measure.crossings(tm, wave["v(kick)"], half, "rise")
    if len(kick_rises) != 1:
        raise mb.BenchError(f"the kick input rose {len(kick_rises)} times, not once")
    t_kick = kick_edge(measure.crossings(tm, wave["v(ref)"], half, "rise"), float(kick_rises[0]))
    codes = sum((wave[f"v(d{i})"] > half).astype(int) << i for i in range(5))
    tran = {"t_first": t_first, "t_kick": t_kick, "errors": errors, "time": tm, "codes": codes}
    if code_step:
        # the pins follow the logic's REF edge through d_cosim, a bridge and a kit buffer: read mid-cycle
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
            # two at a time, or modelbench.WIDE_JOBS on a machine with the idle cores for them beside the
            # transistor run (modelbench.block_jobs): only the wall time differs
            side["params"] = modelbench.extract(corner, drift_optional=True,
                                                jobs=modelbench.block_jobs(mb.idle_cores(), beside=1))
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
