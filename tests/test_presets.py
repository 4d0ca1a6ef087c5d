"""The loop bench's presets search (benches/loop.py search_pair, band_bound, preset_step, survey_from, read_point) on synthetic
frequency tables: the same pair as the full survey's rule (every fourth band and band 31, then the bracket's
bands, the nearest two surveyed), known answers from the baseline's surveys, and bad input failing."""

import random
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))
import loop  # noqa: E402
import mdllbench as mb  # noqa: E402
import measure  # noqa: E402


def full_survey_pair(table, target):
    """The rule find_presets followed before the search, on a table {band: frequency at code 16}."""
    count = len(table)
    coarse = sorted(set(range(0, count, 4)) | {count - 1})
    above = [band for band in coarse if table[band] >= target]
    upper = above[0] if above else coarse[-1]
    lower = max([band for band in coarse if band < upper], default=upper)
    surveyed = sorted(set(coarse) | set(range(lower + 1, upper)))
    return sorted(surveyed, key=lambda band: abs(table[band] - target))[:2], surveyed


def searched(table, target):
    calls = []

    def survey(band, bound):
        calls.append((band, bound))
        return table[band]

    pair, freq = loop.search_pair(survey, target, count=len(table))
    return pair, freq, calls


# code-16 survey frequencies (MHz, 3-14 ns) of the baseline's runs (commit 05d82a5, CI's clean clone), the
# bands it surveyed
TT = {0: 466.80, 4: 506.23, 8: 552.83, 12: 609.48, 16: 680.37, 20: 771.86, 21: 798.80, 22: 828.22, 23: 858.87,
      24: 901.74, 25: 939.24, 26: 980.39, 27: 1024.77, 28: 1073.85, 31: 1253.26}
FF = {0: 730.24, 4: 784.50, 5: 799.35, 6: 815.08, 7: 831.07, 8: 848.83, 12: 925.67, 13: 947.14, 14: 970.03,
      15: 994.16, 16: 1022.34, 20: 1141.00, 24: 1299.95, 28: 1503.54, 31: 1706.38}


def filled(known):
    """A full table through the known bands (log-linear between them), strictly rising."""
    bands = sorted(known)
    values = np.exp(np.interp(range(32), bands, np.log([known[band] for band in bands])))
    return {band: known.get(band, float(values[band])) * 1e6 for band in range(32)}


@pytest.mark.parametrize("known, target, pair", [
    (TT, 800e6, [21, 20]),      # band 20 28.14 MHz off, band 22 28.22: the near tie the search must keep
    (TT, 900e6, [24, 23]),
    (TT, 1000e6, [26, 27]),
    (FF, 800e6, [5, 6]),        # band 6 15.08 MHz off, band 4 15.50
    (FF, 1000e6, [15, 16]),
])
def test_known_pairs_of_the_baseline(known, target, pair):
    table = filled(known)
    assert full_survey_pair(table, target)[0] == pair
    found, freq, calls = searched(table, target)
    assert found == pair
    assert len(freq) <= 8 < 12


def test_every_band_below_the_target_gives_the_top_two():
    table = {band: 300e6 + 20e6 * band for band in range(32)}
    found, freq, _ = searched(table, 1000e6)
    assert found == full_survey_pair(table, 1000e6)[0] == [31, 30]
    assert list(freq) == [31]


def test_every_band_above_the_target_gives_bands_0_and_4():
    table = {band: 900e6 + 20e6 * band for band in range(32)}
    found, _, _ = searched(table, 800e6)
    assert found == full_survey_pair(table, 800e6)[0] == [0, 4]


def test_random_tables_give_the_full_surveys_pair():
    rng = random.Random(7)
    for _ in range(3000):
        steps = [rng.uniform(0.2, 3.0) if rng.random() > 0.1 else rng.uniform(0.001, 0.05) for _ in range(32)]
        table = dict(enumerate(np.cumsum(steps) * 10e6 + 300e6))
        lo, hi = table[0], table[31]
        target = rng.choice([rng.uniform(lo * 0.9, hi * 1.1), table[rng.randrange(32)],
                             table[rng.randrange(31)] + 0.5 * (table[1] - table[0])])
        expected, surveyed = full_survey_pair(table, target)
        found, freq, calls = searched(table, target)
        assert found == expected, (target, table)
        assert len(freq) <= 8
        # each point's bound is the frequency of a faster band already surveyed (band 31 first, without one)
        assert calls[0] == (31, None)
        for band, bound in calls[1:]:
            assert bound is not None and bound >= table[band]


def test_an_exact_tie_goes_to_the_lower_band_as_in_the_full_survey():
    table = {band: 500e6 + 10e6 * band for band in range(32)}
    target = 0.5 * (table[13] + table[14])
    assert full_survey_pair(table, target)[0] == searched(table, target)[0] == [13, 14]


def test_a_falling_band_fails():
    table = filled(TT)
    table[23], table[24] = table[24], table[23]
    with pytest.raises(mb.BenchError, match="does not rise"):
        searched(table, 880e6)


def test_a_garbled_frequency_fails():
    table = filled(TT)
    table[15] = float("nan")
    with pytest.raises(mb.BenchError):
        searched(table, 800e6)


def test_bounds_and_steps():
    assert loop.band_bound({31: 1.2e9, 23: 0.86e9}, 20) == 0.86e9
    assert loop.band_bound({31: 1.2e9, 23: 0.86e9}, 23) == 0.86e9
    with pytest.raises(mb.BenchError):
        loop.band_bound({15: 0.6e9}, 20)
    assert loop.preset_step(800e6) == loop.PRESET_TMAX
    assert loop.preset_step(1.1e9) == pytest.approx(1 / (55 * 1.1e9))
    assert loop.PRESET_TMAX_FIRST * loop.PRESET_PACE * 1.71e9 < 1
    for bad in (None, 0.0, -1e9, float("nan")):
        with pytest.raises(mb.BenchError):
            loop.preset_step(bad)


def ring_wave(freq, step, t_stop, vdd=1.8, start=2e-9):
    time = np.arange(0.0, t_stop + step / 2, step)
    phase = np.clip(time - start, 0.0, None) * freq
    value = np.where(time < start, vdd, 0.5 * vdd * (1 + np.cos(2 * np.pi * phase)))
    return {"time": time, "v(xcore.ring)": value}


def test_read_point_counts_points_in_every_read_window():
    wave = ring_wave(1.0e9, 1 / 55e9, 30e-9)
    early, late, least, window = loop.read_point(wave, 1.8, settled=True)
    assert early == pytest.approx(1.0e9, rel=1e-3)
    assert late == pytest.approx(1.0e9, rel=1e-3)
    assert least in (54, 55, 56)
    # a record too coarse for the rule is counted as such
    _, _, least, _ = loop.read_point(ring_wave(1.0e9, 25e-12, 14e-9), 1.8, settled=False)
    assert least < loop.STEP_RULE


def late_start_wave(step, t_stop, first=7.88e-9, slow=2.3e-9, period=1.0e-9, vdd=1.8):
    """A ring held high until RUN, whose first rising edge comes at `first` and whose first period is `slow`
    (the drawn ring at tt, band 31, code 16: 7.88 ns and 2.3 ns), then `period`: a phase that rises by one cycle
    from each edge to the next, the wave's rising crossing at each edge."""
    edges = [first, first + slow]
    while edges[-1] < t_stop + period:
        edges.append(edges[-1] + period)
    edges = np.array(edges)
    time = np.arange(0.0, t_stop + step / 2, step)
    # the wave rises through mid-rail a quarter cycle after its minimum: phase 0.75 at each edge
    cycles = np.interp(time, np.concatenate([[0.0, 1e-9], edges]),
                       np.concatenate([[0.0, 0.0], 0.75 + np.arange(len(edges))]))
    value = np.where(time < 1e-9, vdd, 0.5 * vdd * (1 + np.cos(2 * np.pi * cycles)))
    return {"time": time, "v(xcore.ring)": value}, edges


def test_survey_opens_at_the_second_rising_edge_after_the_start():
    # the drawn ring's start: the window opens at its second rising edge, 10.18 ns, and reads the
    # settled 1 GHz, not the 3-14 ns mean with the first period in it (0.8 GHz or so)
    wave, edges = late_start_wave(1 / 55e9, 14e-9)
    early, _, least, window = loop.read_point(wave, 1.8, settled=False)
    assert window[0] == pytest.approx(edges[1], abs=5e-12) and window[1] == loop.SWEEP_STOP
    assert early == pytest.approx(1.0e9, rel=1e-3)
    old = measure.mean_frequency(measure.crossings(wave["time"], wave["v(xcore.ring)"], 0.9, "rise"),
                                 loop.SWEEP_FROM, loop.SWEEP_STOP)
    assert old < 0.85e9
    assert least >= loop.STEP_RULE
    # the schematic's start (first edge 3.16 ns, first period 0.78 ns): from its second edge; a ring whose two
    # first edges come before SWEEP_FROM keeps SWEEP_FROM
    assert loop.survey_from([3.16e-9, 3.94e-9, 4.74e-9]) == pytest.approx(3.94e-9)
    assert loop.survey_from([2.0e-9, 2.5e-9, 3.5e-9, 4.5e-9]) == loop.SWEEP_FROM
    assert loop.survey_from([0.5e-9, 2.9e-9, 4.2e-9, 5.0e-9]) == pytest.approx(4.2e-9)    # edges after RUN only
    assert loop.survey_from([7.88e-9, 10.18e-9, 11.2e-9]) == pytest.approx(10.18e-9)
    assert loop.survey_from([7.88e-9]) is None
    assert loop.survey_from([]) is None


def test_a_settled_point_reads_the_early_window_from_the_second_edge_too():
    wave, edges = late_start_wave(1 / 55e9, 30e-9)
    early, late, _, window = loop.read_point(wave, 1.8, settled=True)
    assert window[0] == pytest.approx(edges[1], abs=5e-12)
    assert early == pytest.approx(1.0e9, rel=1e-3) and late == pytest.approx(1.0e9, rel=1e-3)


def test_a_late_start_too_slow_for_the_window_falls_back_or_fails():
    # three edges after the second one do not fit before SWEEP_STOP: the survey falls back to 0..SWEEP_STOP (it
    # only ranks), a settled point fails
    wave, _ = late_start_wave(1 / 55e9, 30e-9, first=9e-9, slow=2.5e-9, period=2.0e-9)
    early, _, _, window = loop.read_point(wave, 1.8, settled=False)
    assert window == (0.0, loop.SWEEP_STOP)
    with pytest.raises(measure.MeasureError):
        loop.read_point(wave, 1.8, settled=True)


def test_read_point_fails_on_a_garbled_or_short_record():
    wave = ring_wave(1.0e9, 20e-12, 14e-9)
    wave["time"] = wave["time"][::-1].copy()
    with pytest.raises(measure.MeasureError):
        loop.read_point(wave, 1.8, settled=False)
    with pytest.raises(measure.MeasureError):
        loop.read_point(ring_wave(1.0e9, 20e-12, 14e-9), 1.8, settled=True)     # no settled window in 14 ns


# ---- the settled end points: code 16, then only the end on the target's side

def tuning(band, code):
    """A rising synthetic tuning table: band b at code c, MHz."""
    return (500 + 20 * band) * (1 + 0.01 * (code - 16)) * 1e6


@pytest.mark.parametrize("target", [805e6, 812e6, 820e6, 830e6, 842e6, 851e6, 858e6])
def test_end_points_give_the_same_presets_as_all_three_codes(target):
    runs = []

    def end_point(band, code):
        runs.append((band, code))
        return tuning(band, code)

    bands = [16, 17]
    freq = loop.end_points(end_point, bands, target)
    assert len(runs) == 4 and [code for _, code in runs[::2]] == [16, 16]
    full = {(band, code): tuning(band, code) for band in bands for code in loop.SWEEP_CODES}
    assert loop.choose_presets(freq, target, bands=bands) == loop.choose_presets(full, target, bands=bands)


def test_end_points_take_the_side_of_the_target():
    # code 16 runs at 820 MHz in band 16: a target above it needs code 31, one below it code 0 (a swapped side
    # would give a curve that does not hold the target and no presets)
    above = loop.end_points(tuning, [16], 830e6)
    below = loop.end_points(tuning, [16], 810e6)
    assert set(above) == {(16, 16), (16, 31)} and set(below) == {(16, 0), (16, 16)}
    assert loop.choose_presets(above, 830e6, bands=[16])[1] == pytest.approx(16 + 10 / 8.2 * 1.0, rel=1e-9)
    assert 0 < loop.choose_presets(below, 810e6, bands=[16])[1] < 16


def test_choose_presets_needs_two_points_a_band():
    with pytest.raises(mb.BenchError, match="at least two"):
        loop.choose_presets({(16, 16): 820e6}, 820e6, bands=[16])


# ---------------------------------------------------------------- the refinement between neighbouring codes

def curve(code):
    """A bent tuning curve (MHz per code falls with the code), in Hz."""
    return (860.0 + 10.0 * code - 0.1 * code * code) * 1e6


def test_refine_lock_code_known_answer_on_a_bent_curve():
    asked = []

    def point(code):
        asked.append(code)
        return curve(code)

    target = curve(14) + 0.3 * (curve(15) - curve(14))
    lock, freq = loop.refine_lock_code(point, 14.9, target)       # the coarse code in the right bracket
    assert lock == pytest.approx(14.3) and asked == [14, 15] and set(freq) == {14, 15}


def test_refine_lock_code_moves_the_bracket_toward_the_target_both_ways():
    target = curve(12) + 0.5 * (curve(13) - curve(12))
    asked = []
    lock, _ = loop.refine_lock_code(lambda c: asked.append(c) or curve(c), 14.2, target)
    # the line from code 0 to 16 puts the lock code above the bend's: the bracket moves down, 14-15, 13-14, 12-13
    assert lock == pytest.approx(12.5) and asked == [14, 15, 13, 12]
    asked.clear()
    lock, _ = loop.refine_lock_code(lambda c: asked.append(c) or curve(c), 10.5,
                                    curve(11) + 0.25 * (curve(12) - curve(11)))
    assert lock == pytest.approx(11.25) and asked == [10, 11, 12]


def test_refine_lock_code_stops_at_its_points_and_at_the_range_end():
    target = curve(9)
    lock, freq = loop.refine_lock_code(curve, 14.5, target, most=3)
    assert set(freq) == {13, 14, 15} and lock == pytest.approx(13 + (target - curve(13)) / (curve(14) - curve(13)))
    lock, freq = loop.refine_lock_code(curve, 0.4, curve(0) - 5e6)
    assert set(freq) == {0, 1} and lock < 0


def test_refine_lock_code_refuses_a_curve_that_does_not_rise():
    with pytest.raises(mb.BenchError, match="does not rise"):
        loop.refine_lock_code(lambda c: 1e9 - c * 1e6, 14.5, 1e9)
