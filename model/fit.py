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
