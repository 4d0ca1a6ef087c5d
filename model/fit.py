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


# ---------------------------------------------------------------- the measured plant, from a closed-loop record

GRID_STEP = 0.1e-9          # the closed-loop fits resample the record on this grid
SMOOTH = 1.2e-9             # and average VCTRL over this span (the ring's ripple on it)
DAC_TAUS = np.arange(15e-9, 61e-9, 1e-9)
KICK_PEAKS = np.arange(2e-9, 31e-9, 1e-9)
GEN_TAUS = np.arange(0.0, 41e-9, 1e-9)
GEN_DELAYS = np.arange(0.0, 10.5e-9, 0.5e-9)


def held_lowpass(time, u, tau):
    """A first-order lag of tau on u (each sample held until the next), from y = u at the first sample."""
    u = np.asarray(u, float)
    if tau <= 0:
        return u.copy()
    y = np.empty_like(u)
    y[0] = u[0]
    a = np.exp(-np.diff(np.asarray(time, float)) / tau)
    for i in range(1, len(u)):
        y[i] = u[i - 1] + (y[i - 1] - u[i - 1]) * a[i - 1]
    return y


def carry_pulses(grid, code, peak):
    """Sum over the changes of the code's bit 4 of -direction (u / peak) exp(1 - u / peak), u the time since the
    change (direction +1 for a code step up): the top-bit kick's shape with unit size."""
    code = np.asarray(code, int)
    out = np.zeros_like(grid)
    for i in np.nonzero(np.diff((code >> 4) & 1))[0] + 1:
        u = grid - grid[i]
        mask = (u > 0) & (u < 20 * peak)
        out[mask] -= (1 if code[i] > code[i - 1] else -1) * (u[mask] / peak) * np.exp(1 - u[mask] / peak)
    return out


def _resampled(time, vctrl, code_bits_or_code, t_from, t_to, level):
    time = np.asarray(time, float)
    if t_to - t_from < 50 * GRID_STEP or t_from < time[0] or t_to > time[-1]:
        raise FitError("the fit's span is not inside the record, or too short")
    grid = np.arange(t_from, t_to, GRID_STEP)
    if isinstance(code_bits_or_code, (list, tuple)):
        code = sum((np.interp(grid, time, np.asarray(b, float)) > level).astype(int) << i
                   for i, b in enumerate(code_bits_or_code))
    else:
        code = np.rint(np.interp(grid, time, np.asarray(code_bits_or_code, float))).astype(int)
    width = max(1, int(round(SMOOTH / GRID_STEP)))
    v = np.interp(grid, time, np.asarray(vctrl, float))
    smooth = np.convolve(v, np.ones(width) / width, "same")
    edge = width
    return grid[edge:-edge], code[edge:-edge], smooth[edge:-edge]


def dac_pole_fit(time, vctrl, bits, levels, t_from, t_to, level=0.9, t_settled=None):
    """The DAC filter's pole with the ring running and the top-bit kick, from a closed-loop record: VCTRL
    (averaged over SMOOTH) against lowpass(levels[code], tau) + c + A carry_pulses(peak), least squares in c and
    A for each tau of DAC_TAUS and peak of KICK_PEAKS. bits: D0..D4 waveforms (or one code waveform); levels:
    VCTRL at each code (the model bench's); the filter runs from t_settled (a time at which VCTRL is settled at
    its code's level; t_from when None), the fit is scored over [t_from, t_to]. Returns (tau, A, peak, c, rms). Raises FitError when the code
    does not change in the span (no pole to read) or no bit-4 change is there (no kick to read)."""
    levels = np.asarray(levels, float)
    if len(levels) != 32:
        raise FitError("32 DAC levels are needed")
    t_settled = t_from if t_settled is None else t_settled
    if t_settled > t_from:
        raise FitError("the settled time must not come after the fit's span")
    grid, code, v = _resampled(time, vctrl, bits, t_settled, t_to, level)
    scored = grid >= t_from
    if np.all(code[scored] == code[scored][0]):
        raise FitError("the DAC code does not change in the fit's span")
    if not np.any(np.diff(((code >> 4) & 1)[scored])):
        raise FitError("no change of the code's bit 4 in the fit's span: the top-bit kick can't be read")
    target = levels[code]
    best = None
    pulses = {peak: carry_pulses(grid, code, peak) for peak in KICK_PEAKS}
    for tau in DAC_TAUS:
        filtered = held_lowpass(grid, target, tau)
        for peak, pulse in pulses.items():
            design = np.vstack([np.ones_like(grid), pulse]).T[scored]
            y = (v - filtered)[scored]
            coef = np.linalg.lstsq(design, y, rcond=None)[0]
            rms = float(np.sqrt(np.mean((design @ coef - y) ** 2)))
            if best is None or rms < best[-1]:
                best = (float(tau), float(coef[1]), float(peak), float(coef[0]), rms)
    return best


def generator_lag_fit(time, vctrl, ring_rises, skip, t_from, t_to, t_settled=None):
    """The current generator's lag from VCTRL to the ring's period, from a closed-loop record: each free ring
    period (between consecutive rising edges, both in [t_from, t_to], its first edge's index not in `skip`: the
    injected cycles and their neighbours) against G(t_mid - delay), G VCTRL (averaged over SMOOTH) through a pole
    tau (run from t_settled, t_from when None); least squares of period = a + b G for each tau of GEN_TAUS and
    delay of GEN_DELAYS. Returns (tau, delay, a, b, rms). Raises FitError with fewer than 20 free periods."""
    ring_rises = np.asarray(ring_rises, float)
    t_settled = t_from if t_settled is None else t_settled
    if t_settled > t_from:
        raise FitError("the settled time must not come after the fit's span")
    grid, _, v = _resampled(time, vctrl, np.zeros_like(np.asarray(time, float)), t_settled, t_to, 0.5)
    periods = [(0.5 * (a + b), b - a) for i, (a, b) in enumerate(zip(ring_rises[:-1], ring_rises[1:]))
               if i not in skip and max(t_from, grid[0] + GEN_DELAYS[-1]) <= a and b <= grid[-1]]
    if len(periods) < 20:
        raise FitError(f"{len(periods)} free ring periods in the fit's span, 20 needed")
    mid = np.array([p[0] for p in periods])
    length = np.array([p[1] for p in periods])
    best = None
    for tau in GEN_TAUS:
        lagged = held_lowpass(grid, v, tau)
        for delay in GEN_DELAYS:
            g = np.interp(mid - delay, grid, lagged)
            design = np.vstack([np.ones_like(g), g]).T
            coef = np.linalg.lstsq(design, length, rcond=None)[0]
            rms = float(np.sqrt(np.mean((design @ coef - length) ** 2)))
            if best is None or rms < best[-1]:
                best = (float(tau), float(delay), float(coef[0]), float(coef[1]), rms)
    return best


FLIP_GRID = np.arange(-40e-12, 20.25e-12, 0.5e-12)


def loop_flip(rows, x_table, e_table, t_offset):
    """The quantizer's flip in the closed loop, as the injection table's x: each injected cycle of a loop bench's
    trace (measure.read_trace rows with a recorded EARLY) is placed at x = e^-1(inj_err - free_err - t_offset)
    through the table (e increasing in x; t_offset the table's T_free - T_nominal), and the flip is the threshold
    of FLIP_GRID that the fewest cycles' EARLY contradicts (EARLY = 1 above it), the middle of the best ones.
    Returns (x_flip, contradicted cycles, cycles). Raises FitError with fewer than 20 cycles, or with no cycle
    on one side."""
    x_table, e_table = np.asarray(x_table, float), np.asarray(e_table, float)
    if len(x_table) != len(e_table) or np.any(np.diff(e_table) <= 0):
        raise FitError("the injection table must pair x with an increasing e")
    points = []
    for row in rows:
        inj, free = row["inj_err_ps"], row["free_err_ps"]
        if math.isfinite(inj) and math.isfinite(free):
            e = (inj - free) * 1e-12 - t_offset
            if e_table[0] <= e <= e_table[-1]:
                points.append((float(np.interp(e, e_table, x_table)), row["early"]))
    if len(points) < 20:
        raise FitError(f"{len(points)} injected cycles inside the table's range, 20 needed")
    if all(k for _, k in points) or not any(k for _, k in points):
        raise FitError("EARLY takes one value only: no flip to read")
    counts = np.array([sum((x > th) != bool(k) for x, k in points) for th in FLIP_GRID])
    best = FLIP_GRID[counts == counts.min()]
    return float(np.median(best)), int(counts.min()), len(points)
