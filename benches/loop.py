"""Closed-loop transistor bench (locked rows lock_typical, lock_corners, relock, det_jitter, min_phase,
refloss_flag, holdover, power, standby_power).

Every analog block in transistors (circuits/mdll_core.sp and the six leaf cells), the logic co-simulated
through d_cosim and Verilator (build/cosim/mdll_wrap.so, made by `make cosim` from rtl/). Parameter nsel
is the multiplication N (8, 9 or 10). Three steps, all at this corner and in this run folder:

1. Presets (open loop): the core with injection off, started from its stopped phase, at DAC code 16 (a short
   run, read from the ring's second rising edge after RUN's rise, or SWEEP_FROM when later, to SWEEP_STOP:
   survey_from, so that the ring's start-up period is not read as its frequency) in the bands a bisection
   visits (search_pair: band 31 first, then the middle of the bracket that holds the target, then the one
   neighbour that can still take the second place; the two bands nearest the target are the pair that a survey of every fourth band and band 31, then of the
   bracket's bands, finds), then at code 16 and at the one end of the DAC's range (code 0 or 31) on the
   target's side of it in those two bands (end_points: the segment of the tuning curve that holds the target),
   measured only after the generator, VCTRL and the bias have settled with the ring running (SETTLED_FROM: the
   log prints the frequency in an early and a late window, so the settling shows). Of those, the band whose
   interpolated lock code lies
   nearest mid-scale is the preset band; its lock code is then read again between the two whole codes about it
   (refine_lock_code, over whole reference periods), and the preset DAC code is PRESET_OFFSET LSB above that. Every
   point is its own operating point and transient, all in one interactive ngspice (PresetSession), at a
   largest step of 1/(PRESET_PACE f), f a safe bound on the point's frequency (a faster band surveyed before
   it; F_CEILING for band 31; CODE31_SPAN over the band's survey at code 31), never over PRESET_TMAX.
2. Phase probe: the closed-loop deck with injection held off at the pin, run until a little after INJ
   rises, to find the free-running ring's rising edge t0 in the counter's first window (state 10000) after
   INJ rises. The main run moves the reference once, smoothly, in the half period before that edge, so that
   it arrives a quarter ring period after t0: the ring starts a quarter period early, with its DAC code
   PRESET_OFFSET LSB above lock (the ring fast). The probe pauses at a checkpoint 2.5 reference cycles after
   RUN's rise and ends there when its record already holds what it reads.
3. The main run: the closed loop from reset on the preset codes and voltages
   (the logic's manual mode: straps; the bias-settle strap SETTLE_START until the ring has started, as the deck
   starts from a settled operating point, then SETTLE for the wake), lock, then standby entry (the standby request at LOCK_SPAN reference
   cycles after the first injection, held for STANDBY_SPAN cycles), wake (the logic restarts the bias, then
   the ring open loop on the retained codes, then injection), then reference loss (the reference source held
   at its rail WAKE_SPAN cycles after the release) for LOSS_SPAN cycles. Figures, from the output (CKOUT),
   the ring node and the logic's pins:
     lock_cycles     reference cycles from the first injection (preset codes, the ring a quarter period off)
                     until the injected cycle's period error stays within 15 ps (at least 10 cycles)
     dj_pp_ps        peak-to-peak spread of the output periods over the 20 reference cycles before standby,
                     printed only when those lie after lock
     power_mw        mean power of the IP's supply over the same 20 cycles, only when locked (the core and the
                     logic's interface cells; the bench's reference driver and loads are on their own supply)
     standby_uw      mean power of the IP's supply over the last STANDBY_READ of standby (EN low)
     relock_cycles   reference cycles from injection's re-enable after wake until the injected cycle's error
                     stays within 15 ps (at least 10 cycles)
     min_phase_pct   the shortest high or low phase of CKOUT from the standby request to the run's end, as a
                     share of the nominal period N f_REF
     refloss_cycles  nominal reference periods from the reference's last edge until ref_lost rises
     holdover_pct    the largest frequency error of CKOUT over groups of N cycles after ref_lost rises, as a
                     share of N f_REF
   and draws the run into loop_n<N>.png in the run folder (make lock copies it to docs/plots). It writes the
   run's per-cycle trace, loop_trace.txt (write_trace: one row a reference cycle, the REF edge's time, the DAC code,
   VCTRL, the injected cycle's error, the free cycles' mean error, EARLY; scripts/loop_trace.py makes it from an
   existing run folder), and prints preset_minus_final_code, the preset code minus the mean code (one a cycle) over
   the 20 cycles before standby. At N = 9 (read
   only by lock_typical) the run ends at the standby request's time: lock_cycles (or lock_final_error_ps), and
   the 20 cycles before standby, but no standby, wake or reference-loss figures.
Time steps (the project's step rules): at least STEP_RULE (50) time points a ring cycle wherever frequency or
phase is read, and at least DJ_STEP_RULE (200) in each output period dj_pp_ps reads whenever it is printed. The probe
and the main run have a coarse largest step (PACED_TMAX) and step pacers (pacer()): bench-side numerical devices,
not part of the IP, sources across their own capacitors that drive the truncation-error control. Pacer A runs
wherever the ring runs (windows from the logic's schedule with PACE_MARGIN reference cycles to spare, checked
against the run's own RUN edges), and over standby power's read window; the ring's stopped spans (the
reset's preamble, standby, the wake's bias settle) take the largest step. Pacer B (finer) covers the det_jitter window:
the main run pauses at a checkpoint CHECK_BEFORE_DJ before it, and B's control source is altered on unless the
latest injected cycle shows that dj_pp_ps can no longer be printed; while B is on the run pauses after each
reference edge of the window, and B goes off at the first injected cycle there outside 15 ps (dj_pp_ps is then
not printed either: figures prints it only when every cycle of the window is inside). The bench prints, from the run's own time
points, steps_per_cycle_min (least points in a ring cycle from the first injection to the end),
dj_steps_per_cycle_min (over exactly the CKOUT periods that dj_pp_ps reads, each from its rising edge to the next:
measure.period_spread gives both, when dj_pp_ps is printed), probe_steps_per_cycle_min and
presets_steps_per_cycle_min (every window the presets read), and fails when one is below its rule. Each deck's CPU seconds are printed ("cpu <deck>").
These are noiseless transistor runs: dj_pp_ps is deterministic jitter, never random jitter.
Run: signoff sim signoff/mdll.toml loop --corner tt --at nsel=10
"""

from __future__ import annotations

import contextlib
import math
import os
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

import mdllbench as mb
from mdllbench import measure

LOCK_TOLERANCE = 15e-12      # the locked rows' period-error tolerance
PRESET_OFFSET = 1            # DAC LSBs over the lock code rounded down: the start code the logic's code search gives
                             # (the first code at or over the target), so the ring starts fast by up to an LSB
LOCK_SPAN = 72               # reference cycles from the first injection to the standby request (lock by 50, 20 after)
STANDBY_SPAN = 12            # reference cycles the standby request is held
STANDBY_READ = 5e-8          # standby power is read over the last 50 ns of standby
WAKE_SPAN = 48               # reference cycles from the standby release to the reference's loss
LOSS_SPAN = 14               # reference cycles after the reference's loss
DJ_CYCLES = 20               # cycles over which deterministic jitter and power are read
SETTLE = 20                  # the logic's bias-settle strap (REF cycles from EN to RUN; the bias restarts after standby)
SETTLE_START = 2             # the strap until the ring has started: the deck starts from an operating point with the
                             # bias settled (as the agreement bench's), so the first RUN need not wait 20 cycles
SETTLE_SWITCH = 6            # reference cycles after the reset's release at which the strap goes to SETTLE (the logic
                             # reads it only in BIAS and WAKE: by then it is in START or later, and the wake is far off)
T_RESET = 12e-9              # the logic's reset is released here, after REF's first rising edge at 5 ns
REF_DELAY = 5e-9             # the reference source's first falling edge (REF's first rising edge)
SWEEP_CODES = (0, 16, 31)
MAX_SHIFT = 4.3e-9            # the largest move of the reference edge inside its flat half period
SEARCH_CODE = 16             # the DAC code at which the presets' search surveys the bands
SWEEP_FROM, SWEEP_STOP = 3e-9, 14e-9    # mid-code survey window: RUN rises at 1 ns, the ring starts on REF's rise at 2 ns
                             # (the schematic's first rising edge at 2.9-4.6 ns); the window opens at SWEEP_FROM or at
                             # the ring's second rising edge after RUN's rise, whichever is later (survey_from)
RUN_RISE = 1e-9              # RUN's rise in the presets' open-loop deck (mdllbench.open_loop_deck)
SETTLED_FROM, SETTLED_STOP = 22e-9, 30e-9   # the settled window of the preset's end points
PRESET_PROBES = ["v(xcore.ring)"]
PRESET_TMAX = 20e-12         # presets' largest step, never exceeded (the step of every point before the search)
PRESET_PACE = 55             # a preset point's step: 1 / (55 f), f a safe bound on its frequency (STEP_RULE, 10 % spare)
F_CEILING = 2.0e9            # the bound for the search's first point, band 31 at code 16 (ff: 1.71 GHz in the survey)
PRESET_TMAX_FIRST = 1 / (PRESET_PACE * F_CEILING)   # that point's step, 9.1 ps: every later point has a faster band's bound
CODE31_SPAN = 1.13           # a band's code-31 frequency over its code-16 survey frequency, at most (1.108 the most
                             # in the survey: ss band 27, early window; the step count checks it at every point)
# The pacers (bench-side numerical devices, not part of the IP; see pacer()): the step rules, the pacers' frequencies
# in units of the nominal output frequency, and the largest step where no pacer is on.
STEP_RULE = 50               # time points a ring cycle, at least, where frequency or phase is read
DJ_STEP_RULE = 200           # time points a ring cycle, at least, in the window that dj_pp_ps reads
PACE_STEP = 0.102            # a pacer's mean step times its frequency (three phases on PACE_C at PACE_AMPLITUDE, trtol 1)
PACE_C, PACE_AMPLITUDE = 1e-18, 3e3   # its charge, 3e-15 C, ten times the least that drives the error control
PACE_A = 6.2                 # pacer A: a step of about 0.102 / (6.2 f_nom), some 61 a nominal ring cycle, while the ring
                             # runs: 50 still in a cycle 18 % short (at 5.5, some 54, the drawn ring's unlocked loop at ss,
                             # N = 10 had 49 in an injected cycle of 878 ps: docs/failures/loop-pacer-short-cycle.md)
PACE_B = 22.0                # pacer B: some 215 a ring cycle, in the det_jitter window only when it can be read
PACE_EDGE = 0.3e-9           # the pacers' tanh windows (their gate is below 1e-7 from 2.4 ns outside a window)
PACED_TMAX = 0.25e-9         # the largest step of the paced decks: the error control takes the stopped spans
PACE_MARGIN = 1.5            # reference cycles of pacer A before RUN rises and after it falls (the ring stops then)
CHECK_BEFORE_DJ = 2e-9       # the main run's checkpoint, this long before the det_jitter window: pacer B on or off


@contextlib.contextmanager
def cpu_account(label):
    """Print the CPU seconds (user and system) of the ngspice runs made inside, this process's waited-for children
    (the bench runs its decks one after another), so that the log shows each deck's cost."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    yield
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
    print(f"cpu {label}: {cpu:.1f} s", flush=True)


def nsel_from_environment(corner):
    word = corner.params.get("nsel")
    if word is None:
        raise mb.BenchError("parameter nsel (the multiplication 8, 9 or 10) is not set")
    n = int(float(word))
    if n not in (8, 9, 10):
        raise mb.BenchError(f"nsel must be 8, 9 or 10, not {word}")
    return n


# ---------------------------------------------------------------- step 1: presets, open loop

def preset_step(f_bound):
    """The largest step of a preset point whose ring frequency is at most f_bound: PRESET_PACE time points a cycle
    at f_bound, and never over PRESET_TMAX."""
    if f_bound is None or not f_bound > 0:
        raise mb.BenchError(f"no frequency bound for a preset point's step ({f_bound})")
    return min(PRESET_TMAX, 1.0 / (PRESET_PACE * f_bound))


def preset_deck(corner, n, points=(), stop=SWEEP_STOP, session=False):
    """Open-loop runs of the core at (band, code) points: RUN rises at 1 ns from the stopped phase. session: the
    deck of the presets' interactive ngspice (PresetSession), which is given its points one by one."""
    n0, n1 = mb.bits(n - 8, 2)
    levels = dict.fromkeys(mb.CORE_INPUTS, 0) | {"en": 1, "rstb": 1, "n0": n0, "n1": n1}
    return mb.open_loop_deck(corner, f"loop presets, N = {n}", levels, list(points), stop, PRESET_TMAX, "pre_b",
                             PRESET_PROBES, extra_control=("set noaskquit",) if session else (), session=session)


class PresetSession:
    """One interactive ngspice (its commands from a pipe) for every preset point: the deck (the core, its options,
    the probes) is read once, and each point is then its own operating point and transient (mb.open_loop_point:
    the band and code sources altered, tran from the operating point, wrdata, destroy all), with its own stop
    time and largest step. The search picks each point from the ones before it, so one deck of fixed points would
    not do, and a deck a point would read the kit's models and cells again for each (some 13 CPU seconds).
    `name`.sp is the deck, `name`.cmd the commands given, `name`.log ngspice's output. An error in the log, an
    exit, a missing record or the time-out fails the bench. cpu() is the process's own CPU seconds so far (user
    and system, from /proc), so that the log gives each phase's cost."""

    def __init__(self, corner, n, name="presets", minutes=mb.DECK_MINUTES):
        self.corner, self.folder, self.name = corner, Path(corner.folder), name
        self.deck = self.folder / f"{name}.sp"
        self.deck.write_text("\n".join(preset_deck(corner, n, session=True)) + "\n.end\n")
        self.log = self.folder / f"{name}.log"
        self.transcript = self.folder / f"{name}.cmd"
        self.transcript.write_text("")
        self.deadline = time.monotonic() + minutes * 60
        self.minutes, self.seen, self.count = minutes, 0, 0
        self.stream = open(self.log, "w")
        self.process = subprocess.Popen(["ngspice", "-i", str(self.deck)], cwd=self.folder, stdin=subprocess.PIPE,
                                        stdout=self.stream, stderr=subprocess.STDOUT, text=True,
                                        env=os.environ | {"OMP_NUM_THREADS": "1"})

    def _send(self, lines):
        with open(self.transcript, "a") as stream:
            stream.write("\n".join(lines) + "\n")
        self.process.stdin.write("\n".join(lines) + "\n")
        self.process.stdin.flush()

    def _wait_for(self, marker):
        self.seen = mb.wait_for_marker(self.log, self.seen, marker, self.process, self.deck.name, self.deadline,
                                       self.minutes, 0.2, marker)

    def run(self, band, code, t_stop, t_max):
        """Simulate one point; returns its record (time and PRESET_PROBES)."""
        self.count += 1
        marker = f"@@preset point {self.count} done@@"
        path = self.folder / f"pre_b{band}_c{code}.txt"
        path.unlink(missing_ok=True)
        self._send(mb.open_loop_point(self.corner.vdd, band, code, t_stop, t_max, "pre_b", PRESET_PROBES)
                   + [f"echo {marker}"])
        self._wait_for(marker)
        if not path.is_file():
            raise mb.BenchError(f"ngspice on {self.deck.name} wrote no {path.name}; see {self.log}")
        wave = measure.read_wrdata(path, PRESET_PROBES)
        if not wave["time"][-1] >= t_stop * (1 - 1e-6):
            raise mb.BenchError(f"{path.name} ends at {wave['time'][-1] * 1e9:.3f} ns, not {t_stop * 1e9:g} ns")
        return wave

    def cpu(self):
        return mb.proc_cpu_seconds(Path(f"/proc/{self.process.pid}/stat").read_text(), os.sysconf("SC_CLK_TCK"))

    def close(self):
        if self.process.poll() is None:
            self._send(["quit"])
            try:
                self.process.wait(timeout=max(1.0, self.deadline - time.monotonic()))
            except subprocess.TimeoutExpired:
                self.process.kill()
                self.process.wait()
                raise mb.BenchError(f"ngspice on {self.deck.name} did not quit") from None
        self.stream.close()
        if self.process.returncode != 0:
            raise mb.BenchError(f"ngspice on {self.deck.name} exited {self.process.returncode}; see {self.log}")
        bad = mb._first_bad_line(self.log.read_text(errors="replace"))
        if bad:
            raise mb.BenchError(f"ngspice on {self.deck.name}: {bad} (see {self.log})")

    def abort(self):
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()
        self.stream.close()


def survey_from(rises):
    """Where a preset point's early window opens: at SWEEP_FROM, or at the ring's second rising edge after RUN's
    rise (RUN_RISE) when that comes later. The ring's first period after its start need not be its settled
    period (an earlier drawing of the ring, extracted, at tt, band 31, code 16: first rising edge at 7.88 ns,
    first period 2.3 ns, the periods after it 0.96-1.02 ns; docs/failures/loop-presets-drawn-ring-start.md); a
    window that holds it reads a frequency below the ring's, and the step bound
    of the points that follow would be too coarse. None when the ring made fewer than two rising edges."""
    rises = np.asarray(rises, float)
    after = rises[rises > RUN_RISE]
    if len(after) < 2:
        return None
    return max(SWEEP_FROM, float(after[1]))


def first_rises(wave, vdd):
    """The log's note of a preset point's start: its first two rising edges after RUN's rise."""
    rises = measure.crossings(wave["time"], wave["v(xcore.ring)"], vdd / 2, "rise")
    after = rises[rises > RUN_RISE][:2]
    return "first rising edges " + (", ".join(f"{t * 1e9:.2f}" for t in after) + " ns" if len(after) else "none")


def read_point(wave, vdd, settled):
    """A preset point's frequencies and the least time points a ring cycle in each window it reads: the early
    window from survey_from (SWEEP_FROM, or the ring's second rising edge after RUN's rise when later) to
    SWEEP_STOP (for a ring too slow for three edges there, 0..SWEEP_STOP: the survey only ranks the bands, and a
    ring that makes fewer than three edges still fails) and, settled, SETTLED_FROM..SETTLED_STOP. Returns
    (early, settled or None, least points a cycle, the early window (start, stop))."""
    time_points = wave["time"]
    rises = measure.crossings(time_points, wave["v(xcore.ring)"], vdd / 2, "rise")
    start = survey_from(rises)
    try:
        if start is None or not start < SWEEP_STOP:
            raise measure.MeasureError(f"the ring makes fewer than two rising edges before {SWEEP_STOP:.4g} s")
        early = measure.mean_frequency(rises, start, SWEEP_STOP)
        windows = [(start, SWEEP_STOP)]
    except measure.MeasureError:
        if settled:
            raise
        early = measure.mean_frequency(rises, 0.0, SWEEP_STOP)
        windows = [(0.0, SWEEP_STOP)]
    late = None
    if settled:
        late = measure.mean_frequency(rises, SETTLED_FROM, SETTLED_STOP)
        windows.append((SETTLED_FROM, SETTLED_STOP))
    least = min(measure.steps_per_cycle(time_points, rises, a, b)[0] for a, b in windows)
    return early, late, least, windows[0]


def search_pair(survey, target, count=2 ** mb.BAND_BITS):
    """The two bands nearest the target at code SEARCH_CODE, as the full survey finds them, from far fewer points.

    survey(band, f_bound) gives a band's frequency at SEARCH_CODE; f_bound is a bound on it (the frequency of the
    nearest band above already surveyed; None for the first point, band count - 1). Returns (pair, surveyed):
    the pair nearest first, and {band: frequency} of the bands surveyed, in the order surveyed.

    The rule kept (find_presets before the search): survey every fourth band and the top band (the coarse set
    C = 0, 4, ..., 28, 31); upper = the first band of C at or above the target (the top band if none), lower =
    the band of C before it (upper itself if none); survey the bands between them; the pair is the two surveyed
    bands (S = C and lower..upper) nearest the target by |f - target|, a tie to the lower band. Why the search
    returns the same pair: the bands' frequency rises strictly with the band code (it held at every band of
    every baseline survey, and the search fails when its own points break it), so with k the last band below the
    target (f(k) < target <= f(k + 1)), upper is the first band of C at or above k + 1 and lower the one before
    it, and S holds every band from lower to upper. The bands of S nearest the target are then neighbours in S
    around it: the nearest is k or k + 1, and the second is the other one, or the next band of S on the
    nearest's outer side (pred: k - 1 when k > lower, else the band of C before lower; succ: k + 2 when
    k + 2 <= upper, else the band of C after upper); every other band of S lies farther. The search finds k
    by bisection (band count - 1 first, then the middle of the bracket), then surveys that outer neighbour only
    when the frequencies surveyed do not already place it farther than the other. With no band below the target
    (k = -1) S is C and the pair is 0 and 4; with every band below it (upper the top band, lower 28) the pair is
    the top band and the one below it.
    """
    freq = {}
    coarse = sorted(set(range(0, count, 4)) | {count - 1})

    def probe(band):
        if band not in freq:
            value = survey(band, band_bound(freq, band) if any(other > band for other in freq) else None)
            for other, f in freq.items():
                if (other < band and not f < value) or (other > band and not f > value):
                    raise mb.BenchError(f"band {band} runs at {value / 1e6:.2f} MHz and band {other} at {f / 1e6:.2f} "
                                        f"MHz at code {SEARCH_CODE}: the frequency does not rise with the band code, "
                                        "which the presets' search needs")
            freq[band] = value
        return freq[band]

    top = count - 1
    if probe(top) < target:
        return [top, top - 1], freq
    lo, hi = -1, top                # f(lo) < target <= f(hi); band -1 stands below every band
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if probe(mid) < target:
            lo = mid
        else:
            hi = mid
    k = lo
    if k < 0:
        return [0, coarse[1]], freq
    upper = min(band for band in coarse if band >= k + 1)
    lower = max([band for band in coarse if band < upper], default=upper)

    def key(band):
        return (abs(freq[band] - target), band)

    if key(k) < key(k + 1):
        nearest, other = k, k + 1
        rival = k - 1 if k > lower else max([band for band in coarse if band < lower], default=None)
    else:
        nearest, other = k + 1, k
        rival = k + 2 if k + 2 <= upper else min([band for band in coarse if band > upper], default=None)
    if rival is None:
        return [nearest, other], freq
    if rival not in freq:
        # a band surveyed between the rival and the nearest lies on the rival's side of the target, so the rival is
        # farther than it (the frequency rises with the band code): when that band is already no nearer than
        # `other`, the rival cannot take the second place, and it is not surveyed
        between = [band for band in freq if min(rival, nearest) < band < max(rival, nearest)]
        if between and max(abs(freq[band] - target) for band in between) >= abs(freq[other] - target):
            return [nearest, other], freq
        probe(rival)
    return [nearest, min(other, rival, key=key)], freq


def band_bound(freq, band):
    """A safe bound on a band's frequency at SEARCH_CODE from a survey {band: frequency}: that of the band itself
    or of the nearest faster band surveyed (the frequency rises with the band code)."""
    faster = [other for other in freq if other >= band]
    if not faster:
        raise mb.BenchError(f"no band at or above band {band} was surveyed: no bound for its step")
    return freq[min(faster)]


def find_presets(corner, n, target):
    """The two bands nearest the target at code SEARCH_CODE (search_pair: a bisection over the bands, the same
    pair as the survey of every fourth band and the bracket's bands found), then both ends and the middle of
    those two bands, settled; every point its own operating point and transient in one interactive ngspice
    (PresetSession), at a largest step that follows its band (preset_step). Prints each point, the least time
    points a ring cycle over every window read (presets_steps_per_cycle_min) and the CPU seconds of the search
    and of the end points; fails below STEP_RULE. choose_presets gives the band and a coarse lock code; the lock code is
    then refined in that band between the two whole codes about it (refine_lock_code: each point settled and read
    over REFINE_FROM..REFINE_STOP, whole reference periods). Returns (band, refined lock code, preset code: the
    refined lock code rounded down plus PRESET_OFFSET)."""
    vdd = corner.vdd
    least = []
    session = PresetSession(corner, n)
    try:
        with cpu_account("presets"):
            def survey(band, f_bound):
                t_max = PRESET_TMAX_FIRST if f_bound is None else preset_step(f_bound)
                wave = session.run(band, SEARCH_CODE, SWEEP_STOP, t_max)
                early, _, steps, (a, b) = read_point(wave, vdd, settled=False)
                least.append(steps)
                print(f"preset survey band {band} code {SEARCH_CODE}: {early / 1e6:.2f} MHz at {a * 1e9:.2f}-"
                      f"{b * 1e9:g} ns, step {t_max * 1e12:.2f} ps, {steps} points a cycle ({first_rises(wave, vdd)})",
                      flush=True)
                return early

            near, mid = search_pair(survey, target)
            print(f"cpu presets_survey: {session.cpu():.1f} s ({len(mid)} points, the deck's load included)", flush=True)
            cpu_before = session.cpu()

            def end_point(band, code):
                # a safe bound on the point's frequency: its band's survey frequency (or the nearest faster
                # band's), and CODE31_SPAN over it at code 31 (codes 0 and 16 run no faster than code 16)
                bound = band_bound(mid, band) * (CODE31_SPAN if code > SEARCH_CODE else 1.0)
                t_max = preset_step(bound)
                wave = session.run(band, code, SETTLED_STOP, t_max)
                early, late, steps, (a, b) = read_point(wave, vdd, settled=True)
                least.append(steps)
                print(f"preset point band {band} code {code}: {early / 1e6:.2f} MHz at {a * 1e9:.2f}-"
                      f"{b * 1e9:g} ns, {late / 1e6:.2f} MHz settled ({SETTLED_FROM * 1e9:.0f}-"
                      f"{SETTLED_STOP * 1e9:.0f} ns), step {t_max * 1e12:.2f} ps, {steps} points a cycle "
                      f"({first_rises(wave, vdd)})", flush=True)
                return late

            freq = end_points(end_point, near, target)
            print(f"cpu presets_ends: {session.cpu() - cpu_before:.1f} s ({len(freq)} points)", flush=True)
            band, coarse, _ = choose_presets(freq, target, bands=near)
            cpu_before = session.cpu()

            def refine_point(code):
                bound = band_bound(mid, band) * (CODE31_SPAN if code > SEARCH_CODE else 1.0)
                t_max = preset_step(bound)
                wave = session.run(band, code, REFINE_STOP, t_max)
                rises = measure.crossings(wave["time"], wave["v(xcore.ring)"], vdd / 2, "rise")
                value = measure.mean_frequency(rises, REFINE_FROM, REFINE_STOP)
                least.append(measure.steps_per_cycle(wave["time"], rises, REFINE_FROM, REFINE_STOP)[0])
                print(f"preset refine band {band} code {code}: {value / 1e6:.2f} MHz over {REFINE_FROM * 1e9:.0f}-"
                      f"{REFINE_STOP * 1e9:.0f} ns (whole reference periods), step {t_max * 1e12:.2f} ps, "
                      f"{least[-1]} points a cycle", flush=True)
                return value

            lock_code, codes = refine_lock_code(refine_point, coarse, target)
            print(f"cpu presets_refine: {session.cpu() - cpu_before:.1f} s ({len(codes)} points)", flush=True)
            session.close()
    except BaseException:
        session.abort()
        raise
    mb.emit("presets_steps_per_cycle_min", min(least), "time points a ring cycle, least, in every preset read window")
    if min(least) < STEP_RULE:
        raise mb.BenchError(f"the presets take {min(least)} time points in a ring cycle where they read, fewer than "
                            f"{STEP_RULE}")
    print(f"presets refined: band {band}, lock code {coarse:.2f} from the end points, {lock_code:.2f} between the neighbouring "
          "codes (refined; the preset follows it)", flush=True)
    return band, lock_code, min(31, int(math.floor(lock_code)) + PRESET_OFFSET)


# The presets' refinement (find_presets): the lock code read between the two whole codes about it in the chosen band,
# each point settled and read over whole reference periods. The end points' piecewise-linear curve (codes 0, 16, 31)
# misses the tuning curve's bend by up to 0.5 LSB at tt (band 26: code 14 at 992.2 MHz against 987.2 MHz on the line
# from code 0 to 16), and their 22-30 ns window, which holds 5 ns of REF high (the ring some 0.7 % slower) and 3 ns
# of REF low, reads some 0.1-0.15 % below the whole periods after it (docs/model.md, The loop bench's presets against
# the loop's settled code).
REFINE_FROM, REFINE_STOP = 20e-9, 40e-9
REFINE_POINTS = 4            # the refinement's points at most (two, and one more for each move of the bracket)


def refine_lock_code(point, coarse, target, most=REFINE_POINTS):
    """The lock code between neighbouring codes: point(code) gives a settled frequency; the bracket starts at
    floor(coarse) and floor(coarse) + 1 (within 0..31) and moves a code at a time toward the target while the
    target lies outside it, at most `most` points in all. Returns (lock code, {code: frequency}): the code
    interpolated linearly inside the bracket, or extrapolated on its slope when the points ran out or the bracket
    reached code 0 or 31. Raises BenchError when a bracket's two frequencies do not rise with the code."""
    lo = max(0, min(30, int(math.floor(coarse))))
    freq = {lo: point(lo), lo + 1: point(lo + 1)}
    while True:
        f_lo, f_hi = freq[lo], freq[lo + 1]
        if not f_hi > f_lo:
            raise mb.BenchError(f"codes {lo} and {lo + 1} run at {f_lo / 1e6:.2f} and {f_hi / 1e6:.2f} MHz: the "
                                "frequency does not rise with the code")
        step = -1 if target < f_lo else (1 if target > f_hi else 0)
        if step == 0 or len(freq) >= most or not 0 <= lo + step <= 30:
            return lo + (target - f_lo) / (f_hi - f_lo), freq
        lo += step
        new = lo if step < 0 else lo + 1
        freq[new] = point(new)


def end_points(end_point, bands, target):
    """The settled points choose_presets reads, {(band, code): frequency}: in each band, code SEARCH_CODE first,
    then only the end of the DAC's range on the target's side of it (code 31 when code 16 runs below the target,
    code 0 otherwise). choose_presets interpolates the tuning curve piecewise linearly between neighbouring codes
    of SWEEP_CODES, so the lock code in a band reads only the segment that holds the target: the far end's point
    changes no band or code it chooses, and two of the six end points are not run. end_point(band, code) runs one
    settled point and gives its frequency."""
    freq = {}
    for band in bands:
        freq[band, SEARCH_CODE] = end_point(band, SEARCH_CODE)
        code = SWEEP_CODES[-1] if freq[band, SEARCH_CODE] < target else SWEEP_CODES[0]
        freq[band, code] = end_point(band, code)
    return freq


def choose_presets(freq, target, bands=None):
    """Preset band and code from the open-loop frequencies freq[band, code] (codes SWEEP_CODES).

    The lock code of a band is the code at which its piecewise-linear tuning curve meets the target.
    The preset band is the one whose lock code lies nearest mid-scale (15.5); the preset code is
    PRESET_OFFSET LSB above the lock code (rounded down first), so the ring starts fast: its edge then
    comes early and the reference late inside the SEL window, the side where the window has more room
    (the INJ gate delays both window edges). A band's curve is read over the codes of SWEEP_CODES that freq
    holds for it (end_points gives code 16 and the one end on the target's side: the segment that holds the
    target). Returns (band, lock_code, preset_code) or raises BenchError when no band reaches the target.
    """
    best = None
    for band in (range(2 ** mb.BAND_BITS) if bands is None else bands):
        codes = [code for code in SWEEP_CODES if (band, code) in freq]
        if len(codes) < 2:
            raise mb.BenchError(f"band {band} has {len(codes)} tuning point(s), at least two are needed")
        curve = [freq[band, code] for code in codes]
        if not all(b > a for a, b in zip(curve, curve[1:])):
            continue
        if not curve[0] <= target <= curve[-1]:
            continue
        code = float(np.interp(target, curve, codes))
        if best is None or abs(code - 15.5) < abs(best[1] - 15.5):
            best = (band, code)
    if best is None:
        raise mb.BenchError(f"no band reaches {target / 1e6:.0f} MHz between DAC codes 0 and 31")
    band, code = best
    preset = int(math.floor(code)) + PRESET_OFFSET
    return band, code, min(31, preset)


# ---------------------------------------------------------------- steps 2 and 3: the closed loop

def state_windows(time, q1, q2, half):
    """The counter's state-10000 windows, (start, end) pairs: q1 high and q2 low (its SEL before INJ gates it)."""
    inside = (np.asarray(q1) > half) & (np.asarray(q2) < half)
    return measure.high_windows(time, inside.astype(float), 0.5)


def first_injection(wave, half, t_nom):
    """Where to put the reference so that the first injection finds the ring a quarter period early.

    From the phase probe's waveforms (injection held off at the pin): INJ rises at the logic's output
    (v(dl12)) at t_inj, on a falling reference edge. The first counter window (state 10000 of q1 and q2)
    after t_inj is the first that injection will use; t0 is the free-running ring's rising edge that ends
    it. The reference's rising edge e_m nearest t0 + T/4 after t_inj is to move by one shift, so that it
    rises at t0 + T/4. Returns (e_m, shift, t0, window start, window end, t_inj).
    """
    time = wave["time"]
    inj = measure.crossings(time, wave["v(dl12)"], half, "rise")
    if len(inj) == 0:
        raise mb.BenchError("the logic never raised INJ in the phase probe")
    t_inj = float(inj[0])
    # the reference as the mux and the quantizer see it: the core's buffered refi
    refs = measure.crossings(time, wave["v(xcore.refi)"], half, "rise")
    ring = measure.crossings(time, wave["v(xcore.ring)"], half, "rise")
    for start, end in state_windows(time, wave["v(xcore.xcount.q1)"], wave["v(xcore.xcount.q2)"], half):
        if start <= t_inj:
            continue
        inside = ring[(ring > start) & (ring < end + 0.5 * t_nom)]
        if len(inside) == 0:
            raise mb.BenchError(f"no ring edge ends the counter window at {start * 1e9:.3f} ns")
        t0 = float(inside[0])
        later = refs[refs > t_inj]
        if len(later) == 0:
            break
        e_m = float(later[np.argmin(np.abs(later - (t0 + t_nom / 4)))])
        return e_m, t0 + t_nom / 4 - e_m, t0, start, end, t_inj
    raise mb.BenchError("no counter window after INJ rose in the phase probe")


def cosim_library():
    library = mb.ROOT / "build/cosim/mdll_wrap.so"
    if not library.is_file():
        raise mb.BenchError(f"{library} is missing: run make cosim first")
    return library


def reference_smooth(vdd, shift_at, shift, loss_at=None):
    """The reference source for the co-simulated loop: a smooth waveform with 50 ps edges behind 50 ohm,
    squared by a kit inverter. The source falls (REF rises) at REF_DELAY + k T_REF.

    A pulse or PWL source's breakpoints stop the XSPICE co-simulation with 'Timestep too small' (see
    docs/failures/rtl-cosim-breakpoints.md), so the source is tanh(K sin(phase)): its 10-90% edge is
    2.2 / (K 2 pi F_REF) = 50 ps. At shift_at its phase moves by `shift` seconds, smoothly over about
    0.3 ns, in a half period where the source sits at a rail both before and after the move (the caller
    places shift_at there). At loss_at (the middle of a half period in which the source is low, REF high)
    the source is blended smoothly, over about 0.4 ns, into its low rail and stays there: the reference is
    lost, REF stuck high, with no runt.
    """
    k = 2.2 / (2 * math.pi * mb.F_REF * mb.REF_EDGE)
    phase = f"2*pi*{mb.F_REF:.6e}*(time - {REF_DELAY:.6e})"
    if shift_at is not None:
        phase += f" - 2*pi*{mb.F_REF:.6e}*{shift:.6e}*0.5*(1 + tanh((time - {shift_at:.6e})/0.1e-9))"
    clock = f"(1 - tanh({k:.4f}*sin({phase})))"
    if loss_at is not None:
        keep = f"0.5*(1 - tanh((time - {loss_at:.6e})/0.1e-9))"
        clock = f"({keep})*{clock}"
    return [f"brefsrc refsrc 0 v = {vdd / 2:.4f}*{clock}",
            f"rrefsrc refsrc refin {mb.REF_SOURCE_OHM}",
            "xrefinv refin 0 0 vddb vddb ref sky130_fd_sc_hd__inv_2"]


def smooth_step(name, vdd, t_on):
    """A logic level that rises at t_on, with a tanh edge (no source breakpoint); 0 when t_on is None."""
    if t_on is None:
        return [f"v_{name} {name} 0 0"]
    return [f"b_{name} {name} 0 v = {vdd / 2:.4f}*(1 + tanh((time - {t_on:.6e})/50e-12))"]


def smooth_pulse(name, vdd, t_on, t_off):
    """A logic level that rises at t_on and falls at t_off, with tanh edges (no source breakpoints)."""
    if t_on is None:
        return [f"v_{name} {name} 0 0"]
    return [f"b_{name} {name} 0 v = {vdd / 2:.4f}*(tanh((time - {t_on:.6e})/50e-12) - tanh((time - {t_off:.6e})/50e-12))"]


def pacer(name, f_pace, windows, control=None):
    """A step pacer: a bench-side numerical device, not part of the IP. Three B-sources, g(t) A sin(2 pi f t +
    2 pi k / 3), k = 0, 1, 2, each across its own PACE_C to ground and connected to nothing else, so that the
    transient's truncation-error control takes a step of about PACE_STEP / f wherever g is not tiny, and its
    largest step elsewhere (measured with an XSPICE device in the deck, where ngspice lowers trtol to 1: a mean
    step of 0.102 / f, within 3 % of it, and 0.5 % of the steps rejected on a toy deck; docs/ci.md, The step
    pacer). The charge A PACE_C stays under ngspice's chgtol, so the error's tolerance does not follow the sine,
    and of three phases the largest error varies little over a cycle: the step the control predicts holds (a sine
    and a cosine on 1 pF each had 27-35 % of their steps rejected). ngspice cannot change tmax during a run, and a
    PULSE or PWL source's breakpoints stop the co-simulation, so this is how the paced decks take fine steps only
    where the ring runs. g is a sum of tanh windows (a, b), which go to exactly 0 far outside them (below some
    3e-16 C of amplitude the pacer does nothing: it is gated off, not made small); with `control`, g is also
    multiplied by the DC source v_<name>ctl (0 in the deck), which the bench alters to 1 at a checkpoint to turn
    the pacer on (and to 0 at a later one to turn it off)."""
    if not windows:
        return []
    terms = [f"0.5*(1 + tanh((time - {a:.6e})/{PACE_EDGE:.2e}))*0.5*(1 - tanh((time - {b:.6e})/{PACE_EDGE:.2e}))"
             for a, b in windows]
    gate = " + ".join(terms)
    lines = []
    if control:
        lines.append(f"v_{name}ctl {name}ctl 0 0")
        gate = f"v({name}ctl)*({gate})"
    for k in range(3):
        lines += [f"b_{name}_{k} {name}_{k} 0 v = {PACE_AMPLITUDE:g}*({gate})*sin(2*pi*{f_pace:.6e}*time + {2 * math.pi * k / 3:.6f})",
                  f"c_{name}_{k} {name}_{k} 0 {PACE_C:g}"]
    return lines


def ring_start(settle_start):
    """When RUN first rises, from the logic's schedule (rtl/mdll_ctrl.sv, manual mode): the REF domain leaves
    reset on the second REF rising edge after the reset's release, RUN is set settle + 1 REF edges later and
    reaches the pin on REF's falling edge after that (at tt, N = 10: 60 ns, measured 60.15 ns)."""
    first = math.ceil((T_RESET - REF_DELAY) / mb.T_REF)
    return REF_DELAY + (first + 1 + settle_start + 1.5) * mb.T_REF


def loop_deck(corner, n, band, code, t_stop, t_max, shift_at=None, shift=0.0, probes=None, data="loop.txt",
              phase_probe=False, standby=(None, None), loss_at=None, kick_at=None, settle=SETTLE,
              settle_start=None, pacers=()):
    """The closed loop: core, logic through d_cosim, the logic's interface through kit buffers.

    phase_probe: the deck of step 2. INJ's buffer is held low, so no injection disturbs the ring; the
    counter's state (q1, q2) shows its windows. standby: (request, release) times of the standby request;
    loss_at: when the reference is lost; kick_at: when the logic's kick input (din[23]) rises, a smooth
    step (the agreement bench's phase step; held low when None); settle: the logic's bias-settle strap;
    settle_start: its value from the start until SETTLE_SWITCH reference cycles after the reset's release, when
    it moves (smooth tanh edges, between reference edges) to settle (None: settle throughout); pacers: the
    bench's step pacers (pacer()'s lines each; none by default: the step is then t_max throughout).
    """
    vdd = corner.vdd
    lines = mb.deck_head(corner, f"closed loop, N = {n}")
    lines += mb.supplies(vdd) + reference_smooth(vdd, shift_at, shift, loss_at)
    # Static inputs of the logic (its straps, rtl/mdll_wrap.v): the multiplication, manual mode with the
    # preset band and code (no band search), the bias-settle count SETTLE (the bias restarts after standby).
    static = {"nsel0": (n - 8) & 1, "nsel1": (n - 8) >> 1 & 1, "manual": 1}
    static |= {f"pb{i}": bit for i, bit in enumerate(mb.bits(band, 5))}
    static |= {f"pc{i}": bit for i, bit in enumerate(mb.bits(code, 5))}
    start = settle if settle_start is None else settle_start
    strap = list(zip(mb.bits(start, 5), mb.bits(settle, 5)))     # (bit at the start, bit after the switch)
    static |= {f"ps{i}": bit for i, (bit, later) in enumerate(strap) if bit == later}
    for name, bit in static.items():
        lines.append(f"v_{name} {name} 0 {vdd if bit else 0}")
    t_switch = T_RESET + (SETTLE_SWITCH + 0.5) * mb.T_REF
    for i, (bit, later) in enumerate(strap):
        if bit != later:
            sign = 1 if later else -1
            lines.append(f"b_ps{i} ps{i} 0 v = {vdd / 2:.4f}*(1 + {sign}*tanh((time - {t_switch:.6e})/50e-12))")
    lines += smooth_pulse("stby", vdd, *standby)
    lines += smooth_step("kick", vdd, kick_at)
    # the reset is released between reference edges, smoothly (no source breakpoint)
    lines.append(f"b_rstn rstn 0 v = {vdd / 2:.4f}*(1 + tanh((time - {T_RESET:.6e})/50e-12))")
    # Analog to digital: the logic's inputs. EARLY, DIV and HIT come through kit buffers (their loads).
    lines += mb.logic_loads()
    din = ["ref", "div_l", "rstn", "early_l", "stby", "nsel0", "nsel1", "manual", "pb0", "pb1", "pb2", "pb3",
           "pb4", "pc0", "pc1", "pc2", "pc3", "pc4", "ps0", "ps1", "ps2", "ps3", "ps4", "kick", "hit_l"]
    # d_cosim takes a vector's nodes most significant bit first: din[24] ... din[0], dout[23] ... dout[0]
    msb_in = list(range(len(din) - 1, -1, -1))
    msb = list(range(23, -1, -1))
    lines.append("a_in [" + " ".join(din[i] for i in msb_in) + "] [" + " ".join(f"din{i}" for i in msb_in) + "] adc_in")
    lines.append(f".model adc_in adc_bridge(in_low={0.5 * vdd:.4f} in_high={0.5 * vdd:.4f} rise_delay=10e-12 fall_delay=10e-12)")
    lines.append("a_logic [" + " ".join(f"din{i}" for i in msb_in) + "] [" + " ".join(f"dout{i}" for i in msb) + "] logic")
    lines.append(f'.model logic d_cosim(simulation="{cosim_library()}" delay=10e-12)')
    lines.append("a_out [" + " ".join(f"dout{i}" for i in msb) + "] [" + " ".join(f"dl{i}" for i in msb) + "] dac_out")
    lines.append(f".model dac_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} input_load=1e-15 t_rise=50e-12 t_fall=50e-12)")
    # Digital to analog: each output of the logic that the core takes drives it through a kit buffer; the status
    # outputs (lock, ref_lost, cal_fail, state) go to no analog block, so the bench reads them at the bridge's
    # output nets with a wire load (no kit buffer to simulate)
    out_map = ["d0", "d1", "d2", "d3", "d4", "b0", "b1", "b2", "b3", "b4", "en", "run", "inj", "rstb", "n0", "n1",
               "lock", "reflost", "calfail", "st0", "st1", "st2", "st3", "spare"]
    status = ("lock", "reflost", "calfail", "st0", "st1", "st2", "st3", "spare")
    for index, pin in enumerate(out_map):
        source = "0" if (phase_probe and pin == "inj") else f"dl{index}"
        if pin in status:
            lines.append(f"rst_{pin} {source} {pin} 1")
            lines.append(f"cw_{pin} {pin} 0 2f")
            continue
        # EN comes as its complement through an inverter (see rtl/mdll_wrap.v): no glitch at t = 0
        cell = "sky130_fd_sc_hd__inv_2" if pin == "en" else "sky130_fd_sc_hd__buf_2"
        lines.append(f"xbuf_{pin} {source} 0 0 vdd vdd {pin} {cell}")
    # band bits above the bank's (none with the five-bit bank) get a wire load
    for pin in [f"b{i}" for i in range(mb.BAND_BITS, 5)]:
        lines.append(f"cw_{pin} {pin} 0 2f")
    lines += mb.core_instance() + mb.serializer_load()
    if pacers:
        lines.append("* the bench's step pacers: numerical devices of the bench, not part of the IP (loop.pacer)")
        for block in pacers:
            lines += block
    # The start from preset codes and voltages: XSPICE gives the bridges' outputs as 0 at the operating
    # point (the co-simulated logic is first evaluated just after t = 0), so the core's digital pins are
    # held at the logic's reset values for the operating point only (.ic without uic); the bridges take
    # over within one edge after t = 0.
    reset_levels = {"en": 1, "run": 0, "inj": 0, "rstb": 0, "n0": (n - 8) & 1, "n1": (n - 8) >> 1 & 1}
    reset_levels |= {f"d{i}": bit for i, bit in enumerate(mb.bits(code, 5))}
    reset_levels |= {f"b{i}": bit for i, bit in enumerate(mb.bits(band, mb.BAND_BITS))}
    lines.append(".ic " + " ".join(f"v({pin})={vdd if bit else 0}" for pin, bit in reset_levels.items()))
    probes = probes or MAIN_PROBES
    control = [".control", "set num_threads=1", mb.OP_CONTROL, "set wr_singlescale", "set wr_vecnames",
               # only the probes are kept: ngspice keeps every node and branch otherwise (2.2 GB by the main run's end)
               "save " + " ".join(probes),
               f"tran 5p {t_stop:.6e} 0 {t_max:.3e}", f"wrdata {data} " + " ".join(probes), "quit", ".endc"]
    return lines + control


MAIN_PROBES = ["v(ref)", "v(xcore.ring)", "v(xcore.sel)", "v(ckout)", "v(xcore.vctrl)", "v(inj)", "v(en)",
               "v(run)", "v(reflost)", "v(stby)", "v(d0)", "v(d1)", "v(d2)", "v(d3)", "v(d4)", "i(vip)", "v(early)"]


def figures(corner, n, wave, t_first, standby, t_loss, lock_only=False):
    """Every figure of the main run from its waveforms; returns (printed figures, errors, locked_at).
    lock_only: a run that ends at the standby request (N = 9, read only by lock_typical): the lock figures and
    those of the 20 cycles before standby, no standby, wake or reference-loss figures."""
    half = corner.vdd / 2
    t_nom = 1 / (n * mb.F_REF)
    time = wave["time"]
    ring_rises = measure.crossings(time, wave["v(xcore.ring)"], half, "rise")
    out_rises = measure.crossings(time, wave["v(ckout)"], half, "rise")
    windows = measure.high_windows(time, wave["v(xcore.sel)"], half)
    errors = measure.injected_errors(out_rises, ring_rises, windows, t_nom)
    t_sb, t_release = standby
    out = {}
    # lock: from the first injection to the standby request
    lock_part = [(when, error) for when, error in errors if t_first - 0.5 * mb.T_REF <= when < t_sb]
    if not lock_part:
        raise mb.BenchError("no injected cycle between the first injection and the standby request")
    cycles = measure.lock_cycles(lock_part, LOCK_TOLERANCE, mb.T_REF, t_start=t_first)
    locked_at = measure.lock_time(lock_part, LOCK_TOLERANCE)
    if cycles is None:
        print("not locked before standby: the injected cycle's error never stayed within 15 ps; lock_cycles "
              "is not printed (the rows read it as unmeasured)")
        finite = [abs(e) for _, e in lock_part if math.isfinite(e)]
        if finite:
            mb.emit("lock_final_error_ps", max(finite[-10:]) * 1e12, "largest injected-cycle error, last 10 cycles before standby")
        locked_at = math.inf
    else:
        out["lock_cycles"] = cycles
    dj_from = t_sb - DJ_CYCLES * mb.T_REF
    power = measure.mean_power(time, -wave["i(vip)"], corner.vdd, dj_from, t_sb)
    if locked_at <= dj_from:
        # the spread and its step count over the same CKOUT periods (each from its rising edge to the next)
        pp, _, points = measure.period_spread(time, out_rises, dj_from, t_sb)
        out["dj_pp_ps"] = pp * 1e12
        out["dj_steps_per_cycle_min"] = int(points.min())
        out["power_mw"] = power * 1e3
    else:
        print("dj_pp_ps and power_mw not measured: the 20 reference cycles before standby do not all lie after lock")
        mb.emit("power_unlocked_mw", power * 1e3, "mean supply power over the 20 cycles before standby, not locked")
    if lock_only:
        return out, errors, locked_at
    # standby power: EN low over the last STANDBY_READ before the release
    en_falls = measure.crossings(time, wave["v(en)"], half, "fall")
    en_falls = en_falls[(en_falls > t_sb) & (en_falls < t_release)]
    if len(en_falls) == 0:
        raise mb.BenchError("EN never fell in standby")
    read_from = max(float(en_falls[0]) + 20e-9, t_release - STANDBY_READ)
    out["standby_uw"] = measure.mean_power(time, -wave["i(vip)"], corner.vdd, read_from, t_release) * 1e6
    # relock: from injection's re-enable after the release
    inj_rises = measure.crossings(time, wave["v(inj)"], half, "rise")
    inj_rises = inj_rises[(inj_rises > t_release) & (inj_rises < t_loss)]
    if len(inj_rises) == 0:
        print("relock_cycles not measured: injection was not re-enabled after wake")
    else:
        t_inj2 = float(inj_rises[0])
        relock_part = [(when, error) for when, error in errors if t_inj2 <= when < t_loss]
        relock = measure.lock_cycles(relock_part, LOCK_TOLERANCE, mb.T_REF, t_start=t_inj2) if relock_part else None
        if relock is None:
            print("relock_cycles not measured: the injected cycle's error did not stay within 15 ps after wake")
        else:
            out["relock_cycles"] = relock
    # the output's phases through standby, wake and the reference's loss
    out["min_phase_pct"] = measure.min_phase_share(time, wave["v(ckout)"], half, t_sb, time[-1], t_nom)
    # reference loss: the flag, and the frequency on frozen codes after it
    flags = measure.crossings(time, wave["v(reflost)"], half, "rise")
    flags = flags[flags > t_loss - mb.T_REF]
    if len(flags) == 0:
        print("refloss_cycles and holdover_pct not measured: ref_lost never rose after the reference was lost")
    else:
        ref_edges = np.sort(np.concatenate([measure.crossings(time, wave["v(ref)"], half, "rise"),
                                            measure.crossings(time, wave["v(ref)"], half, "fall")]))
        out["refloss_cycles"] = measure.flag_delay(ref_edges, float(flags[0]), mb.T_REF)
        out["holdover_pct"] = measure.worst_frequency_error(out_rises, float(flags[0]), time[-1], n, n * mb.F_REF)
    return out, errors, locked_at


def phase_probe(corner, n, band, code, settle=SETTLE, settle_start=None, paced=False):
    """Step 2: the phase probe run and the reference's move, with the logic's bias-settle strap `settle`
    (the main run must use the same). Returns (shift_at, shift, t_first): the move's time and size, and the
    first injected reference edge. paced: the probe with pacer A from PACE_MARGIN reference cycles before RUN
    rises and the largest step PACED_TMAX (the main run of this bench; its steps before the reference's move
    are then the probe's); otherwise at most t_nom / 50 throughout (the agreement bench's deck)."""
    t_nom = 1 / (n * mb.F_REF)
    folder = corner.folder
    half = corner.vdd / 2
    start_strap = settle if settle_start is None else settle_start
    probe_stop = T_RESET + (start_strap + 8) * mb.T_REF
    names = ["v(ref)", "v(xcore.refi)", "v(xcore.ring)", "v(xcore.xcount.q1)", "v(xcore.xcount.q2)", "v(dl12)", "v(dl11)"]
    pace_from = ring_start(start_strap) - PACE_MARGIN * mb.T_REF
    pacers = [pacer("pace_a", PACE_A / t_nom, [(pace_from, probe_stop + 1e-9)])] if paced else []
    deck = loop_deck(corner, n, band, code, probe_stop, PACED_TMAX if paced else t_nom / 50, probes=names,
                     data="probe.txt", phase_probe=True, settle=settle, settle_start=settle_start, pacers=pacers)
    data = folder / "probe.txt"
    with cpu_account("probe"):
        if not paced:
            mb.run_ngspice(deck, folder, "probe", minutes=20)
        else:
            # paced: a checkpoint a few reference cycles after INJ's rise (from the schedule: the edge after RUN's
            # rise, then REF's falling edge); the probe ends there when the record so far already holds all that
            # first_injection reads, and runs on to probe_stop otherwise
            def enough(part):
                try:
                    part_wave = measure.read_wrdata(part, names)
                    found = first_injection(part_wave, half, t_nom)
                except (mb.BenchError, measure.MeasureError):
                    return True
                # the reference edge nearest t0 + T/4 is sure only with the record half a reference period past it
                return part_wave["time"][-1] < found[2] + t_nom / 4 + 0.6 * mb.T_REF

            pause = min(ring_start(start_strap) + 2.5 * mb.T_REF, probe_stop - 1e-9)
            if not mb.run_ngspice_with_checkpoint(deck, folder, "probe", pause, "probe_part.txt", enough, minutes=20):
                data = folder / "probe_part.txt"
    wave = measure.read_wrdata(data, names)
    print(f"probe: {len(wave['time'])} time points")
    e_m, shift, t0, start, end, t_inj = first_injection(wave, half, t_nom)
    if paced:
        runs = measure.crossings(wave["time"], wave["v(dl11)"], half, "rise")
        if len(runs) == 0 or runs[0] < pace_from + mb.T_REF:
            raise mb.BenchError(f"pacer A starts at {pace_from * 1e9:.1f} ns, not a reference cycle before RUN rises "
                                "(the logic's schedule is not ring_start's)")
        ring = measure.crossings(wave["time"], wave["v(xcore.ring)"], half, "rise")
        least, _ = measure.steps_per_cycle(wave["time"], ring, runs[0], wave["time"][-1])
        mb.emit("probe_steps_per_cycle_min", least, "time points a ring cycle in the probe, from RUN's rise")
        if least < STEP_RULE:
            raise mb.BenchError(f"the probe takes {least} time points in a ring cycle, fewer than {STEP_RULE}")
    start_phase = t_nom / 4
    if abs(shift) > MAX_SHIFT:
        start_phase -= shift - math.copysign(MAX_SHIFT, shift)
        shift = math.copysign(MAX_SHIFT, shift)
        print(f"note: the reference moves by {MAX_SHIFT * 1e9:.1f} ns at most inside its half period; "
              f"the start phase is {start_phase * 1e12:.0f} ps, not a quarter period")
    shift_at = e_m + shift / 2 - mb.T_REF / 4
    if shift_at - 0.3e-9 < t_inj:
        raise mb.BenchError("the reference's move would overlap INJ's rise")
    print(f"phase probe: INJ rises at {t_inj * 1e9:.4f} ns; first counter window {start * 1e9:.4f}-{end * 1e9:.4f} ns "
          f"ends at the free-running ring edge t0 {t0 * 1e9:.4f} ns; the reference edge at {e_m * 1e9:.4f} ns "
          f"and those after it move by {shift * 1e12:.1f} ps")
    mb.emit("start_phase_ps", start_phase * 1e12, "first injected reference edge minus the free-running ring edge")
    return shift_at, shift, e_m + shift


STANDBY_STOP = 4              # reference cycles from the standby request to RUN's fall (two synchroniser flops,
                              # SB_INJOFF, SB_STOP; RUN changes on REF's falling edge; measured 4.0 cycles, and the
                              # ring stops at its next rising edge)
WAKE_RUN = SETTLE + 4         # reference cycles from the standby release to RUN's rise (synchronisers, STANDBY's
                              # exit, WAKE's SETTLE cycles, START; measured at tt, N = 10: 24.0 cycles)


def main_schedule(t_first, lock_only):
    """The main run's times from the first injected reference edge: (standby request, release, reference loss,
    stop). lock_only: the run ends just after the standby request's time, with no request."""
    t_sb = t_first + (LOCK_SPAN + 0.5) * mb.T_REF
    t_release = t_sb + STANDBY_SPAN * mb.T_REF
    # the loss a quarter period after a REF rise: REF high (the source low), so it stays stuck high
    t_loss = t_first + (LOCK_SPAN + STANDBY_SPAN + WAKE_SPAN + 0.25) * mb.T_REF
    t_stop = t_sb + 1e-9 if lock_only else t_loss + LOSS_SPAN * mb.T_REF
    return t_sb, t_release, t_loss, t_stop


def pacer_a_windows(t_sb, t_release, t_stop, lock_only):
    """Pacer A's windows in the main run, from the logic's schedule: from PACE_MARGIN reference cycles before RUN
    rises to as many after it falls for standby, and again from as many before RUN rises after the wake's bias
    settle to the run's end; and over standby power's read window (the last STANDBY_READ of standby): read at
    the largest step instead, standby_uw fell from 189.50 to 188.83 uW (docs/loop.md). The run's own RUN edges
    are checked against the windows (cover())."""
    margin = PACE_MARGIN * mb.T_REF
    start = ring_start(SETTLE_START) - margin
    if lock_only:
        return [(start, t_stop + 1e-9)]
    return [(start, t_sb + STANDBY_STOP * mb.T_REF + margin),
            (t_release - STANDBY_READ - 1e-9, t_release + 1e-9),
            (t_release + WAKE_RUN * mb.T_REF - margin, t_stop + 1e-9)]


def cover(windows, time, run, half, t_stop):
    """Raise unless each interval of RUN high (the ring running) lies inside one pacer window with at least a
    reference cycle to spare at each end (the end of the run excepted)."""
    rises = measure.crossings(time, run, half, "rise")
    falls = measure.crossings(time, run, half, "fall")
    for rise in rises:
        later = falls[falls > rise]
        fall = float(later[0]) if len(later) else None
        for a, b in windows:
            if a + mb.T_REF <= rise and (b >= t_stop if fall is None else fall + mb.T_REF <= b):
                break
        else:
            span = f"{rise * 1e9:.1f}-" + ("end" if fall is None else f"{fall * 1e9:.1f} ns")
            raise mb.BenchError(f"RUN is high over {span}, not inside a pacer A window with a reference cycle to spare: "
                                "the logic's schedule is not the bench's (STANDBY_STOP, WAKE_RUN, ring_start)")


def known_errors(errors, t_record, t_nom):
    """The injected cycles of a record that ends at t_record whose errors are known: a window whose output
    period may not be complete in the record (it opened less than two periods and a nanosecond before the
    record's end, and reads +inf) is not known yet."""
    return [(when, error) for when, error in errors if math.isfinite(error) or when < t_record - 2 * t_nom - 1e-9]


def dj_window_readable(errors, t_first, t_check, dj_from, t_nom):
    """Whether dj_pp_ps may still be printed, from the injected cycles (time, error) of a record that ends at
    t_check, before the det_jitter window: (answer, the latest known cycle or None). The answer is False only
    when the latest known cycle is outside LOCK_TOLERANCE (or had no ring edge) and the next window, at least 0.9
    of the recent window spacing later, opens after dj_from: lock_time then comes after dj_from, and figures()
    does not print dj_pp_ps."""
    known = [(when, error) for when, error in known_errors(errors, t_check, t_nom) if when >= t_first - 0.5 * mb.T_REF]
    if not known:
        return True, None
    starts = [when for when, _ in errors]
    spacing = float(min(np.diff(starts[-6:]))) if len(starts) >= 3 else 0.0
    when, error = known[-1]
    return not (abs(error) > LOCK_TOLERANCE and when + 0.9 * spacing > dj_from), known[-1]


def dj_window_broken(errors, t_pause, dj_from, t_nom):
    """The first known injected cycle at or after dj_from outside LOCK_TOLERANCE (or with no ring edge), from a
    record that ends at t_pause inside the det_jitter window, or None. Once there is one, lock_time comes after
    dj_from and dj_pp_ps is not printed."""
    for when, error in known_errors(errors, t_pause, t_nom):
        if when >= dj_from and not abs(error) <= LOCK_TOLERANCE:
            return when, error
    return None


def dj_pacer_decision(corner, n, t_first, t_check, dj_from, t_sb):
    """decide() of the main run's checkpoints around the det_jitter window [dj_from, t_sb]. At t_check, just
    before it, pacer B goes on (its control source altered to 1) unless dj_pp_ps can no longer be printed
    (dj_window_readable); while it is on, the run pauses again 3 ns after each reference rising edge inside the
    window, and B goes off (altered to 0) for the rest of the run at the first injected cycle in the window
    outside 15 ps (dj_window_broken): dj_pp_ps is then not printed. Returns (decide, note)."""
    half = corner.vdd / 2
    t_nom = 1 / (n * mb.F_REF)
    first_k = math.floor((dj_from - t_first) / mb.T_REF) + 1
    pauses = [t_first + k * mb.T_REF + 3e-9 for k in range(first_k, first_k + DJ_CYCLES + 1)]
    pauses = [when for when in pauses if when < t_sb - 1e-9]
    note = {"on": False, "pauses": 0}

    def errors_of(part):
        wave = measure.read_wrdata(part, ["v(xcore.ring)", "v(ckout)", "v(xcore.sel)"])
        time = wave["time"]
        ring_rises = measure.crossings(time, wave["v(xcore.ring)"], half, "rise")
        out_rises = measure.crossings(time, wave["v(ckout)"], half, "rise")
        windows = measure.high_windows(time, wave["v(xcore.sel)"], half)
        return measure.injected_errors(out_rises, ring_rises, windows, t_nom), float(time[-1])

    def decide(part):
        errors, t_end = errors_of(part)
        note["pauses"] += 1
        if note["pauses"] == 1:
            on, last = dj_window_readable(errors, t_first, t_check, dj_from, t_nom)
            note["on"] = on
            what = "on" if on else "off (the latest injected cycle is outside 15 ps: dj_pp_ps cannot be printed)"
            latest = "none" if last is None else f"{last[1] * 1e12:+.1f} ps at {last[0] * 1e9:.1f} ns"
            print(f"checkpoint at {t_end * 1e9:.1f} ns: latest injected-cycle error {latest}; pacer B {what}",
                  flush=True)
            if not on:
                return True
            return mb.Resume(["alter v_pace_bctl dc = 1"], pause_at=pauses[0] if pauses else None)
        broken = dj_window_broken(errors, t_end, dj_from, t_nom)
        if broken is not None:
            note["on"] = False
            note["off_at"] = t_end
            print(f"checkpoint at {t_end * 1e9:.1f} ns: injected-cycle error {broken[1] * 1e12:+.1f} ps at "
                  f"{broken[0] * 1e9:.1f} ns in the det_jitter window: dj_pp_ps cannot be printed; pacer B off",
                  flush=True)
            return mb.Resume(["alter v_pace_bctl dc = 0"])
        later = [when for when in pauses if when > t_end + 1e-12]
        return mb.Resume([], pause_at=later[0] if later else None)

    return decide, note


def main(corner=None):
    corner = corner or mb.Corner.from_environment()
    n = nsel_from_environment(corner)
    target = n * mb.F_REF
    t_nom = 1 / target
    folder = corner.folder
    half = corner.vdd / 2

    # 1. presets
    band, lock_code, code = find_presets(corner, n, target)
    print(f"presets: band {band}, lock code {lock_code:.2f} (open loop, settled), preset DAC code {code}")

    # 2. phase probe: the free-running ring's edges, to place the first injected reference edge
    shift_at, shift, t_first = phase_probe(corner, n, band, code, settle_start=SETTLE_START, paced=True)

    # 3. the main run: lock, standby, wake, reference loss (N = 9: lock only, the only row that reads it)
    lock_only = n == 9
    t_sb, t_release, t_loss, t_stop = main_schedule(t_first, lock_only)
    dj_from = t_sb - DJ_CYCLES * mb.T_REF
    windows_a = pacer_a_windows(t_sb, t_release, t_stop, lock_only)
    pacers = [pacer("pace_a", PACE_A / t_nom, windows_a),
              pacer("pace_b", PACE_B / t_nom, [(dj_from - 1e-9, t_sb + 1e-9)], control=True)]
    deck = loop_deck(corner, n, band, code, t_stop, PACED_TMAX, shift_at=shift_at, shift=shift,
                     standby=(None, None) if lock_only else (t_sb, t_release), loss_at=None if lock_only else t_loss,
                     settle_start=SETTLE_START, pacers=pacers)
    t_check = dj_from - CHECK_BEFORE_DJ
    decide, note = dj_pacer_decision(corner, n, t_first, t_check, dj_from, t_sb)
    with cpu_account("loop"):
        mb.run_ngspice_with_checkpoint(deck, folder, "loop", t_check, "loop_part.txt", decide, minutes=70)
    wave = measure.read_wrdata(folder / "loop.txt", MAIN_PROBES)
    time = wave["time"]
    print(f"loop: {len(time)} time points" + (" (N = 9: the run ends at the standby request's time)" if lock_only else ""))
    out, errors, locked_at = figures(corner, n, wave, t_first, (t_sb, t_release), t_loss, lock_only=lock_only)
    for name in ("lock_cycles", "dj_pp_ps", "power_mw", "standby_uw", "relock_cycles", "min_phase_pct",
                 "refloss_cycles", "holdover_pct"):
        if name in out:
            mb.emit(name, out[name])
    code_trace = sum((wave[f"v(d{i})"] > half).astype(int) << i for i in range(5))
    lock_window = (time >= t_sb - DJ_CYCLES * mb.T_REF) & (time < t_sb)
    mb.emit("final_code_mean", float(np.mean(code_trace[lock_window])), "mean DAC code over the 20 cycles before standby")
    write_trace(corner, n, wave, code, t_sb)
    # the step rules, from the run's own time points: every span that a figure reads (from the first injection to
    # the run's end: lock, min_phase, relock, holdover), and the det_jitter window whenever dj_pp_ps is printed
    ring = measure.crossings(time, wave["v(xcore.ring)"], half, "rise")
    least, _ = measure.steps_per_cycle(time, ring, t_first - 0.5 * mb.T_REF, time[-1])
    mb.emit("steps_per_cycle_min", least, "time points a ring cycle, least, from the first injection to the end")
    broken = []
    if least < STEP_RULE:
        broken.append(f"{least} time points in a ring cycle where the figures read, fewer than {STEP_RULE}")
    if "dj_pp_ps" in out:
        dj_least = out["dj_steps_per_cycle_min"]
        mb.emit("dj_steps_per_cycle_min", dj_least, "time points an output period, least, over the CKOUT periods "
                "that dj_pp_ps reads")
        if dj_least < DJ_STEP_RULE:
            broken.append(f"{dj_least} time points in an output period that dj_pp_ps reads, fewer than {DJ_STEP_RULE}"
                          + ("" if note.get("on") else " (pacer B was off)"))
    draw(corner, n, time, wave, errors, code_trace)
    cover(windows_a, time, wave["v(run)"], half, t_stop)
    if broken:
        raise mb.BenchError("the step rules are broken: " + "; ".join(broken))


TRACE_NAME = "loop_trace.txt"


def write_trace(corner, n, wave, code, t_sb):
    """The run's per-cycle trace (measure.loop_trace: one row a reference cycle, the REF edge's time, the DAC
    code, VCTRL, the injected cycle's error, the free cycles' mean error, EARLY) into TRACE_NAME, and the preset
    code minus the mean code (one value a cycle) over the DJ_CYCLES reference cycles before standby.
    scripts/loop_trace.py makes the same file from a run folder."""
    half = corner.vdd / 2
    rows = measure.loop_trace(wave["time"], wave["v(ref)"], wave["v(xcore.ring)"], wave["v(ckout)"],
                              wave["v(xcore.sel)"], wave["v(xcore.vctrl)"], [wave[f"v(d{i})"] for i in range(5)],
                              half, 1 / (n * mb.F_REF), mb.T_REF, wave["v(early)"])
    final = measure.code_mean_before(rows, t_sb, DJ_CYCLES)
    measure.write_trace(rows, corner.folder / TRACE_NAME, [
        f"loop bench trace, N = {n}, {corner.name}, preset DAC code {code}, from loop.txt",
        "EARLY: v(early) half a reference period after the edge",
        f"preset_code - final_code_mean = {code - final:.4f} (final: the {DJ_CYCLES} cycles before standby)"])
    print(f"trace: {len(rows)} reference cycles in {TRACE_NAME}")
    mb.emit("preset_minus_final_code", code - final, "preset DAC code minus the mean code (one a cycle) over the "
            "20 cycles before standby")


def draw(corner, n, time, wave, errors, code_trace):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(4, 1, figsize=(6.4, 7), dpi=90, sharex=True)
    t_us = time * 1e6
    when = np.array([t for t, e in errors]) * 1e6
    error = np.array([e for t, e in errors]) * 1e12
    finite = np.isfinite(error)
    axes[0].plot(when[finite], error[finite], marker=".", lw=0.8)
    axes[0].axhspan(-15, 15, color="0.9", zorder=0)
    axes[0].set_ylabel("injected-cycle\nerror (ps)")
    axes[0].set_ylim(max(-200, np.min(error[finite], initial=-20) - 5), min(200, np.max(error[finite], initial=20) + 5))
    axes[1].step(t_us, code_trace, where="post", lw=0.6)
    axes[1].set_ylabel("DAC code")
    axes[2].plot(t_us, wave["v(xcore.vctrl)"], lw=0.8)
    axes[2].set_ylabel("VCTRL (V)")
    for offset, name in enumerate(("en", "run", "inj", "stby", "reflost")):
        axes[3].plot(t_us, wave[f"v({name})"] / corner.vdd * 0.8 + 1.2 * offset, lw=0.8)
    axes[3].set_yticks([0.4 + 1.2 * k for k in range(5)], ["EN", "RUN", "INJ", "standby", "ref_lost"], fontsize=7)
    axes[3].set_xlabel("time (us)")
    source = "the drawn ring's extraction" if mb.ring_flat(corner.netlist) else "schematic"
    axes[0].set_title(f"Lock transient, transistors ({source}), N = {n}, {corner.name} {corner.vdd} V {corner.temp:g} C", fontsize=9)
    for ax in axes:
        ax.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(corner.folder / f"loop_n{n}.png")


if __name__ == "__main__":
    try:
        main()
    except (mb.BenchError, measure.MeasureError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
