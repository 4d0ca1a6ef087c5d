"""The loop bench's presets search (benches/loop.py search_pair, band_bound, preset_step, read_point) on synthetic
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
    early, late, least = loop.read_point(wave, 1.8, settled=True)
    assert early == pytest.approx(1.0e9, rel=1e-3)
    assert late == pytest.approx(1.0e9, rel=1e-3)
    assert least in (54, 55, 56)
    # a record too coarse for the rule is counted as such
    _, _, least = loop.read_point(ring_wave(1.0e9, 25e-12, 14e-9), 1.8, settled=False)
    assert least < loop.STEP_RULE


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
