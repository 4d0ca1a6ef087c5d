"""Tests of scripts/measure.py on signals with known answers, swapped edges and signs, and bad input."""

import math
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import measure as m  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def square(period, duty, t_end, delay=0.0, step=1e-12, vdd=1.8, edge=20e-12):
    """A trapezoidal clock: rises at delay + k*period, high for duty*period."""
    time = np.arange(0.0, t_end, step)
    phase = np.mod(time - delay, period)
    high = duty * period
    value = np.clip(np.minimum(phase / edge, (high + edge - phase) / edge), 0, 1) * vdd
    return time, value


def test_crossings_known_period_and_edge_sense():
    time, value = square(1e-9, 0.5, 10.5e-9, delay=0.1e-9)
    rises = m.crossings(time, value, 0.9, "rise")
    falls = m.crossings(time, value, 0.9, "fall")
    assert np.allclose(np.diff(rises), 1e-9, atol=1e-14)
    # rise at mid-edge: delay + edge/2; fall half a period later
    assert rises[0] == pytest.approx(0.1e-9 + 10e-12, abs=1e-14)
    assert falls[0] == pytest.approx(0.1e-9 + 0.5e-9 + 10e-12, abs=1e-14)
    with pytest.raises(m.MeasureError):
        m.crossings(time, value, 0.9, "up")


def test_crossings_factor_of_two():
    time, value = square(2e-9, 0.5, 20e-9)
    assert np.median(np.diff(m.crossings(time, value, 0.9, "rise"))) == pytest.approx(2e-9, rel=1e-6)


def test_high_windows_duty():
    time, value = square(1e-9, 0.3, 5.5e-9, delay=0.2e-9)
    windows = m.high_windows(time, value, 0.9)
    assert len(windows) == 5
    assert windows[0][1] - windows[0][0] == pytest.approx(0.3e-9, abs=1e-14)


def make_injection(errors_ps, n=10, t_nom=1e-9):
    """Edges of an ideal MDLL whose injected cycle (the first of each reference cycle) is off by errors."""
    ring, sel, t = [], [], 0.05e-9
    for error in errors_ps:
        sel.append((t - 0.3e-9, t + 0.2e-9))
        ring.append(t)
        t += t_nom + error * 1e-12
        for _ in range(n - 1):
            ring.append(t)
            t += t_nom
    ring.append(t)
    out = [edge + 0.1e-9 for edge in ring]  # the output buffer's delay
    return np.array(out), np.array(ring), sel


def test_injected_errors_sign_and_size():
    out, ring, sel = make_injection([20.0, -7.0, 3.0])
    errors = m.injected_errors(out, ring, sel, 1e-9)
    assert [round(e * 1e12, 6) for _, e in errors] == [20.0, -7.0, 3.0]


def test_injected_errors_no_ring_edge_is_infinite_not_zero():
    out, ring, sel = make_injection([0.0, 0.0])
    sel[1] = (sel[1][0] + 0.6e-9, sel[1][1] + 0.35e-9)  # a window that misses the ring edge
    errors = m.injected_errors(out, ring, sel, 1e-9)
    assert errors[0][1] == pytest.approx(0.0, abs=1e-15)
    assert math.isinf(errors[1][1])


def test_lock_cycles_counts_from_start():
    errors_ps = [200, 120, 60, 30, 16, 14, -12, 9, 5, -3, 2, 1, -1, 0, 1]
    out, ring, sel = make_injection(errors_ps)
    errors = m.injected_errors(out, ring, sel, 1e-9)
    # the error first stays within 15 ps at the 6th injected cycle (index 5), 5 reference periods of
    # 10 ns after the first window
    t_ref = 10e-9
    start = sel[0][0]
    assert m.lock_cycles(errors, 15e-12, t_ref, t_start=start, settled=5) == 5
    # a 30 ps tolerance locks one cycle earlier: catches a tolerance taken as half or double
    assert m.lock_cycles(errors, 30e-12, t_ref, t_start=start, settled=5) == 4
    assert m.lock_cycles(errors, 7.5e-12, t_ref, t_start=start, settled=5) == 8


def test_lock_needs_settled_cycles_and_rejects_relapse():
    out, ring, sel = make_injection([50, 5, 5, 40, 5, 5])
    errors = m.injected_errors(out, ring, sel, 1e-9)
    assert m.lock_time(errors, 15e-12, settled=2) == sel[4][0]
    assert m.lock_time(errors, 15e-12, settled=3) is None
    with pytest.raises(m.MeasureError):
        m.lock_time([], 15e-12)
    with pytest.raises(m.MeasureError):
        m.lock_time(list(reversed(errors)), 15e-12)


def test_peak_to_peak_both_orders():
    rises_a = np.cumsum([0, 1.00e-9, 1.02e-9, 0.99e-9, 1.00e-9])
    rises_b = np.cumsum([0, 0.99e-9, 1.00e-9, 1.02e-9, 1.00e-9])
    pp_a, _ = m.peak_to_peak_periods(rises_a, 0, 1)
    pp_b, _ = m.peak_to_peak_periods(rises_b, 0, 1)
    assert pp_a == pytest.approx(30e-12, abs=1e-16)
    assert pp_b == pytest.approx(30e-12, abs=1e-16)
    with pytest.raises(m.MeasureError):
        m.peak_to_peak_periods(rises_a[:2], 0, 1)


def test_period_spread_known_answer_and_its_points():
    # periods of 1.00 and 1.02 ns in turn, edges 1.3 ps off a 5 ps grid: a spread of 20 ps (not 10 or 40), and 200
    # and 204 time points in each period (rise_k < t <= rise_k+1)
    time = np.arange(6000) * 5e-12
    rises = 0.3013e-9 + np.cumsum(np.concatenate([[0.0], np.tile([1.00e-9, 1.02e-9], 10)]))
    spread, periods, points = m.period_spread(time, rises, 0.0, 25e-9)
    assert spread == pytest.approx(20e-12, abs=1e-16)
    assert len(periods) == len(points) == 20
    assert list(points) == [200, 204] * 10
    # the window chooses the edges: only those within it, as peak_to_peak_periods reads them
    spread, periods, points = m.period_spread(time, rises, 1.0e-9, 4.5e-9)
    assert len(periods) == 3 and spread == pytest.approx(20e-12, abs=1e-16)
    assert m.peak_to_peak_periods(rises, 1.0e-9, 4.5e-9)[0] == pytest.approx(spread, abs=1e-18)


def coarse_output_period(t_from, t_to, delay=0.15e-9, at="end"):
    """A 5 ps time axis with a coarse span (60 ps) inside one output period of the window [t_from, t_to] that no
    ring cycle of the window holds: at the end, between the window's last ring rise and the output's next rise;
    at the start, between the window's first output rise and the ring's next rise (the output lags the ring by
    `delay`). Returns (time, ring rises, output rises)."""
    ring = 0.5e-9 + np.arange(30) * 1e-9
    out = ring + delay
    if at == "end":
        r_last = ring[ring <= t_to][-1]
        span = (r_last + 10e-12, r_last + delay + 20e-12)
    else:
        c_first = out[out >= t_from][0]
        span = (c_first + 10e-12, ring[ring > c_first][0] - 10e-12)
    fine = np.arange(int(31e-9 / 5e-12)) * 5e-12 + 1.3e-12
    fine = fine[(fine < span[0]) | (fine > span[1])]
    time = np.sort(np.concatenate([fine, np.arange(span[0], span[1], 60e-12)]))
    return time, ring, out


@pytest.mark.parametrize("at", ["end", "start"])
def test_period_spread_counts_an_output_period_that_no_ring_cycle_of_the_window_holds(at):
    t_from, t_to = 2.55e-9, 22.0e-9
    time, ring, out = coarse_output_period(t_from, t_to, at=at)
    # counted over the ring's cycles with both edges in the window, every cycle holds 200 points or more
    assert m.steps_per_cycle(time, ring, t_from, t_to)[0] >= 200
    # the output periods that the spread reads: one of them has fewer, and it is the window's last (first)
    _, periods, points = m.period_spread(time, out, t_from, t_to)
    assert len(periods) == 19
    coarse = len(points) - 1 if at == "end" else 0
    assert points.min() < 200 and int(np.argmin(points)) == coarse
    edges = out[(out >= t_from) & (out <= t_to)]
    inside = np.count_nonzero((time > edges[coarse]) & (time <= edges[coarse + 1]))
    assert points[coarse] == inside


def test_period_spread_refuses_edges_out_of_order_and_garbled_input():
    time = np.arange(6000) * 5e-12
    rises = 0.3013e-9 + np.arange(20) * 1e-9
    swapped = rises.copy()
    swapped[[5, 6]] = swapped[[6, 5]]
    bad_nan = rises.copy()
    bad_nan[4] = np.nan
    for edges in (swapped, rises[::-1], np.concatenate([rises[:5], rises[4:]]), bad_nan, np.array([]),
                  rises.reshape(4, 5)):
        with pytest.raises(m.MeasureError):
            m.period_spread(time, edges, 0.0, 25e-9)
    garbled_time = time.copy()
    garbled_time[100] = np.nan
    for axis in (time[::-1], garbled_time, time[:1], np.concatenate([time[:50], time[49:]])):
        with pytest.raises(m.MeasureError):
            m.period_spread(axis, rises, 0.0, 25e-9)
    with pytest.raises(m.MeasureError):
        m.period_spread(time, rises, 2.1e-9, 3.5e-9)          # two edges only: one period, no spread
    with pytest.raises(m.MeasureError):
        m.period_spread(time, rises, 5e-9, 5e-9)              # an empty window
    with pytest.raises(m.MeasureError):
        m.period_spread(time[:3000], rises, 0.0, 25e-9)       # edges after the record's end


def test_loop_figures_read_dj_pp_ps_and_its_step_count_over_the_same_output_periods():
    """The loop bench's figures() on a locked synthetic run (N = 10, 1 ns periods, CKOUT 0.15 ns after the ring):
    dj_pp_ps is the one 13 ps longer period in the window, and dj_steps_per_cycle_min is the count of the
    window's last CKOUT period, which a coarse span after the last ring rise thins and no ring cycle of the
    window holds."""
    import types
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
    import loop
    vdd, t_first, t_sb = 1.8, 10.5e-9, 300e-9
    k = np.arange(330)
    ring = 0.5e-9 + k * 1e-9 + np.where(k > 150, 13e-12, 0.0)     # period 150..151 (not an injected one) longer
    out = ring + 0.15e-9
    injected = ring[k % 10 == 0]

    def clock(rises, high, edge=20e-12):
        corners = np.concatenate([rises - edge / 2, rises + edge / 2, rises + high - edge / 2, rises + high + edge / 2])
        levels = np.concatenate([np.zeros_like(rises), np.full_like(rises, vdd), np.full_like(rises, vdd),
                                 np.zeros_like(rises)])
        order = np.argsort(corners)
        return corners[order], levels[order]

    waves = {"v(xcore.ring)": clock(ring, 0.5e-9), "v(ckout)": clock(out, 0.5e-9),
             "v(xcore.sel)": clock(injected - 0.3e-9, 0.6e-9)}
    r_last = ring[ring <= t_sb][-1]
    fine = np.arange(int(331e-9 / 5e-12)) * 5e-12 + 1.3e-12
    fine = fine[(fine < r_last + 15e-12) | (fine > r_last + 0.13e-9)]
    time = np.unique(np.concatenate([fine] + [c for c, _ in waves.values()]))
    time = time[(time > 0) & (time < 331e-9)]
    wave = {"time": time, "i(vip)": np.full_like(time, -1e-3)}
    wave.update({name: np.interp(time, c, v) for name, (c, v) in waves.items()})
    out_read, errors, locked_at = loop.figures(types.SimpleNamespace(vdd=vdd), 10, wave, t_first, (t_sb, None), None,
                                              lock_only=True)
    assert locked_at <= t_sb - loop.DJ_CYCLES * 10e-9
    assert out_read["dj_pp_ps"] == pytest.approx(13.0, abs=1e-3)
    assert out_read["power_mw"] == pytest.approx(1.8, rel=1e-9)
    c = out[(out >= t_sb - 200e-9) & (out <= t_sb)]
    last = np.count_nonzero((time > c[-2]) & (time <= c[-1]))
    assert last < 200 and out_read["dj_steps_per_cycle_min"] == last
    # the ring's cycles with both edges in the window hold 200 points or more: a count over them misses it
    ring_rises = m.crossings(time, wave["v(xcore.ring)"], vdd / 2, "rise")
    assert m.steps_per_cycle(time, ring_rises, t_sb - 200e-9, t_sb)[0] >= 200


def test_mean_power_known_and_sign():
    time = np.linspace(0, 10e-9, 1001)
    current = np.where(np.mod(time, 2e-9) < 1e-9, 4e-3, 0.0)  # 4 mA half the time: 2 mA mean
    assert m.mean_power(time, current, 1.8, 0, 10e-9) == pytest.approx(3.6e-3, rel=2e-3)
    assert m.mean_power(time, -current, 1.8, 0, 10e-9) == pytest.approx(-3.6e-3, rel=2e-3)
    with pytest.raises(m.MeasureError):
        m.mean_power(time, current, 1.8, 0, 20e-9)


def test_read_wrdata_good_missing_and_garbled(tmp_path):
    good = m.read_wrdata(CASES / "wrdata_good.txt", ["v(ring)", "v(sel)"])
    assert len(good["time"]) == 4 and good["v(sel)"][2] == pytest.approx(1.8)
    with pytest.raises(m.MeasureError):
        m.read_wrdata(CASES / "wrdata_good.txt", ["v(ckout)"])
    with pytest.raises(m.MeasureError):
        m.read_wrdata(CASES / "wrdata_garbled.txt", ["v(ring)"])
    with pytest.raises(m.MeasureError):
        m.read_wrdata(tmp_path / "absent.txt", ["v(ring)"])
    # columns are picked by name, whatever their order
    swapped = tmp_path / "swapped.txt"
    swapped.write_text(" time v(sel) v(ring)\n 0 0.0 0.5\n 1e-11 1.8 0.9\n")
    picked = m.read_wrdata(swapped, ["v(ring)", "v(sel)"])
    assert picked["v(ring)"][1] == pytest.approx(0.9) and picked["v(sel)"][1] == pytest.approx(1.8)
    # a NaN, a time that does not rise, and a missing column each fail
    for name, text in (("nan.txt", " time v(ring)\n 0 0.0\n 1e-11 nan\n"),
                       ("back.txt", " time v(ring)\n 0 0.0\n 2e-11 0.9\n 1e-11 1.8\n"),
                       ("short.txt", " time v(ring)\n 0 0.0\n 1e-11\n")):
        path = tmp_path / name
        path.write_text(text)
        with pytest.raises(m.MeasureError):
            m.read_wrdata(path, ["v(ring)"])


def test_mean_frequency_known():
    rises = np.arange(0, 20e-9, 1.25e-9)
    assert m.mean_frequency(rises, 0, 20e-9) == pytest.approx(800e6, rel=1e-9)
    with pytest.raises(m.MeasureError):
        m.mean_frequency(rises[:2], 0, 20e-9)


def test_window_frequency_known_and_modulated():
    rises = np.arange(0, 40e-9, 1.25e-9)            # 800 MHz
    assert m.window_frequency(rises, 1.3e-9, 31.1e-9) == pytest.approx(800e6, rel=1e-9)
    # periods 0.9 ns and 1.1 ns alternating by halves of a 10 ns window: the mean period is 1 ns, 1 GHz;
    # edges counted from the first to the last inside the window would read about 1.5% off
    periods = np.concatenate([np.full(50, 0.9e-9), np.full(50, 1.1e-9)] * 4)[:400]
    rises = np.concatenate([[0.0], np.cumsum(periods)])
    assert m.window_frequency(rises, 45e-9, 145e-9) == pytest.approx(1e9, rel=2e-3)
    assert m.window_frequency(rises, 45e-9, 145e-9) != pytest.approx(0.5e9, rel=0.1)


def test_window_frequency_rejects_short_or_garbled_edges():
    rises = np.arange(0, 10e-9, 1e-9)
    with pytest.raises(m.MeasureError):
        m.window_frequency(rises, 2e-9, 12e-9)      # the edges stop before the window ends
    with pytest.raises(m.MeasureError):
        m.window_frequency(rises[::-1], 2e-9, 5e-9)  # not increasing
    with pytest.raises(m.MeasureError):
        m.window_frequency(rises, 5e-9, 5e-9)        # empty window
    with pytest.raises(m.MeasureError):
        m.window_frequency([], 0, 1e-9)


def test_band_figures_least_overlap_in_both_orders():
    f_min = [700, 760, 820, 880]
    f_max = [800, 850, 930, 990]
    # overlaps: (800-760)/760 = 5.26%, (850-820)/820 = 3.66%, (930-880)/880 = 5.68%
    low, high, overlap, worst = m.band_figures(f_min, f_max)
    assert (low, high, worst) == (700, 990, 1)
    assert overlap == pytest.approx(3.6585, abs=1e-3)
    f_max_b = [790, 870, 940, 990]   # the least overlap now at the first pair: (790-760)/760 = 3.95%
    _, _, overlap_b, worst_b = m.band_figures(f_min, f_max_b)
    assert worst_b == 0 and overlap_b == pytest.approx(3.947, abs=1e-3)
    gap = m.band_figures([700, 810], [800, 900])[2]   # a gap is a negative overlap, never clipped to zero
    assert gap < 0
    # a band that falls back below the one before it: band 2 back at band 0's range. Bands 1 and 2 share
    # (min(850, 800) - max(760, 700)) / 700 = 5.7%; bands 2 and 3 leave a gap, (800 - 880) / 880 = -9.1%
    low, high, back, worst_back = m.band_figures([700, 760, 700, 880], [800, 850, 800, 990])
    assert worst_back == 2 and back == pytest.approx((800 - 880) / 880 * 100, abs=1e-3)
    # with the shared part, not f_max[k] - f_min[k+1]: band 2 back at 600-700 MHz, below band 1's 760-850,
    # is the gap (700 - 760) / 600 = -10%, where (850 - 600) / 600 = 42% would hide it
    _, _, back_b, worst_b2 = m.band_figures([700, 760, 600], [800, 850, 700])
    assert worst_b2 == 1 and back_b == pytest.approx((700 - 760) / 600 * 100, abs=1e-3)
    # the bank's bit 4 with bit 3's weight: band 16 back at band 8's range (20 MHz steps, 80 MHz spans),
    # below band 15's: (min(1080, 940) - max(1000, 860)) / 860 = -7.0%
    f_lo = [700 + 20 * b for b in range(16)] + [700 + 20 * (b - 8) for b in range(16, 32)]
    f_hi = [f + 80 for f in f_lo]
    _, _, fault, worst_f = m.band_figures(f_lo, f_hi)
    assert worst_f == 15 and fault == pytest.approx((940 - 1000) / 860 * 100, abs=1e-3)
    with pytest.raises(m.MeasureError):
        m.band_figures([700], [800])
    with pytest.raises(m.MeasureError):
        m.band_figures([800, 900], [700, 1000])


def test_choose_presets_band_nearest_mid_scale_and_preset_above_lock():
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
    import loop
    # band b spans 700 + 20 b MHz (code 0) to 820 + 20 b MHz (code 31), linear through code 16
    freq = {}
    for band in range(16):
        low, high = 700e6 + 20e6 * band, 820e6 + 20e6 * band
        freq[band, 0], freq[band, 16], freq[band, 31] = low, low + (high - low) * 16 / 31, high
    bands = range(16)
    band, lock_code, preset = loop.choose_presets(freq, 1000e6, bands)
    # 1000 MHz sits at code 31 (300 - 20 b) / 120: band 12 at code 15.5, the nearest to mid-scale
    assert band == 12 and lock_code == pytest.approx(15.5, abs=1e-6)
    assert preset == 15 + loop.PRESET_OFFSET   # above the lock code (rounded down): the ring starts fast
    band, lock_code, preset = loop.choose_presets(freq, 801e6, bands)
    # band 2 meets 801 MHz at code 31 * 61 / 120 = 15.76
    assert band == 2 and lock_code == pytest.approx(15.758, abs=1e-3) and preset == 15 + loop.PRESET_OFFSET
    band, lock_code, preset = loop.choose_presets(freq, 1062e6, bands)
    # only bands 13 to 15 reach it; band 15 (1000-1120) meets it at code 31 * 62 / 120 = 16.02
    assert band == 15 and lock_code == pytest.approx(16.017, abs=1e-3) and preset == 16 + loop.PRESET_OFFSET
    band, lock_code, preset = loop.choose_presets(freq, 995e6, bands)
    # band 12 at code 31 * 55 / 120 = 14.21: the preset is 14 + PRESET_OFFSET
    assert band == 12 and lock_code == pytest.approx(14.208, abs=1e-3) and preset == 14 + loop.PRESET_OFFSET
    with pytest.raises(Exception):
        loop.choose_presets(freq, 2000e6, bands)
    # the five-bit bank: by default all 32 bands; band b spans 700 + 10 b to 820 + 10 b MHz, so 1000 MHz sits at
    # code 31 (300 - 10 b) / 120, code 15.5 in band 24
    freq = {}
    for band in range(32):
        low, high = 700e6 + 10e6 * band, 820e6 + 10e6 * band
        freq[band, 0], freq[band, 16], freq[band, 31] = low, low + (high - low) * 16 / 31, high
    band, lock_code, preset = loop.choose_presets(freq, 1000e6)
    assert band == 24 and lock_code == pytest.approx(15.5, abs=1e-6)
    # a band without its tuning points fails (every band by default: bands 16-31 are missing here)
    with pytest.raises(loop.mb.BenchError, match="tuning point"):
        loop.choose_presets({key: value for key, value in freq.items() if key[0] < 16}, 1000e6)


def test_first_injection_places_reference_a_quarter_period_after_the_ring_edge():
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
    import loop
    step = 2e-12
    time = np.arange(0, 80e-9, step)

    def clock(edges, width):
        value = np.zeros_like(time)
        for edge in edges:
            value[(time >= edge) & (time < edge + width)] = 1.8
        return value

    refs = [5e-9 + 10e-9 * k for k in range(8)]
    ring = [35.6e-9 + 1.02e-9 * k for k in range(43)]       # free-running, 980 MHz
    # the counter's state 10000 (q1 high, q2 low) lasts one ring cycle and ends just after every 10th ring edge
    windows = [edge - 1.02e-9 + 0.3e-9 for edge in ring[9::10]]
    q1 = clock(windows, 1.02e-9)
    q2 = clock([edge + 1.02e-9 for edge in windows], 1.02e-9)
    wave = {"time": time, "v(ref)": clock(refs, 5e-9), "v(xcore.refi)": clock(refs, 5e-9), "v(xcore.ring)": clock(ring, 0.5e-9),
            "v(xcore.xcount.q1)": np.maximum(q1, q2), "v(xcore.xcount.q2)": q2, "v(dl12)": clock([50.2e-9], 30e-9)}
    e_m, shift, t0, start, end, t_inj = loop.first_injection(wave, 0.9, 1e-9)
    assert t_inj == pytest.approx(50.2e-9, abs=2 * step)
    # ring edges 9, 19, 29 sit at 44.78, 54.98, 65.18 ns: the first window after INJ is around 54.98 ns,
    # and 55 ns is the reference edge nearest 54.98 + 0.25 ns
    assert t0 == pytest.approx(ring[19], abs=2 * step)
    assert e_m == pytest.approx(55e-9, abs=2 * step)
    assert shift == pytest.approx(ring[19] + 0.25e-9 - 55e-9, abs=3 * step)
    assert start < t0 < end
    # a quarter of a 1.25 ns period moves the reference 62.5 ps later: catches T/4 taken as T/2 or a sign
    assert loop.first_injection(wave, 0.9, 1.25e-9)[1] - shift == pytest.approx(62.5e-12, abs=3 * step)
    with pytest.raises(Exception):
        loop.first_injection(wave | {"v(dl12)": np.zeros_like(time)}, 0.9, 1e-9)


def test_readme_results_keeps_signoffs_rows_and_rejects_a_short_table():
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
    import readme_results
    limits = {"spec": [{"name": "range_low", "figure": "bands.f_low_mhz"}, {"name": "power", "figure": "loop.power_mw"},
                       {"name": "jitter", "figure": "model.jitter_ps"}]}
    table = ("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
             "| lowest frequency | at most 800 | 700 | MHz | tt | 690 | 700 | met on the schematic |\n"
             "| power | at most 12 | 13 | mW | tt | 13 | 13 | missed on the schematic |\n"
             "| jitter | at most 8 | 9 | ps | tt | 9 | 9 | missed |\n")
    text = readme_results.render(table, limits, "make test", "abc123", notes={})
    assert "Notes on rows:" not in text
    assert "| range_low | lowest frequency | at most 800 | 700 | MHz | tt | 690 | 700 | met on the schematic | extracted ring |" in text
    assert "| power | power | at most 12 | 13 | mW | tt | 13 | 13 | missed on the schematic | extracted ring |" in text
    assert "| jitter | jitter | at most 8 | 9 | ps | tt | 9 | 9 | missed | model (block simulations with the extracted ring) |" in text
    # a row of a bench with no known source fails the table
    with pytest.raises(ValueError):
        readme_results.render(table, {"spec": limits["spec"][:2] + [{"name": "jitter", "figure": "noise.jitter_ps"}]},
                              "make test", "abc123", notes={})
    with pytest.raises(ValueError):
        readme_results.render(table, {"spec": [{"name": "range_low"}]}, "make test", "abc123", notes={})
    with pytest.raises(ValueError):
        readme_results.render("no table here", limits, "make test", "abc123", notes={})
    # the notes under the table, in the rows' order whatever the notes' order; a note of a row not there fails
    text = readme_results.render(table, limits, "make test", "abc123", notes={"jitter": "J.", "range_low": "R."})
    assert text.endswith("| model (block simulations with the extracted ring) |\n\nNotes on rows:\n\n"
                         "- range_low: R.\n- jitter: J.")
    with pytest.raises(ValueError, match="a note stands for holdover"):
        readme_results.render(table, limits, "make test", "abc123", notes={"holdover": "H."})
    # the project's own notes name rows of the locked limits
    rows = tomllib.loads((Path(__file__).resolve().parents[1] / "signoff/mdll.limits.toml").read_text())["spec"]
    readme_results.check_notes([spec["name"] for spec in rows])


def test_phases_and_min_phase_share_known_duty_and_both_orders():
    time, value = square(1e-9, 0.4, 10.5e-9, delay=0.1e-9)
    high, low = m.phases(time, value, 0.9, 0.0, 10.5e-9)
    assert np.allclose(high, 0.4e-9, atol=1e-13) and np.allclose(low, 0.6e-9, atol=1e-13)
    assert m.min_phase_share(time, value, 0.9, 0.0, 10.5e-9, 1e-9) == pytest.approx(40, abs=0.05)
    # a swapped duty (60% high) reads the low phase: 40 % again, from the other side
    time2, value2 = square(1e-9, 0.6, 10.5e-9, delay=0.1e-9)
    high2, low2 = m.phases(time2, value2, 0.9, 0.0, 10.5e-9)
    assert np.allclose(high2, 0.6e-9, atol=1e-13) and np.allclose(low2, 0.4e-9, atol=1e-13)
    # a runt: one short high phase of 0.1 ns among normal ones is the minimum (10 %), in either position
    for where in (2.7e-9, 7.7e-9):
        runt = value.copy()
        runt[(time > where) & (time < where + 0.1e-9)] = 1.8
        # the runt splits a low phase into two and adds a high phase of about 0.1 ns
        assert m.min_phase_share(time, runt, 0.9, 0.0, 10.5e-9, 1e-9) < 15
    with pytest.raises(m.MeasureError):
        m.phases(time, value, 0.9, 3.0e-9, 3.05e-9)
    with pytest.raises(m.MeasureError):
        m.min_phase_share(time, value, 0.9, 0.0, 10e-9, 0.0)


def test_flag_delay_counts_from_the_last_edge_of_either_sense():
    edges = [0.0, 5e-9, 10e-9, 15e-9]          # rises at 0 and 10 ns, falls at 5 and 15 ns
    assert m.flag_delay(edges, 15e-9 + 35e-9, 10e-9) == pytest.approx(3.5)
    # a factor of 2 in the reference period halves the count
    assert m.flag_delay(edges, 50e-9, 20e-9) == pytest.approx(1.75)
    # the flag before any edge cannot be measured
    with pytest.raises(m.MeasureError):
        m.flag_delay(edges, -1e-9, 10e-9)
    with pytest.raises(m.MeasureError):
        m.flag_delay(edges, 50e-9, 0.0)


def test_worst_frequency_error_picks_the_worst_group_in_both_orders():
    nominal = 1e9
    fast = np.arange(0, 11) * 0.99e-9                       # 1.0101 GHz: +1.01 %
    slow = fast[-1] + np.arange(1, 11) * 1.03e-9            # 0.9709 GHz: -2.91 %
    rises = np.concatenate([fast, slow])
    assert m.worst_frequency_error(rises, 0, 1, 10, nominal) == pytest.approx(2.9126, abs=1e-3)
    # the same groups in the other order
    rises2 = np.concatenate([np.arange(0, 11) * 1.03e-9, 10 * 1.03e-9 + np.arange(1, 11) * 0.99e-9])
    assert m.worst_frequency_error(rises2, 0, 1, 10, nominal) == pytest.approx(2.9126, abs=1e-3)
    # exact frequency: zero error; a factor of 2 in frequency is 100 %
    assert m.worst_frequency_error(np.arange(0, 21) * 1e-9, 0, 1, 10, nominal) == pytest.approx(0, abs=1e-9)
    assert m.worst_frequency_error(np.arange(0, 21) * 0.5e-9, 0, 1, 10, nominal) == pytest.approx(100, abs=1e-6)
    with pytest.raises(m.MeasureError):
        m.worst_frequency_error(np.arange(0, 5) * 1e-9, 0, 1, 10, nominal)


def test_steps_per_cycle_counts_the_runs_own_points_and_takes_the_least():
    # 1 ns cycles sampled every 10 ps (100 points a cycle), then every 40 ps from 5 ns (25 a cycle)
    time = np.concatenate([np.arange(500) * 10e-12, 5e-9 + np.arange(126) * 40e-12])
    rises = (np.arange(10) + 0.05) * 1e-9
    least, counts = m.steps_per_cycle(time, rises, 0.0, 4.9e-9)
    assert least == 100 and len(counts) == 4
    least, counts = m.steps_per_cycle(time, rises, 0.0, 10e-9)
    assert least == 25                      # the coarse part sets the least (a factor of 4, not 2 or 1)
    assert counts[0] == 100
    # a span with one edge only, falling time points, a garbled edge list: no figure
    with pytest.raises(m.MeasureError):
        m.steps_per_cycle(time, rises, 2.01e-9, 2.9e-9)
    with pytest.raises(m.MeasureError):
        m.steps_per_cycle(time[::-1], rises, 0.0, 10e-9)
    with pytest.raises(m.MeasureError):
        m.steps_per_cycle(time, rises[::-1], 0.0, 10e-9)


def test_dj_window_readable_keeps_pacer_b_on_unless_the_window_cannot_be_read():
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
    import loop
    t_ref, t_nom, t_first = 10e-9, 1e-9, 75e-9
    dj_from = t_first + 52.5 * t_ref
    t_check = dj_from - loop.CHECK_BEFORE_DJ
    starts = [t_first - 0.5e-9 + k * t_ref for k in range(53)]      # the last at t_first + 52 T, before t_check
    good = [(when, 3e-12) for when in starts]
    assert loop.dj_window_readable(good, t_first, t_check, dj_from, t_nom)[0] is True
    bad_last = good[:-1] + [(starts[-1], 40e-12)]
    on, last = loop.dj_window_readable(bad_last, t_first, t_check, dj_from, t_nom)
    assert on is False and last == (starts[-1], 40e-12)
    # no ring edge in the last window: +inf, known bad
    assert loop.dj_window_readable(good[:-1] + [(starts[-1], math.inf)], t_first, t_check, dj_from, t_nom)[0] is False
    # a bad cycle a whole window before: the last window may still start the lock before dj_from
    assert loop.dj_window_readable(good[:-2] + [(starts[-2], 40e-12), good[-1]], t_first, t_check, dj_from,
                                   t_nom)[0] is True
    # the record ends a window early (checkpoint 12 ns before dj_from): a bad latest cycle does not rule it out
    assert loop.dj_window_readable(good[:-2] + [(starts[-2], 40e-12)], t_first, dj_from - 12e-9, dj_from,
                                   t_nom)[0] is True
    # a window that opened just before the checkpoint with its period not yet complete is not known
    late = good + [(t_check - 1.5e-9, math.inf)]
    assert loop.dj_window_readable(late, t_first, t_check, dj_from, t_nom) == (True, good[-1])
    assert loop.dj_window_readable([], t_first, t_check, dj_from, t_nom) == (True, None)


def test_dj_window_broken_finds_the_first_known_bad_cycle_in_the_window():
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
    import loop
    dj_from, t_nom = 600e-9, 1e-9
    errors = [(590e-9, 40e-12), (600.5e-9, 2e-12), (610.5e-9, -16e-12), (620.5e-9, 1e-12)]
    # the cycle before the window does not count; -16 ps does (outside 15 ps)
    assert loop.dj_window_broken(errors, 625e-9, dj_from, t_nom) == (610.5e-9, -16e-12)
    assert loop.dj_window_broken(errors[:2], 615e-9, dj_from, t_nom) is None
    # no ring edge in a window (+inf): bad once its period would be complete, unknown before
    late = errors[:2] + [(610.5e-9, math.inf)]
    assert loop.dj_window_broken(late, 611.5e-9, dj_from, t_nom) is None
    assert loop.dj_window_broken(late, 614e-9, dj_from, t_nom) == (610.5e-9, math.inf)


# ---------------------------------------------------------------- the lost-window case (window_hits, realign_figures)

def test_window_hits_known_answer_and_edges_outside():
    # windows of 1 ns ending 0.3 ns after each reference edge at k * 10 ns; edge 3 falls before its window opens,
    # edge 4 after its window has closed
    refs = np.arange(6) * 10e-9 + 100e-9
    windows = [(r - 0.7e-9, r + 0.3e-9) for r in refs]
    windows[3] = (refs[3] + 0.2e-9, refs[3] + 1.2e-9)       # opens after the edge
    windows[4] = (refs[4] - 1.5e-9, refs[4] - 0.5e-9)       # closed before it
    hits = m.window_hits(refs, windows)
    assert hits.tolist() == [True, True, True, False, False, True]
    # a window edge exactly at the reference edge is not a hit (start < t < end)
    assert m.window_hits([1e-9], [(1e-9, 2e-9)]).tolist() == [False]
    assert m.window_hits([1e-9], []).tolist() == [False]


def test_window_hits_garbled_input_fails():
    with pytest.raises(m.MeasureError):
        m.window_hits([2e-9, 1e-9], [(0.5e-9, 1.5e-9)])              # edges out of order
    with pytest.raises(m.MeasureError):
        m.window_hits([1e-9], [(1.5e-9, 0.5e-9)])                    # a window's end before its start
    with pytest.raises(m.MeasureError):
        m.window_hits([1e-9], [(0.5e-9, 2e-9), (1e-9, 3e-9)])        # overlapping windows


def realign_case(lost_at=2, realign_after=2, down=2, resume_after=3, k_total=30, t_ref=10e-9):
    """A synthetic run: windows hold the reference edges, lose them from lost_at, RUN falls realign_after edges
    later, the ring is stopped `down` edges (no window), then windows hold the edges again from resume_after
    edges after the restart."""
    refs = 50e-9 + np.arange(k_total) * t_ref
    windows, falls = [], []
    k_fall = lost_at + realign_after - 1
    k_back = k_fall + down + resume_after
    for k, r in enumerate(refs):
        if k < lost_at or k >= k_back:
            windows.append((r - 0.7e-9, r + 0.3e-9))
        elif k < k_fall + 1:
            windows.append((r + 2.0e-9, r + 3.0e-9))                 # the window a few ring cycles off
        elif k >= k_fall + 1 + down:
            windows.append((r - 3.0e-9, r - 2.0e-9))
    falls.append(refs[k_fall] + 5e-9)
    return refs, windows, falls


def test_realign_figures_known_answer():
    refs, windows, falls = realign_case()
    got = m.realign_figures(refs, windows, falls, refs[0], hold=10)
    assert got["lost_cycle"] == 2
    assert got["realign_cycle"] == 3          # RUN falls in the cycle of edge 3
    assert got["resume_cycle"] == 8
    assert got["restarts"] == 1
    # counted from a later t_from the cycles move with it (a swapped origin would not)
    later = m.realign_figures(refs, windows, falls, refs[1], hold=10)
    assert later["lost_cycle"] == 1 and later["resume_cycle"] == 7


def test_realign_figures_never_lost_no_restart_no_resume():
    refs = 50e-9 + np.arange(20) * 10e-9
    held = [(r - 0.7e-9, r + 0.3e-9) for r in refs]
    got = m.realign_figures(refs, held, [], refs[0])
    assert got["lost_cycle"] is None and got["realign_cycle"] is None and got["resume_cycle"] is None
    # lost and never restarted: no realign, no resume
    lost = held[:5] + [(r + 2e-9, r + 3e-9) for r in refs[5:]]
    got = m.realign_figures(refs, lost, [], refs[0])
    assert got["lost_cycle"] == 5 and got["realign_cycle"] is None and got["resume_cycle"] is None
    # lost for two edges, then back by itself with no restart: resumed from the first edge after the loss that holds
    back = held[:5] + [(r + 2e-9, r + 3e-9) for r in refs[5:7]] + held[7:]
    got = m.realign_figures(refs, back, [], refs[0], hold=10)
    assert got["lost_cycle"] == 5 and got["realign_cycle"] is None and got["resume_cycle"] == 7
    assert got["restarts"] == 0
    # restarted, but the windows come back for fewer edges than hold before the record ends: no resume
    refs, windows, falls = realign_case(k_total=15)
    got = m.realign_figures(refs, windows, falls, refs[0], hold=10)
    assert got["realign_cycle"] == 3 and got["resume_cycle"] is None


def test_realign_figures_bad_input_fails():
    refs, windows, falls = realign_case()
    with pytest.raises(m.MeasureError):
        m.realign_figures(refs, windows, falls, refs[-1] + 1e-9)      # no edge after t_from
    with pytest.raises(m.MeasureError):
        m.realign_figures(refs, windows, falls, refs[0], hold=0)
