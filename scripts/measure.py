"""Measurements of the MDLL benches: edges, periods, the injected cycle's error, lock, jitter and power.

Product code: every figure a bench prints is computed here from simulated waveforms, and
tests/test_measure.py holds it to signals with known answers. Every function fails (raises
MeasureError) on a missing, garbled or too short input rather than returning a zero.

Definitions follow the specification's limits (signoff/mdll.limits.toml):
- lock_cycles: reference cycles from the start of the run until the injected cycle's period error
  stays within 15 ps for good.
- dj_pp_ps: peak-to-peak spread of the output periods over 20 reference cycles after lock (period_spread, which
  counts the run's time points in each period it reads, for the step rule).
- power_mw: mean supply power over a window.
The injected cycle is the output period that begins at the ring's rising edge inside the SEL window:
the reference edge that the mux passes ends that period, so its length carries the phase error that the
ring gathered over its N-1 free-running cycles.
"""

from __future__ import annotations

import math
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """A measurement that cannot be made from its input."""


def read_wrdata(path, names):
    """Read an ngspice `wrdata` file written with wr_singlescale and wr_vecnames.

    Returns a dict with 'time' and one array per name in `names` (matched case-insensitively against
    the header). Raises MeasureError on a missing file, a missing column or a garbled line.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform file {path}")
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasureError(f"{path} is empty")
    header = lines[0].split()
    lower = [word.lower() for word in header]
    if not lower or lower[0] != "time":
        raise MeasureError(f"{path} has no header starting with 'time' (write it with wr_vecnames and wr_singlescale)")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if not words:
            continue
        if len(words) != len(header):
            raise MeasureError(f"{path}:{number}: {len(words)} columns where the header has {len(header)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line.strip()[:60]}") from None
    if len(rows) < 2:
        raise MeasureError(f"{path} holds fewer than two samples")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: time does not rise monotonically")
    out = {"time": data[:, 0]}
    for name in names:
        key = name.lower()
        if key not in lower:
            raise MeasureError(f"{path} has no column {name} (it has {', '.join(header[1:])})")
        out[name] = data[:, lower.index(key)]
    return out


def crossings(time, value, level, edge):
    """Times at which `value` crosses `level`, linearly interpolated; edge is 'rise' or 'fall'."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or time.ndim != 1 or len(time) < 2:
        raise MeasureError("time and value must be one-dimensional arrays of equal length, two samples or more")
    above = value >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def high_windows(time, value, level):
    """(start, end) pairs of the intervals where value is above level; an interval cut by the record's
    start or end is dropped."""
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    windows = []
    for start in rises:
        later = falls[falls > start]
        if len(later):
            windows.append((float(start), float(later[0])))
    return windows


def injected_errors(out_rises, ring_rises, sel_windows, t_nominal):
    """Period error of the injected output cycle, one per SEL window, as (time, error) pairs.

    out_rises: rising-edge times of the output; ring_rises: rising-edge times of the ring node that the
    mux feeds back; sel_windows: (start, end) of each SEL pulse; t_nominal: the nominal output period.
    The injected cycle starts at the first output rise after the ring's rise inside the window. A window
    with no ring rise in it, or one whose output period is not complete in the record, gives an error of
    +inf (the ring was not where injection expects it): it is never a zero.
    """
    if t_nominal <= 0:
        raise MeasureError("the nominal period must be positive")
    out_rises, ring_rises = np.asarray(out_rises, float), np.asarray(ring_rises, float)
    result = []
    for start, end in sel_windows:
        inside = ring_rises[(ring_rises > start) & (ring_rises < end)]
        if len(inside) != 1:
            result.append((start, math.inf))
            continue
        after = out_rises[out_rises > inside[0]]
        if len(after) < 2:
            result.append((start, math.inf))
            continue
        result.append((start, float(after[1] - after[0] - t_nominal)))
    return result


def lock_time(errors, tolerance, settled=10):
    """Time of the first injected cycle after which every error stays within tolerance.

    errors: (time, error) pairs in time order. At least `settled` cycles must follow inside tolerance
    (the lock cycle itself included); otherwise the loop did not lock within the record: None.
    """
    if tolerance <= 0:
        raise MeasureError("the tolerance must be positive")
    if not errors:
        raise MeasureError("no injected cycle to judge")
    times = [time for time, _ in errors]
    if any(b <= a for a, b in zip(times, times[1:])):
        raise MeasureError("injected cycles are not in time order")
    inside = [abs(error) <= tolerance for _, error in errors]
    first = len(inside)
    while first > 0 and inside[first - 1]:
        first -= 1
    if len(inside) - first < settled:
        return None
    return errors[first][0]


def lock_cycles(errors, tolerance, t_reference, t_start=0.0, settled=10):
    """Reference cycles from t_start until lock (see lock_time), to the nearest cycle; None when not locked."""
    if t_reference <= 0:
        raise MeasureError("the reference period must be positive")
    when = lock_time(errors, tolerance, settled)
    if when is None:
        return None
    return int(round((when - t_start) / t_reference))


def peak_to_peak_periods(rises, t_from, t_to):
    """Peak-to-peak spread of the periods between rising edges that lie within [t_from, t_to]."""
    rises = np.asarray(rises, float)
    chosen = rises[(rises >= t_from) & (rises <= t_to)]
    if len(chosen) < 3:
        raise MeasureError(f"fewer than three edges between {t_from:.4g} s and {t_to:.4g} s")
    periods = np.diff(chosen)
    return float(periods.max() - periods.min()), periods


def period_spread(time, rises, t_from, t_to):
    """The output periods that dj_pp_ps reads, their peak-to-peak spread and the run's time points in each.

    The periods are those between consecutive rising edges that lie within [t_from, t_to] (as
    peak_to_peak_periods reads them); the points of a period are the run's own time points t with
    rise_k < t <= rise_k+1, counted over exactly those periods, so that the step rule (at least 200 points a
    cycle where jitter is read) is held over every period the spread reads and over nothing else: a period
    whose edges are the output's, not the ring's, is counted however the two are offset. Returns (spread,
    periods, points). Raises on time points that are not finite or do not rise, rising edges that are not
    finite or not in increasing order, fewer than three edges in the window, or an edge read outside the run."""
    time, rises = np.asarray(time, float), np.asarray(rises, float)
    if time.ndim != 1 or not np.all(np.isfinite(time)) or rises.ndim != 1 or not np.all(np.isfinite(rises)):
        raise MeasureError("the time points and the rising edges must be one-dimensional and finite")
    if not (math.isfinite(t_from) and math.isfinite(t_to)) or t_to <= t_from:
        raise MeasureError("the read window is empty or not finite")
    _, points = steps_per_cycle(time, rises, t_from, t_to)      # checks the order of both
    spread, periods = peak_to_peak_periods(rises, t_from, t_to)  # the same edges: at least three
    chosen = rises[(rises >= t_from) & (rises <= t_to)]
    if chosen[0] < time[0] or chosen[-1] > time[-1]:
        raise MeasureError("an edge of the window lies outside the run's time points")
    return spread, periods, points


def mean_power(time, current, volts, t_from, t_to):
    """Mean power delivered by a supply over [t_from, t_to]: volts times the mean of current.

    current is the current out of the supply's positive terminal (the sign that makes a load positive);
    ngspice's i(vsource) is the opposite, so pass its negative.
    """
    time, current = np.asarray(time, float), np.asarray(current, float)
    if t_to <= t_from:
        raise MeasureError("the power window is empty")
    if t_from < time[0] or t_to > time[-1]:
        raise MeasureError("the power window lies outside the record")
    grid = np.linspace(t_from, t_to, 20001)
    mean = np.trapezoid(np.interp(grid, time, current), grid) / (t_to - t_from)
    return float(volts * mean)


def mean_frequency(rises, t_from, t_to):
    """Mean frequency from the rising edges within [t_from, t_to]: (edges - 1) over their span."""
    rises = np.asarray(rises, float)
    chosen = rises[(rises >= t_from) & (rises <= t_to)]
    if len(chosen) < 3:
        raise MeasureError(f"fewer than three edges between {t_from:.4g} s and {t_to:.4g} s: no oscillation")
    return float((len(chosen) - 1) / (chosen[-1] - chosen[0]))


def window_frequency(rises, t_from, t_to):
    """Mean frequency over exactly [t_from, t_to]: the cycles the rising edges count in it, over its length.

    The cycle count at a time between two rising edges is interpolated linearly between them, so a window of
    whole periods of a slower modulation (the reference's, at 100 MHz) weighs every part of it once, however
    many ring cycles fit. Needs a rising edge at or before t_from and one at or after t_to.
    """
    rises = np.asarray(rises, float)
    if t_to <= t_from:
        raise MeasureError("the frequency window is empty")
    if len(rises) < 2 or np.any(np.diff(rises) <= 0):
        raise MeasureError("window frequency needs two or more rising edges in increasing order")
    if rises[0] > t_from or rises[-1] < t_to:
        raise MeasureError(f"the edges ({rises[0]:.4g}..{rises[-1]:.4g} s) do not cover the window "
                           f"{t_from:.4g}..{t_to:.4g} s: no oscillation there")
    count = np.arange(len(rises), dtype=float)
    cycles = np.interp(t_to, rises, count) - np.interp(t_from, rises, count)
    return float(cycles / (t_to - t_from))


def band_figures(f_min, f_max):
    """The band bench's figures from each band's lowest and highest frequency (band 0 the slowest).

    Returns (f_low, f_high, overlap_pct, worst_band): f_low is band 0's lowest frequency, f_high the
    last band's highest, overlap_pct the least over adjacent bands of the shared part of their two ranges,
    (min(f_max[k], f_max[k+1]) - max(f_min[k], f_min[k+1])) / f_min[k+1] * 100, and worst_band the k where
    it is least. Where band k+1 continues band k (it starts and ends higher), that is the specification's
    (f_max[k] - f_min[k+1]) / f_min[k+1]; where band k+1 falls back below band k (a bank bit with the wrong
    weight) the two ranges share only what they really share, so a band that does not continue the one
    below counts as the gap it leaves, never as a large overlap.
    """
    f_min, f_max = list(f_min), list(f_max)
    if len(f_min) != len(f_max) or len(f_min) < 2:
        raise MeasureError("band figures need two bands or more, each with its lowest and highest frequency")
    if any(not (math.isfinite(a) and math.isfinite(b) and 0 < a < b) for a, b in zip(f_min, f_max)):
        raise MeasureError("each band needs finite frequencies with its highest above its lowest")
    overlaps = [(min(f_max[k], f_max[k + 1]) - max(f_min[k], f_min[k + 1])) / f_min[k + 1] * 100
                for k in range(len(f_min) - 1)]
    worst = min(range(len(overlaps)), key=lambda k: overlaps[k])
    return f_min[0], f_max[-1], overlaps[worst], worst


def phases(time, value, level, t_from, t_to):
    """Durations of the complete high and low phases of a clock within [t_from, t_to].

    A phase counts only when both its bounding crossings of `level` lie inside the interval. Returns two
    arrays (high, low). Raises when the interval holds fewer than two crossings.
    """
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    rises = rises[(rises >= t_from) & (rises <= t_to)]
    falls = falls[(falls >= t_from) & (falls <= t_to)]
    edges = sorted([(t, 1) for t in rises] + [(t, 0) for t in falls])
    if len(edges) < 2:
        raise MeasureError(f"fewer than two edges between {t_from:.4g} s and {t_to:.4g} s")
    high, low = [], []
    for (t_a, kind_a), (t_b, kind_b) in zip(edges, edges[1:]):
        if kind_a == kind_b:
            raise MeasureError(f"two {'rising' if kind_a else 'falling'} crossings in a row at {t_a:.6g} s")
        (high if kind_a == 1 else low).append(t_b - t_a)
    return np.array(high), np.array(low)


def min_phase_share(time, value, level, t_from, t_to, t_nominal):
    """The shortest complete high or low phase within [t_from, t_to], as a share of t_nominal (percent)."""
    if t_nominal <= 0:
        raise MeasureError("the nominal period must be positive")
    high, low = phases(time, value, level, t_from, t_to)
    both = np.concatenate([high, low])
    if len(both) == 0:
        raise MeasureError("no complete phase in the interval")
    return float(both.min() / t_nominal * 100)


def flag_delay(ref_edges, flag_rise, t_reference):
    """Nominal reference periods from the last reference edge (rising or falling) before a flag's rise
    until the flag rises. ref_edges: the reference's edge times; raises when no edge precedes the flag."""
    if t_reference <= 0:
        raise MeasureError("the reference period must be positive")
    ref_edges = np.asarray(ref_edges, float)
    before = ref_edges[ref_edges < flag_rise]
    if len(before) == 0:
        raise MeasureError("no reference edge before the flag")
    return float((flag_rise - before.max()) / t_reference)


def worst_frequency_error(rises, t_from, t_to, cycles, f_nominal):
    """Largest |f - f_nominal| / f_nominal (percent) over consecutive groups of `cycles` periods of the
    rising edges within [t_from, t_to]; raises when fewer than one whole group lies inside."""
    if cycles < 1 or f_nominal <= 0:
        raise MeasureError("cycles must be at least 1 and the nominal frequency positive")
    rises = np.asarray(rises, float)
    chosen = rises[(rises >= t_from) & (rises <= t_to)]
    groups = (len(chosen) - 1) // cycles
    if groups < 1:
        raise MeasureError(f"fewer than {cycles + 1} edges between {t_from:.4g} s and {t_to:.4g} s")
    worst = 0.0
    for k in range(groups):
        span = chosen[(k + 1) * cycles] - chosen[k * cycles]
        error = abs(cycles / span - f_nominal) / f_nominal * 100
        worst = max(worst, error)
    return float(worst)


def step_settle(errors, t_kick, t_reference, before=10, settled=10, share=math.exp(-1)):
    """Settling of the injected cycle's period error after a phase step at t_kick (the agreement bench).

    errors: (time, error) pairs of the injected cycles, in time order, one a reference cycle. Each cycle is
    numbered by the reference edge nearest it, k = round((time - t_kick) / t_reference): cycle 0 is the
    window at the kicked cycle's opening edge (it carries the cycle before the kick), cycle 1 the first
    that the kick moves. The baseline is the mean error over cycles -before+1 .. 0; the response is
    d_k = e_k - baseline for k >= 1, and its peak p the d_k of largest magnitude, at cycle k_p. The
    settling time is the time from t_kick until |d| first falls to share * |p| (1/e by default) after the
    peak: the first cycle j > k_p with |d_j| <= share |p|, interpolated linearly between cycles j - 1 and
    j, in reference periods (a fraction of a cycle, not rounded). At least `settled` cycles must follow
    cycle j, and over the record's last `settled` cycles |d| must stay below half the peak (the response
    has died away and does not come back). Returns (cycles, peak, baseline).

    Raises MeasureError on too few cycles before or after the kick, a missing or doubled cycle, a cycle
    that is not finite (no ring edge where the injection expects it), a response whose peak does not
    reach twice the baseline's own spread (no step), or a response that does not fall to share |p|, or
    does not stay below half the peak at the record's end (not settled).
    """
    if t_reference <= 0 or not 0 < share < 1:
        raise MeasureError("the reference period must be positive and the share inside (0, 1)")
    if before < 2 or settled < 1:
        raise MeasureError("at least two cycles before the kick and one after the crossing are needed")
    times = [time for time, _ in errors]
    if any(b <= a for a, b in zip(times, times[1:])):
        raise MeasureError("injected cycles are not in time order")
    numbered = [(int(round((time - t_kick) / t_reference)), error) for time, error in errors]
    numbers = [k for k, _ in numbered]
    if len(set(numbers)) != len(numbers):
        raise MeasureError("two injected cycles fall on one reference edge")
    pre = [error for k, error in numbered if -before < k <= 0]
    post = [(k, error) for k, error in numbered if k >= 1]
    if len(pre) < before or numbers.count(0) != 1:
        raise MeasureError(f"{len(pre)} injected cycles up to the kick, {before} needed for the baseline")
    if len(post) < settled + 2:
        raise MeasureError(f"{len(post)} injected cycles after the kick: too few to judge the settling")
    if [k for k, _ in post] != list(range(1, len(post) + 1)):
        raise MeasureError("an injected cycle after the kick is missing")
    if not all(math.isfinite(error) for error in pre) or not all(math.isfinite(error) for _, error in post):
        raise MeasureError("an injected cycle around the kick is not finite (no ring edge in its window)")
    baseline = float(np.mean(pre))
    spread = max(abs(error - baseline) for error in pre)
    dev = np.array([error - baseline for _, error in post])
    peak = float(dev[np.argmax(np.abs(dev))])
    if abs(peak) <= 2 * spread:
        raise MeasureError(f"no step: the response's peak {abs(peak):.3g} does not reach twice the baseline's "
                           f"spread {spread:.3g}")
    level = share * abs(peak)
    k_peak = int(np.argmax(np.abs(dev)))
    below = np.nonzero(np.abs(dev[k_peak + 1:]) <= level)[0]
    if len(below) == 0:
        raise MeasureError(f"the response has not settled: it does not fall to {share:.3g} of its peak in the record")
    j = k_peak + 1 + int(below[0])
    if len(dev) - (j + 1) < settled:
        raise MeasureError("the response has not settled: too few cycles in the record after it falls")
    if np.max(np.abs(dev[-settled:])) >= 0.5 * abs(peak):
        raise MeasureError("the response has not settled: at the record's end it is back above half its peak")
    a, b = abs(dev[j - 1]), abs(dev[j])
    # cycle j is numbered j + 1 (the response starts at cycle 1)
    return float(j + (a - level) / (a - b)), peak, baseline


def steps_per_cycle(time, rises, t_from, t_to):
    """Time points a cycle, from a run's own time points: for each pair of consecutive rising edges that both
    lie within [t_from, t_to], the number of time points t with rise_k < t <= rise_k+1. Returns (the least
    count, the array of counts). The step rules (at least 50 points a ring cycle where frequency or phase is
    read, at least 200 where deterministic jitter is) compare the least count. Raises on time points that do
    not rise, or when the span holds no complete cycle."""
    time, rises = np.asarray(time, float), np.asarray(rises, float)
    if time.ndim != 1 or len(time) < 2 or np.any(np.diff(time) <= 0):
        raise MeasureError("the time points must be one-dimensional, two or more, rising")
    if rises.ndim != 1 or np.any(np.diff(rises) <= 0):
        raise MeasureError("the rising edges must be one-dimensional and in increasing order")
    chosen = rises[(rises >= t_from) & (rises <= t_to)]
    if len(chosen) < 2:
        raise MeasureError(f"no complete cycle between {t_from:.4g} s and {t_to:.4g} s")
    # the index of the first time point after each edge: points in (edge_k, edge_k+1] are its cycle's
    index = np.searchsorted(time, chosen, side="right")
    counts = np.diff(index)
    return int(counts.min()), counts


def points_per_cycle(time, rises, t_from, t_to):
    """The fewest simulator time points in one ring cycle over a read window: for every cycle (from one rising
    edge to the next) that overlaps [t_from, t_to], the number of the run's own time points t with
    r_k <= t < r_(k+1). `time` is the run's time axis as written (wrdata, one row per accepted step), `rises`
    the ring's rising edges. Fails on an unordered time axis, unordered edges or a window that no whole cycle
    overlaps (no cycle read there)."""
    time, rises = np.asarray(time, float), np.asarray(rises, float)
    if time.ndim != 1 or len(time) < 2 or not np.all(np.isfinite(time)) or np.any(np.diff(time) < 0):
        raise MeasureError("the time axis must be one-dimensional, finite and in order, two points or more")
    if t_to <= t_from:
        raise MeasureError("the read window is empty")
    if rises.ndim != 1 or not np.all(np.isfinite(rises)) or np.any(np.diff(rises) <= 0):
        raise MeasureError("the rising edges must be finite and in increasing order")
    starts, ends = rises[:-1], rises[1:]
    chosen = (ends > t_from) & (starts < t_to)
    if not np.any(chosen):
        raise MeasureError(f"no whole ring cycle overlaps {t_from:.4g}..{t_to:.4g} s: no points per cycle to count")
    counts = np.searchsorted(time, ends[chosen], "left") - np.searchsorted(time, starts[chosen], "left")
    return int(np.min(counts))


# ---------------------------------------------------------------- the loop bench's per-cycle trace

TRACE_COLUMNS = ("t_ref_ns", "code", "vctrl_v", "inj_err_ps", "free_err_ps", "early")


def loop_trace(time, ref, ring, ckout, sel, vctrl, bits, level, t_nominal, t_reference=1e-8, early=None,
               sample_delay=0.0):
    """The closed loop's record, one row a reference cycle (the cycle from one REF rising edge to the next).

    time: the run's time axis; ref, ring, ckout, sel, vctrl: the reference (REF at the core's pin), the ring
    node, the output, the mux's SEL and VCTRL; bits: the DAC's pins D0..D4 (D0 first); level: the logic
    threshold (VDD / 2); t_nominal: the nominal output period; early: the quantizer's EARLY, or None when the
    record does not hold it. Each row is a dict:
      t_ref_ns     the REF rising edge that opens the cycle
      code         the DAC code at the pins half a reference period after that edge (the code over the cycle)
      vctrl_v      VCTRL's mean over the cycle
      inj_err_ps   the injected cycle's period error (injected_errors: the output period that begins at the
                   first output rise after the ring's rise inside a SEL window) of the window whose ring
                   edge lies nearest this REF edge; nan when no window belongs to the cycle, +inf when its
                   window held no single ring rise or its output period is not complete
      free_err_ps  the mean error (period - t_nominal) of the output periods that begin inside the cycle,
                   the injected one left out; nan when there is none
      early        EARLY half a reference period after the edge (the quantizer's decision at this edge);
                   with early=None, derived: the ring's level sample_delay after the REF edge (RING high:
                   early; sample_delay the delay from REF to the quantizer's clock, the core's buffered REF)
    Only cycles whose next REF edge lies in the record are rows. Raises MeasureError on mismatched arrays or
    a record with no whole reference cycle.
    """
    if t_nominal <= 0 or t_reference <= 0:
        raise MeasureError("the nominal and reference periods must be positive")
    if not 0 <= sample_delay < 0.5 * t_reference:
        raise MeasureError(f"the quantizer's sample delay {sample_delay:.3g} s is outside 0..T_REF/2")
    time = np.asarray(time, float)
    arrays = [ref, ring, ckout, sel, vctrl] + list(bits) + ([] if early is None else [early])
    if len(bits) != 5:
        raise MeasureError(f"the DAC has 5 bits, {len(bits)} given")
    for array in arrays:
        if np.shape(array) != time.shape:
            raise MeasureError("every signal of the trace needs one value a time point")
    refs = crossings(time, ref, level, "rise")
    if len(refs) < 2:
        raise MeasureError("the record holds no whole reference cycle")
    if np.any(np.abs(np.diff(refs) - t_reference) > 0.5 * t_reference):
        raise MeasureError("the reference's rising edges are not one reference period apart")
    ring_rises = crossings(time, ring, level, "rise")
    out_rises = crossings(time, ckout, level, "rise")
    vctrl = np.asarray(vctrl, float)
    # the injected cycles: (the ring's edge in the window, the injected period's start, its error)
    injected = []
    for start, end in high_windows(time, sel, level):
        inside = ring_rises[(ring_rises > start) & (ring_rises < end)]
        if len(inside) != 1:
            injected.append((0.5 * (start + end), None, math.inf))
            continue
        after = out_rises[out_rises > inside[0]]
        if len(after) < 2:
            injected.append((float(inside[0]), None, math.inf))
            continue
        injected.append((float(inside[0]), float(after[0]), float(after[1] - after[0] - t_nominal)))
    owner = {}
    for t0, begin, error in injected:
        k = int(np.argmin(np.abs(refs - t0)))
        owner[k] = (begin, error)
    starts = {begin for begin, _ in owner.values() if begin is not None}
    rows = []
    for k in range(len(refs) - 1):
        t_k, t_next = float(refs[k]), float(refs[k + 1])
        mid = t_k + 0.5 * t_reference
        code = sum(int(np.interp(mid, time, np.asarray(b, float)) > level) << i for i, b in enumerate(bits))
        inside = (time >= t_k) & (time <= t_next)
        tt, vv = time[inside], vctrl[inside]
        mean_v = float(np.trapezoid(vv, tt) / (tt[-1] - tt[0])) if len(tt) >= 2 else float(np.interp(mid, time, vctrl))
        error = owner.get(k, (None, math.nan))[1]
        free = []
        for a, b in zip(out_rises[:-1], out_rises[1:]):
            if t_k <= a < t_next and float(a) not in starts:
                free.append(b - a - t_nominal)
        if early is not None:
            decision = int(np.interp(mid, time, np.asarray(early, float)) > level)
        else:
            decision = int(np.interp(t_k + sample_delay, time, np.asarray(ring, float)) > level)
        rows.append({"t_ref_ns": t_k * 1e9, "code": code, "vctrl_v": mean_v, "inj_err_ps": error * 1e12,
                     "free_err_ps": float(np.mean(free)) * 1e12 if free else math.nan, "early": decision})
    return rows


def write_trace(rows, path, notes=()):
    """The trace as text: '#' lines (notes), a header of TRACE_COLUMNS, one row a reference cycle."""
    if not rows:
        raise MeasureError("an empty trace is not written")
    lines = [f"# {note}" for note in notes] + [" ".join(TRACE_COLUMNS)]
    for row in rows:
        lines.append(f"{row['t_ref_ns']:.4f} {row['code']:d} {row['vctrl_v']:.5f} {row['inj_err_ps']:.2f} "
                     f"{row['free_err_ps']:.2f} {row['early']:d}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_trace(path):
    """A trace written by write_trace: (rows, notes). Raises MeasureError on a missing file, a missing or
    different header, a row of the wrong length or a value that does not parse, rows out of time order, a code
    outside 0..31 or an EARLY other than 0 or 1."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no trace file {path}")
    notes, rows, header = [], [], None
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if line.startswith("#"):
            notes.append(line[1:].strip())
            continue
        words = line.split()
        if not words:
            continue
        if header is None:
            header = tuple(words)
            if header != TRACE_COLUMNS:
                raise MeasureError(f"{path}:{number}: header {' '.join(words)}, not {' '.join(TRACE_COLUMNS)}")
            continue
        if len(words) != len(TRACE_COLUMNS):
            raise MeasureError(f"{path}:{number}: {len(words)} values where the header has {len(TRACE_COLUMNS)}")
        try:
            row = {"t_ref_ns": float(words[0]), "code": int(words[1]), "vctrl_v": float(words[2]),
                   "inj_err_ps": float(words[3]), "free_err_ps": float(words[4]), "early": int(words[5])}
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line.strip()[:60]}") from None
        if not 0 <= row["code"] <= 31 or row["early"] not in (0, 1) or not math.isfinite(row["t_ref_ns"]):
            raise MeasureError(f"{path}:{number}: code, EARLY or time out of range")
        if rows and row["t_ref_ns"] <= rows[-1]["t_ref_ns"]:
            raise MeasureError(f"{path}:{number}: the rows are not in time order")
        rows.append(row)
    if header is None or not rows:
        raise MeasureError(f"{path} holds no trace rows")
    return rows, notes


def code_mean_before(rows, t_to, cycles=20):
    """Mean DAC code over the last `cycles` trace rows that open before t_to (s); raises when fewer lie there."""
    chosen = [row["code"] for row in rows if row["t_ref_ns"] * 1e-9 < t_to][-cycles:]
    if len(chosen) < cycles:
        raise MeasureError(f"{len(chosen)} reference cycles before {t_to * 1e9:.1f} ns, {cycles} needed")
    return float(np.mean(chosen))


def window_hits(ref_rises, sel_windows):
    """For each reference rising edge, whether it falls inside a SEL window (start < t < end): the window-hit
    sample that mdll_core's HIT flop takes. ref_rises and the windows must each be in time order; a window
    whose end is not after its start is garbled input."""
    ref_rises = np.asarray(ref_rises, float)
    if ref_rises.ndim != 1 or np.any(np.diff(ref_rises) <= 0):
        raise MeasureError("reference edges must be a one-dimensional array in increasing time order")
    starts = np.asarray([w[0] for w in sel_windows], float)
    ends = np.asarray([w[1] for w in sel_windows], float)
    if np.any(ends <= starts) or np.any(np.diff(starts) <= 0) or np.any(starts[1:] < ends[:-1]):
        raise MeasureError("SEL windows must be (start, end) pairs with end after start, in order, not overlapping")
    hits = np.zeros(len(ref_rises), bool)
    if len(starts) == 0:
        return hits
    index = np.searchsorted(starts, ref_rises, side="left") - 1     # the last window that starts before the edge
    valid = index >= 0
    hits[valid] = ref_rises[valid] < ends[index[valid]]
    hits[valid] &= ref_rises[valid] > starts[index[valid]]
    return hits


def realign_figures(ref_rises, sel_windows, run_falls, t_from, hold=10):
    """The lost-window case's figures, from the reference's rising edges, the SEL windows and RUN's falls.

    Cycles are counted on the reference edges from t_from (k = 0 the first edge at or after t_from: the first that
    a window should hold once injection is on). lost_cycle: the first k whose edge misses every window (None:
    never lost). realign_cycle: the k of the last reference edge before RUN's first fall after the lost edge (the
    logic's restart; None: no restart). resume_cycle: the first k after that fall (after the lost edge when there is
    no restart: a window that came back by itself) from which `hold` edges in a row each fall inside a window
    (None: not within the record). restarts: RUN's falls after t_from. Returns a dict, with hits (the window-hit of
    every edge from k = 0)."""
    if hold < 1:
        raise MeasureError("hold must be at least one edge")
    ref_rises = np.asarray(ref_rises, float)
    edges = ref_rises[ref_rises >= t_from]
    if len(edges) == 0:
        raise MeasureError("no reference edge at or after t_from")
    hits = window_hits(edges, sel_windows)
    run_falls = np.sort(np.asarray(run_falls, float))
    out = {"hits": hits, "lost_cycle": None, "realign_cycle": None, "resume_cycle": None,
           "restarts": int(np.sum(run_falls > t_from))}
    misses = np.nonzero(~hits)[0]
    if len(misses) == 0:
        return out
    lost = int(misses[0])
    out["lost_cycle"] = lost
    falls = run_falls[run_falls > edges[lost]]
    if len(falls) == 0:
        k_from, t_fall = lost + 1, float(edges[lost])
    else:
        t_fall = float(falls[0])
        out["realign_cycle"] = int(np.nonzero(edges < t_fall)[0][-1])
        k_from = out["realign_cycle"] + 1
    for k in range(k_from, len(edges) - hold + 1):
        if edges[k] > t_fall and hits[k:k + hold].all():
            out["resume_cycle"] = k
            break
    return out
