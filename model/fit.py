"""Measurements that turn the model bench's waveforms into the model's parameters.

Each raises FitError on an input it can't judge (too few edges, a record that does not settle, a step that
is not there); none returns 0 in its place.
"""

from __future__ import annotations

import math

import numpy as np


class FitError(ValueError):
    """A waveform from which the parameter can't be read."""


def mean_period(rises, t_from, t_to):
    """Mean period over [t_from, t_to] from the rising edges, by the edge count interpolated at both ends
    (the window need not start or end on an edge, so a whole reference period can be averaged)."""
    rises = np.asarray(rises, float)
    if t_to <= t_from:
        raise FitError("the window is empty")
    if len(rises) < 2 or rises[0] > t_from or rises[-1] < t_to:
        raise FitError(f"the edges do not span {t_from:.4g} s to {t_to:.4g} s")
    index = np.arange(len(rises), dtype=float)
    cycles = float(np.interp(t_to, rises, index) - np.interp(t_from, rises, index))
    if cycles < 2:
        raise FitError("fewer than two cycles in the window")
    return (t_to - t_from) / cycles


def first_order_step(time, value, t_step, t_end):
    """Time constant of a first-order step response that starts at t_step, read until t_end.

    The start level is the value at t_step, the end level the value at t_end; tau = (t90 - t10) / ln 9 from
    the 10% and 90% crossings (a delay before the response does not enter). Returns (tau, start, end)."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if t_step < time[0] or t_end > time[-1] or t_end <= t_step:
        raise FitError("the step window lies outside the record")
    start = float(np.interp(t_step, time, value))
    end = float(np.interp(t_end, time, value))
    span = end - start
    if abs(span) < 1e-6:
        raise FitError("no step in the record")
    chosen = (time >= t_step) & (time <= t_end)
    t, rel = time[chosen], (value[chosen] - start) / span
    crossing = {}
    for share in (0.1, 0.9):
        above = np.nonzero(rel >= share)[0]
        if len(above) == 0 or above[0] == 0:
            raise FitError(f"the response never crosses {share:.0%}")
        i = above[0]
        crossing[share] = t[i - 1] + (share - rel[i - 1]) * (t[i] - t[i - 1]) / (rel[i] - rel[i - 1])
    tau = (crossing[0.9] - crossing[0.1]) / math.log(9)
    if not tau > 0:
        raise FitError("the step's time constant is not positive")
    # settled: over the window's last time constant the value moves by less than 5 % of the step
    late = float(np.interp(t_end - tau, time, value))
    if abs(end - late) > 0.05 * abs(span):
        raise FitError("the record ends before the step has settled")
    return float(tau), start, end


def settle_time(time, value, t_from, tolerance):
    """Time from t_from until value stays within tolerance of its final value (the last sample).

    Raises FitError when it is outside at the record's end-minus-5% (it has not settled within the record)."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if tolerance <= 0:
        raise FitError("the tolerance must be positive")
    if t_from < time[0] or t_from >= time[-1]:
        raise FitError("t_from lies outside the record")
    final = value[-1]
    chosen = time >= t_from
    t, v = time[chosen], value[chosen]
    outside = np.nonzero(np.abs(v - final) > tolerance)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if t[last] > t_from + 0.95 * (t[-1] - t_from):
        raise FitError("the value has not settled within the record")
    return float(t[last + 1] - t_from)


def start_drift_periods(rises, t_start, steady, floor=1e-3, span=20e-9):
    """Start-up drift of the ring period, T(t) = T_ss (1 + A exp(-(t - t_start) / tau)), from the periods
    themselves: the period from each rising edge r_k (t_start <= r_k < t_start + span) to the next is taken
    as T(r_k); its deviation m_k = T_k / steady - 1 is fitted, ln|m_k| = ln|A| - (r_k - t_start) / tau, by
    least squares over the periods from the first one on while |m_k| stays at or above `floor` with the
    first one's sign (the tail below the floor is the settled ring's own scatter). Returns (A, tau); no
    drift when the first period lies within the floor: (0, the first period). A drift that does not decay,
    or is read from fewer than two periods, is an error."""
    rises = np.asarray(rises, float)
    if steady <= 0 or floor <= 0 or span <= 0:
        raise FitError("the steady period, the floor and the span must be positive")
    if len(rises) < 2 or np.any(np.diff(rises) <= 0):
        raise FitError("the rising edges are fewer than two or not in time order")
    edges = rises[(rises >= t_start) & (rises < t_start + span)]
    following = rises[rises > t_start]
    if len(edges) < 1 or len(following) <= len(edges):
        raise FitError(f"no whole period after the start at {t_start:.4g} s")
    periods = following[1:len(edges) + 1] - edges
    dev = periods / steady - 1
    if abs(dev[0]) < floor:
        return 0.0, float(periods[0])
    sign = 1.0 if dev[0] > 0 else -1.0
    count = 0
    while count < len(dev) and sign * dev[count] >= floor:
        count += 1
    if count < 2:
        raise FitError(f"the start-up drift lies over the floor for one period only ({dev[0]:+.4f}, then "
                       f"{dev[1] if len(dev) > 1 else float('nan'):+.4f}): no time constant to read")
    t = edges[:count] - t_start
    slope, intercept = np.polyfit(t, np.log(sign * dev[:count]), 1)
    if not slope < 0:
        raise FitError(f"the start-up drift does not decay over its first {count} periods "
                       f"({dev[0]:+.4f} to {dev[count - 1]:+.4f})")
    return float(sign * math.exp(intercept)), float(-1.0 / slope)


def start_drift(window_means, steady, window):
    """Start-up drift of the ring period, T(t) = T_ss (1 + A exp(-t / tau)), from the mean periods over two
    consecutive windows of length `window` after the start: m_i = mean_i / T_ss - 1 = A tau/W (1 - r) r^i,
    r = exp(-W / tau). Returns (A, tau); a drift that does not decay (r outside (0, 1)) is an error."""
    if steady <= 0 or window <= 0:
        raise FitError("the steady period and the window must be positive")
    m1, m2 = (mean / steady - 1 for mean in window_means)
    if abs(m1) < 1e-3:
        return 0.0, window      # below 0.1 %: no drift to speak of
    ratio = m2 / m1
    if not 0 < ratio < 1:
        raise FitError(f"the start-up drift does not decay ({m1:.4f} then {m2:.4f})")
    tau = -window / math.log(ratio)
    amplitude = m1 * window / (tau * (1 - ratio))
    return float(amplitude), float(tau)
