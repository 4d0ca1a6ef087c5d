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

from model import fit, loop, params as mparams  # noqa: E402
from model.controller import Controller, DeltaSigma, Integrator  # noqa: E402
from model.plant import T_REF, Plant, counter_next, is_window  # noqa: E402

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
        "injection": {"measured": False, "strength": 1.0, "offset": 0.0, "open": 190e-12, "close": 350e-12},
    }


def flat(period, n=10, offset=0.0):
    """Every band and code at one period (the ring's frequency does not move with VCTRL). The ring starts
    so that the counter's first window (its second edge after the start) meets the first reference edge."""
    data = table()
    data["ring"]["period_mid"] = [period] * 4
    data["ring"]["gain_period"] = [[period] * 3, [period] * 3]
    data["ring"]["first_edge"] = T_REF - 2 * T_REF / n
    data["tspc"]["offset"] = offset
    return mparams.validate(data)


# ---------------------------------------------------------------- the RC filter's step

def test_rc_filter_step_follows_its_time_constant():
    plant = Plant(mparams.validate(table(tau=50e-9)), v_start=LEVEL0)
    v = []
    for _ in range(20):
        v.append(plant.step(31, 1, 1, 0, 0, 2).vctrl)
    target = LEVEL0 + 31 * LSB
    # after 5 slots (50 ns = one tau) the step is 63.2 % done, after 10 slots 86.5 %
    assert (v[4] - LEVEL0) / (target - LEVEL0) == pytest.approx(1 - math.exp(-1), abs=1e-6)
    assert (v[9] - LEVEL0) / (target - LEVEL0) == pytest.approx(1 - math.exp(-2), abs=1e-6)


def test_rc_filter_holds_in_standby():
    plant = Plant(mparams.validate(table()), v_start=0.8)
    for _ in range(5):
        assert plant.step(0, 1, 0, 0, 0, 2).vctrl == 0.8


# ---------------------------------------------------------------- the delta-sigma modulator's mean

@pytest.mark.parametrize("code, fraction", [(10, 77), (3, 200), (30, 1)])
def test_delta_sigma_mean_is_its_input(code, fraction):
    dsm = DeltaSigma()
    out = []
    for _ in range(256):
        dsm.clock(False, (code << 8) | fraction)
        out.append(dsm.code)
    assert np.mean(out) == pytest.approx(code + fraction / 256, abs=1 / 256)
    assert set(out) <= {code, code + 1}


def test_delta_sigma_saturates_at_the_top_code():
    dsm = DeltaSigma()
    for _ in range(10):
        dsm.clock(False, (31 << 8) | 255)
        assert dsm.code == 31


# ---------------------------------------------------------------- the integrator's gear shifting

def test_integrator_steps_and_halves_on_a_sign_change():
    integ = Integrator()
    integ.clock(True, 16, False, False, 0, 3)
    assert integ.acc == (16 << 8) | 0x80
    integ.clock(False, 16, False, True, 0, 3)          # late: up by 1/4 LSB
    assert integ.acc == (16 << 8) + 0x80 + 64
    integ.clock(False, 16, False, True, 1, 3)          # early, a sign change: the halved step, 1/8 LSB
    assert integ.acc == (16 << 8) + 0x80 + 64 - 32


# ---------------------------------------------------------------- the phase over the N-1 free cycles

@pytest.mark.parametrize("n, slow_ps", [(10, 2.0), (8, -3.0), (9, 1.5)])
def test_injected_error_is_the_phase_of_the_free_cycles(n, slow_ps):
    """Full reset: the ring's edge at the window is N T after the injected reference edge, so the sampler
    sees e = N (T - T0), and the injected cycle's error is (T - T0) - e = -(N - 1)(T - T0)."""
    t0 = T_REF / n
    period = t0 + slow_ps * 1e-12
    plant = Plant(flat(period, n))
    errors = []
    for _ in range(40):
        slot = plant.step(16, 1, 1, 1, 1, n - 8)
        errors += [error for _, error, injected in slot.windows if injected]
    assert len(errors) > 20
    assert np.median(errors[-10:]) == pytest.approx(-(n - 1) * slow_ps * 1e-12, abs=0.05e-12)


@pytest.mark.parametrize("slow_ps, early", [(3.0, 0), (-3.0, 1)])
def test_quantizer_reads_the_sign_of_the_phase(slow_ps, early):
    """A slow ring's edge comes after the reference: late (0); a fast ring's before it: early (1)."""
    plant = Plant(flat(T_REF / 10 + slow_ps * 1e-12))
    readings = [plant.step(16, 1, 1, 1, 1, 2).early for _ in range(40)]
    assert readings[-10:] == [early] * 10


def test_quantizer_offset_moves_the_decision():
    """With the flip point 40 ps after the reference edge, a ring 30 ps late still reads early."""
    plant = Plant(flat(T_REF / 10 + 3e-12, offset=40e-12))
    readings = [plant.step(16, 1, 1, 1, 1, 2).early for _ in range(40)]
    assert readings[-10:] == [1] * 10


class SwappedSign(Controller):
    def ref_edge(self, early):
        return super().ref_edge(1 - early)


def test_closed_loop_locks_and_a_swapped_quantizer_sign_is_caught():
    p = mparams.validate(table())
    plant = Plant(p)
    record = loop.run(plant, Controller(2, 4), 1500)
    assert loop.lock_after(record.errors, 0.0) is not None
    plant = Plant(p)
    record = loop.run(plant, SwappedSign(2, 4), 1500)
    assert loop.lock_after(record.errors, 0.0) is None


# ---------------------------------------------------------------- the select counter

@pytest.mark.parametrize("nsel", [0, 1, 2])
def test_counter_windows_every_n_edges(nsel):
    state, windows, div = 0, [], []
    for edge in range(60):
        if is_window(state):
            windows.append(edge)
        old = (state >> 2) & 1
        state = counter_next(state, nsel)
        if old and not (state >> 2) & 1:
            div.append(edge)
    assert set(np.diff(windows[1:])) == {8 + nsel}
    assert set(np.diff(div[1:])) == {8 + nsel}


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
