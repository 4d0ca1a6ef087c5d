"""Tests of the time-step model (model/): its pieces against known answers, and its parameter file's checks."""

from __future__ import annotations

import copy
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import fit, params as mparams  # noqa: E402
from model.plant import COUNTER_RESET_STATE, T_REF, Plant, Reference, counter_next, is_window  # noqa: E402

LEVEL0, LSB = 0.55, 0.016


def table(period=1e-9, tau=50e-9, bands=4, band_ratio=1.08, gain=0.3):
    """A parameter set with round numbers: band b's period at code 16 is period / band_ratio^(b-1); the
    frequency moves by +-gain/2 over the DAC's range, linearly in VCTRL."""
    levels = [LEVEL0 + LSB * c for c in range(32)]
    mid = [period / band_ratio ** (b - 1) for b in range(bands)]
    rho = {0: 1 - gain * 16 / 31, 16: 1.0, 31: 1 + gain * 15 / 31}
    return {
        "corner": "test", "vdd": 1.8, "temp": 27.0,
        "ring": {"bands": bands, "period_mid": mid, "gain_bands": [0, bands - 1], "gain_codes": [0, 16, 31],
                 "gain_period": [[mid[b] / rho[c] for c in (0, 16, 31)] for b in (0, bands - 1)],
                 "tune_vctrl": [levels[0], levels[16], levels[31]], "first_edge": 0.0, "drift": 0.0,
                 "drift_tau": 5e-9},
        "dac": {"levels": levels, "tau": tau, "wake_t": [0.0, 100e-9], "wake_ratio": [1.0, 1.0]},
        "bias": {"settle": 0.0},
        "tspc": {"offset": 0.0},
        "injection": {"measured": False, "strength": 1.0, "offset": 0.0, "open_share": 0.17, "timeout": 0.5e-9},
    }


def flat(period, n=10, offset=0.0, first_edge=0.0):
    """Every band and code at one period (the ring's frequency does not move with VCTRL)."""
    data = table()
    data["ring"]["period_mid"] = [period] * 4
    data["ring"]["gain_period"] = [[period] * 3, [period] * 3]
    data["ring"]["first_edge"] = first_edge
    data["tspc"]["offset"] = offset
    return mparams.validate(data)


def run(plant, t_end, pins=(16, 1, 1, 1, 1, 2), at=0.0):
    """Set the pins (dac, band, en, run, inj, nsel) at `at`, run to t_end; returns the DIV events."""
    plant.set_pins(at, *pins)
    events = []
    while (event := plant.advance(t_end)) is not None:
        events.append(event)
    return events


def early_readings(plant, cycles, pins):
    """The quantizer at each REF rising edge, the plant run edge by edge."""
    plant.set_pins(0.0, *pins)
    out = []
    for k in range(1, cycles):
        while plant.advance(k * T_REF + 100e-12) is not None:
            pass
        out.append(plant.early(k * T_REF))
    return out


# ---------------------------------------------------------------- the RC filter's step

def test_rc_filter_step_follows_its_time_constant():
    plant = Plant(mparams.validate(table(tau=50e-9)), v_start=LEVEL0)
    run(plant, 200e-9, pins=(31, 1, 1, 0, 0, 2))
    target = LEVEL0 + 31 * LSB
    assert (plant.vctrl(50e-9) - LEVEL0) / (target - LEVEL0) == pytest.approx(1 - math.exp(-1), abs=1e-6)
    assert (plant.vctrl(100e-9) - LEVEL0) / (target - LEVEL0) == pytest.approx(1 - math.exp(-2), abs=1e-6)


def test_rc_filter_holds_in_standby():
    plant = Plant(mparams.validate(table()), v_start=0.8)
    run(plant, 50e-9, pins=(0, 1, 0, 0, 0, 2))
    assert plant.vctrl(50e-9) == 0.8


# ---------------------------------------------------------------- the ring's start, the counter's first window

def test_ring_started_with_ref_low_waits_for_refs_rise():
    """RUN at REF's falling edge (5 ns): the first rising edge is first_edge + T after REF's rise at 10 ns."""
    period = 1.05e-9
    plant = Plant(flat(period, first_edge=30e-12))
    plant.set_pins(0.0, 16, 1, 1, 0, 0, 2)
    plant.set_pins(5e-9, 16, 1, 1, 1, 0, 2)
    plant.advance(12e-9)
    assert plant.t_start == pytest.approx(10e-9)
    assert plant.rises[0][0] == pytest.approx(10e-9 + 30e-12 + period)


def test_ring_started_with_ref_high_starts_at_once():
    plant = Plant(flat(1.05e-9))
    plant.set_pins(0.0, 16, 1, 1, 0, 0, 2)
    plant.set_pins(12e-9, 16, 1, 1, 1, 0, 2)
    plant.advance(14e-9)
    assert plant.t_start == pytest.approx(12e-9)


@pytest.mark.parametrize("n", [8, 9, 10])
def test_first_window_after_a_restart_is_the_nth_edge(n):
    """The counter resets to 11000: after a start the first window's edge t0 is the ring's N-th rising edge."""
    period = T_REF / n
    plant = Plant(flat(period, n))
    run(plant, 40e-9, pins=(16, 1, 1, 1, 1, n - 8), at=5e-9)
    first = plant.windows[0]
    assert first.t0 == pytest.approx(10e-9 + n * period, abs=1e-15)
    assert first.injected


def test_high_band_bits_are_not_connected():
    """The core takes the band bits its bank has: with 4 bands, band 5 runs as band 1."""
    p = mparams.validate(table())
    a, b = Plant(p), Plant(p)
    run(a, 30e-9, pins=(16, 1, 1, 1, 0, 2), at=5e-9)
    run(b, 30e-9, pins=(16, 5, 1, 1, 0, 2), at=5e-9)
    assert a.period == b.period


# ---------------------------------------------------------------- the injection's capture range

@pytest.mark.parametrize("n, slow_ps", [(10, 2.0), (8, -3.0), (9, 1.5)])
def test_injected_error_is_the_phase_of_the_free_cycles(n, slow_ps):
    """Full reset: the ring's edge at the window is N T after the injected reference edge, so the sampler
    sees e = N (T - T0), and the injected cycle's error is (T - T0) - e = -(N - 1)(T - T0)."""
    t0 = T_REF / n
    period = t0 + slow_ps * 1e-12
    plant = Plant(flat(period, n))
    run(plant, 400e-9, pins=(16, 1, 1, 1, 1, n - 8), at=5e-9)
    errors = [w.error for w in plant.windows if w.injected]
    assert len(errors) > 20 and all(w.injected for w in plant.windows)
    assert np.median(errors[-10:]) == pytest.approx(-(n - 1) * slow_ps * 1e-12, abs=0.05e-12)


def test_a_reference_past_the_time_out_is_not_injected():
    """A ring 0.7 ns early at its first window (REF beyond the 0.5 ns time-out): the window times out and the
    ring's next edge comes at t0 + timeout + T."""
    n, period = 10, (T_REF - 0.7e-9) / 10
    plant = Plant(flat(period, n))
    run(plant, 21e-9, pins=(16, 1, 1, 1, 1, 2), at=5e-9)
    w = plant.windows[0]
    assert w.timed_out and not w.injected
    after = [t for t, _ in plant.rises if t > w.t0]
    assert after[0] == pytest.approx(w.t0 + 0.5e-9 + period, abs=1e-15)


def test_a_reference_high_at_the_opening_is_not_injected():
    """A ring 0.25 T late at its first window: REF rose before the capture range opened (0.17 T before t0)."""
    n = 10
    period = T_REF / n / (1 - 0.25 / n)
    plant = Plant(flat(period, n))
    run(plant, 40e-9, pins=(16, 1, 1, 1, 1, 2), at=5e-9)
    w = plant.windows[0]
    assert not w.injected and not w.timed_out
    assert w.t0 - 20e-9 == pytest.approx(0.25 * period, rel=1e-6)


def test_a_lost_reference_times_every_window_out():
    n = 10
    ref = Reference()
    ref.stop(25e-9)
    plant = Plant(flat(T_REF / n, n), reference=ref)
    run(plant, 100e-9, pins=(16, 1, 1, 1, 1, 2), at=5e-9)
    late = [w for w in plant.windows if w.t0 > 26e-9]
    assert late and all(w.timed_out for w in late)


# ---------------------------------------------------------------- the quantizer

@pytest.mark.parametrize("slow_ps, early", [(3.0, 0), (-3.0, 1)])
def test_quantizer_reads_the_sign_of_the_phase(slow_ps, early):
    """A slow ring's edge comes after the reference: late (0); a fast ring's before it: early (1)."""
    plant = Plant(flat(T_REF / 10 + slow_ps * 1e-12))
    plant.set_pins(0.0, 16, 1, 1, 0, 1, 2)
    readings = early_readings(plant, 40, (16, 1, 1, 1, 1, 2))
    assert readings[-10:] == [early] * 10


def test_quantizer_needs_the_plant_advanced_to_its_sample():
    plant = Plant(flat(T_REF / 10, offset=40e-12))
    run(plant, 19.99e-9, at=5e-9)             # the ring's edge at 20 ns not reached
    with pytest.raises(ValueError):
        plant.early(20e-9)


def test_quantizer_offset_moves_the_decision():
    """With the flip point 40 ps after the reference edge, a ring 30 ps late still reads early."""
    plant = Plant(flat(T_REF / 10 + 3e-12, offset=40e-12))
    readings = early_readings(plant, 40, (16, 1, 1, 1, 1, 2))
    assert readings[-10:] == [1] * 10


# ---------------------------------------------------------------- the select counter

@pytest.mark.parametrize("nsel", [0, 1, 2])
def test_counter_windows_every_n_edges(nsel):
    state, windows, div = COUNTER_RESET_STATE, [], []
    for edge in range(1, 60):
        if is_window(state):
            windows.append(edge)
        old = (state >> 2) & 1
        state = counter_next(state, nsel)
        if old and not (state >> 2) & 1:
            div.append(edge)
    assert windows[0] == 8 + nsel
    assert set(np.diff(windows)) == {8 + nsel}
    assert set(np.diff(div)) == {8 + nsel}


# ---------------------------------------------------------------- the measurements

def test_mean_period_over_a_window():
    rises = np.arange(0, 30) * 1.1e-9 + 0.3e-9
    assert fit.mean_period(rises, 2e-9, 12e-9) == pytest.approx(1.1e-9, rel=1e-9)
    with pytest.raises(fit.FitError):
        fit.mean_period(rises, 2e-9, 40e-9)


def test_first_order_step_known_tau():
    t = np.linspace(0, 400e-9, 4001)
    v = 0.8 + 0.13 * (1 - np.exp(-np.clip(t - 10e-9, 0, None) / 45e-9))
    tau, start, end = fit.first_order_step(t, v, 10e-9, 399e-9)
    assert tau == pytest.approx(45e-9, rel=1e-3)
    assert (start, end) == (pytest.approx(0.8), pytest.approx(0.93, abs=1e-4))
    falling = 0.93 - (v - 0.8)
    assert fit.first_order_step(t, falling, 10e-9, 399e-9)[0] == pytest.approx(45e-9, rel=1e-3)
    with pytest.raises(fit.FitError):
        fit.first_order_step(t, np.full_like(t, 0.8), 10e-9, 399e-9)
    with pytest.raises(fit.FitError):       # ends before three time constants
        fit.first_order_step(t, v, 10e-9, 100e-9)


def test_settle_time_and_its_failures():
    t = np.linspace(0, 1e-6, 1001)
    v = np.where(t < 300e-9, 0.0, 0.5)
    assert fit.settle_time(t, v, 100e-9, 1e-3) == pytest.approx(200e-9, abs=1.1e-9)
    with pytest.raises(fit.FitError):
        fit.settle_time(t, np.where(t < 0.99e-6, 0.0, 0.5), 100e-9, 1e-3)


@pytest.mark.parametrize("amplitude, tau", [(0.06, 6e-9), (-0.03, 12e-9)])
def test_start_drift_known_answer(amplitude, tau):
    w = 10e-9
    means = [1e-9 * (1 + amplitude * tau / w * (1 - math.exp(-w / tau)) * math.exp(-i * w / tau)) for i in range(2)]
    a, t = fit.start_drift(means, 1e-9, w)
    assert a == pytest.approx(amplitude, rel=1e-6)
    assert t == pytest.approx(tau, rel=1e-6)
    with pytest.raises(fit.FitError):
        fit.start_drift([1.02e-9, 1.03e-9], 1e-9, w)


def drift_rises(amplitude, tau, period=1.1e-9, t_start=2e-9, first=0.3e-9, count=40, scatter=0.0):
    """Rising edges from t_start + first on, each period T(r_k) = period (1 + amplitude exp(-(r_k - t_start)
    / tau)), and an alternating scatter (a share of the period) on every period."""
    rises = [t_start + first]
    for k in range(count):
        t = rises[-1] - t_start
        rises.append(rises[-1] + period * (1 + amplitude * math.exp(-t / tau) + scatter * (-1) ** k))
    return rises


@pytest.mark.parametrize("amplitude, tau", [(-0.04, 2e-9), (-0.04, 4e-9), (0.06, 3e-9)])
def test_start_drift_periods_known_answer(amplitude, tau):
    a, t = fit.start_drift_periods(drift_rises(amplitude, tau), 2e-9, 1.1e-9)
    assert a == pytest.approx(amplitude, rel=1e-6) and t == pytest.approx(tau, rel=1e-6)


def test_start_drift_periods_ignores_the_scatter_below_the_floor_and_reads_from_the_start():
    # a scatter of 0.02 % (0.2 ps) on every period: the tail under the 0.1 % floor is left out
    a, t = fit.start_drift_periods(drift_rises(-0.04, 2e-9, scatter=2e-4), 2e-9, 1.1e-9)
    assert a == pytest.approx(-0.04, rel=0.05) and t == pytest.approx(2e-9, rel=0.1)
    # the same edges judged from a start one period earlier: the amplitude read is larger by exp(T / tau)
    rises = drift_rises(-0.04, 2e-9)
    later, _ = fit.start_drift_periods(rises, 2e-9 - 1.1e-9, 1.1e-9)
    assert later == pytest.approx(-0.04 * math.exp(1.1e-9 / 2e-9), rel=0.01)


def test_start_drift_periods_refuses_bad_input():
    assert fit.start_drift_periods(drift_rises(0.0005, 2e-9), 2e-9, 1.1e-9) == (0.0, pytest.approx(1.1e-9, rel=1e-3))
    with pytest.raises(fit.FitError, match="does not decay"):
        fit.start_drift_periods(drift_rises(-0.01, -20e-9), 2e-9, 1.1e-9)
    with pytest.raises(fit.FitError, match="one period only"):
        fit.start_drift_periods(drift_rises(-0.04, 0.2e-9), 2e-9, 1.1e-9)
    with pytest.raises(fit.FitError):
        fit.start_drift_periods([3e-9], 2e-9, 1.1e-9)
    with pytest.raises(fit.FitError):
        fit.start_drift_periods(list(reversed(drift_rises(-0.04, 2e-9))), 2e-9, 1.1e-9)
    with pytest.raises(fit.FitError):
        fit.start_drift_periods(drift_rises(-0.04, 2e-9), 2e-9, 0.0)
    with pytest.raises(fit.FitError, match="no whole period"):
        fit.start_drift_periods(drift_rises(-0.04, 2e-9), 80e-9, 1.1e-9)


# ---------------------------------------------------------------- the parameter file

def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "params.json"
    mparams.save(table(), path)
    assert mparams.load(path)["ring"]["bands"] == 4


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(mparams.ParamError, match="missing"):
        mparams.load(tmp_path / "nothing.json")


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "params.json"
    path.write_text('{"corner": "tt", "ring": {"bands": 4,')
    with pytest.raises(mparams.ParamError, match="not JSON"):
        mparams.load(path)


@pytest.mark.parametrize("edit, word", [
    (lambda d: d["dac"].pop("tau"), "missing"),
    (lambda d: d["ring"].__setitem__("bands", 5), "one period per band"),
    (lambda d: d["tspc"].__setitem__("offset", "2 ps"), "finite number"),
    (lambda d: d["dac"]["levels"].reverse(), "increase"),
    (lambda d: d["bias"].__setitem__("settle", float("nan")), "finite number"),
    (lambda d: d.__setitem__("extra", 1), "unknown"),
])
def test_incomplete_or_wrong_parameters_fail(tmp_path, edit, word):
    data = copy.deepcopy(table())
    edit(data)
    path = tmp_path / "params.json"
    path.write_text(json.dumps(data).replace("NaN", "NaN"))
    with pytest.raises(mparams.ParamError, match=word):
        mparams.load(path)


# ---------------------------------------------------------------- the jitter estimate's step rules

def test_jitter_frequency_reads_count_their_points_per_cycle_and_the_rules_fail_below(tmp_path):
    from model import jitter as J
    # 1 GHz on a 16 ps grid: 62 or 63 points a cycle
    time = np.arange(0, 24.5e-9, 16e-12)
    (tmp_path / "op_b1_c16.txt").write_text(" time v(ring)\n" + "\n".join(
        f" {t:.9e} {0.9 + 0.9 * math.sin(2 * math.pi * 1e9 * t):.6f}" for t in time) + "\n")
    steps = {}
    f = J._frequency(tmp_path / "op_b1_c16.txt", "ring", 1.8, 18e-9, 24e-9, steps)
    assert f == pytest.approx(1e9, rel=1e-4)
    assert steps == {"op_b1_c16": 62}
    assert J.check_steps(steps, J.STEP_RULE, "a frequency is read") == 62
    with pytest.raises(J.JitterError, match="op_b1_c16: 62 time points"):
        J.check_steps(steps, 200, "jitter is read")
    with pytest.raises(J.JitterError):
        J.check_steps({}, J.STEP_RULE, "a frequency is read")


def test_the_pacer_sets_its_frequency_from_the_step_and_is_quiet_only_in_its_span():
    from model import jitter_decks as D
    lines = D.pacer(4e-12, 1e-9, 10e-9)
    sources = [line for line in lines if line.startswith("bpace_")]
    assert len(sources) == 2 and all(" 1p" in line for line in lines if line.startswith("cpace_"))
    omega = float(sources[0].split("sin(")[1].split("*")[0])
    assert omega / (2 * math.pi) == pytest.approx(D.PACER_STEP / 4e-12, rel=1e-6)     # 31.25 GHz for 4 ps
    # the gate, evaluated as the B source does: 1 outside [1 ns, 10 ns], 0 inside
    gate = sources[0].split("v = ")[1].rsplit(" * sin(", 1)[0]
    for t, expected in ((0.5e-9, 1.0), (5e-9, 0.0), (12e-9, 1.0)):
        assert eval(gate, {"tanh": math.tanh, "time": t}) == pytest.approx(expected, abs=1e-6)
    # a PWL corner just before the span's end restarts ngspice's step there
    assert any(line.startswith("vpace_b pace_b 0 pwl(0 0 9.999000e-09 0 1.000000e-08 1)") for line in lines)


# ---------------------------------------------------------------- a record's end (model/loop.py settled)

def test_settled_sums_up_the_last_cycles_of_a_record():
    from model import loop
    pins = ["k", "dac", "acc"]
    cycles = [[k, 11, 256 * 11 - 16 * (k % 2)] for k in range(300)]          # 11.0, 10.9375, 11.0, ...
    windows = [[k * T_REF + 1e-9, (-19e-12 if k == 250 else 3e-12), 1, 0] for k in range(300)]
    windows.append([50 * T_REF, 40e-12, 1, 0])                                  # before the last 200 cycles
    acc, (least, most) = loop.settled({"pins": pins, "cycles": cycles, "windows": windows}, 200)
    assert acc[0] == pytest.approx(11 - 8 / 256) and acc[1] == 10.9375 and acc[2] == 11.0
    assert least == pytest.approx(-19e-12) and most == pytest.approx(3e-12)
    # no integrator probe: its figures are not made up; no cycle or no window fails
    acc, _ = loop.settled({"pins": ["k", "dac"], "cycles": [row[:2] for row in cycles], "windows": windows}, 200)
    assert acc is None
    unknown = [row[:2] + [-1 if row[0] == 299 else row[2]] for row in cycles]       # the probe unresolvable once
    assert loop.settled({"pins": pins, "cycles": unknown, "windows": windows}, 200)[0] is None
    with pytest.raises(loop.LoopError):
        loop.settled({"pins": pins, "cycles": [], "windows": windows})
    with pytest.raises(loop.LoopError):
        loop.settled({"pins": pins, "cycles": cycles, "windows": windows[:10]}, 200)


def test_one_period_code_toggle_kicks_the_next_slot_by_its_charge():
    """A DAC code one LSB up for one reference period (an isolated delta-sigma toggle) and back: VCTRL ends the
    period (1 - a) LSB up, a = exp(-T_REF / tau), and the next period's mean is (1 - a)^2 tau / T_REF LSB up (0.196
    LSB at tau = 40 ns): the kick that puts an isolated toggle past the lock tolerance."""
    tau = 40e-9
    plant = Plant(mparams.validate(table(tau=tau)), v_start=LEVEL0 + 3 * LSB)
    plant.set_pins(0.0, 3, 1, 1, 0, 0, 2)
    plant.set_pins(20e-9, 4, 1, 1, 0, 0, 2)
    plant.set_pins(30e-9, 3, 1, 1, 0, 0, 2)
    a = math.exp(-T_REF / tau)
    assert (plant.vctrl(30e-9) - LEVEL0) / LSB - 3 == pytest.approx(1 - a, rel=1e-6)
    t = np.linspace(30e-9, 40e-9, 2001)
    mean = np.trapezoid([plant.vctrl(x) for x in t], t) / T_REF
    assert (mean - LEVEL0) / LSB - 3 == pytest.approx((1 - a) ** 2 * tau / T_REF, rel=1e-4)
    assert (1 - a) ** 2 * tau / T_REF == pytest.approx(0.196, abs=0.001)
