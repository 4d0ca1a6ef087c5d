"""Tests of the measured plant (model/plant.py Plant(measured=True), model/params.py MEASURED), its fits from a
closed-loop record (model/fit.py dac_pole_fit, generator_lag_fit) and the replay's measurements (model/replay.py)
against known answers, swapped signs and bad input."""

from __future__ import annotations

import copy
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))

from model import fit, params as mparams, replay  # noqa: E402
from model.plant import T_REF, Plant, Reference  # noqa: E402
from test_model import LEVEL0, LSB, table  # noqa: E402

PS = 1e-12


def measured(dac_tau=30e-9, gen_tau=0.0, delay=0.0, amplitude=0.0, peak=8e-9):
    data = table()
    data["measured"] = {
        "injection": {"x": [-100 * PS, 0.0, 500 * PS], "e": [-150 * PS, 20 * PS, 560 * PS], "x_flip": -10 * PS,
                      "t_free": 1000 * PS, "t_nominal": 1000 * PS, "run": "test",
                      "loop_flip": {"n": [8.0, 10.0], "x": [-10 * PS, -10 * PS]}},
        "dac_tau": dac_tau, "dac_tau_run": "test",
        "generator": {"tau": gen_tau, "delay": delay, "run": "test"},
        "carry": {"amplitude": amplitude, "peak": peak, "run": "test"}}
    return data


def test_measured_section_checked():
    mparams.validate(measured())
    for path, value in ((("injection", "x"), [0.0, -1e-12, 2e-12]), (("dac_tau",), -1.0),
                        (("carry", "peak"), 0.0), (("generator", "delay"), -1e-9)):
        data = measured()
        node = data["measured"]
        for key in path[:-1]:
            node = node[key]
        node[path[-1]] = value
        with pytest.raises(mparams.ParamError):
            mparams.validate(data)
    data = measured()
    del data["measured"]["carry"]
    with pytest.raises(mparams.ParamError):
        mparams.validate(data)
    with pytest.raises(ValueError):
        Plant(mparams.validate(table()), measured=True)


def settled_plant(data, code=16, **options):
    plant = Plant(mparams.validate(data), reference=Reference(), v_start=LEVEL0 + LSB * code, measured=True,
                  settled=True, **options)
    plant.set_pins(0.0, code, 1, 1, 0, 0, 2)
    return plant


def test_top_bit_kick_goes_the_wrong_way_first():
    plant = settled_plant(measured(amplitude=0.015, peak=8e-9), code=15)
    plant.set_pins(10e-9, 16, 1, 1, 0, 0, 2)          # 15 -> 16: bit 4 changes, the code steps up
    t = 18e-9
    filt = LEVEL0 + 16 * LSB + (15 * LSB - 16 * LSB) * math.exp(-8e-9 / 30e-9)
    assert plant.vctrl_at(t) == pytest.approx(filt - 0.015, abs=1e-6)
    plant.set_pins(60e-9, 15, 1, 1, 0, 0, 2)          # 16 -> 15: the kick up
    assert plant.vctrl_at(68e-9) > plant.vctrl_at(60e-9)
    quiet = settled_plant(measured(amplitude=0.015), code=13)
    quiet.set_pins(10e-9, 14, 1, 1, 0, 0, 2)          # no change of bit 4: no kick
    assert quiet.vctrl_at(18e-9) == pytest.approx(LEVEL0 + 14 * LSB + (-LSB) * math.exp(-8e-9 / 30e-9), abs=1e-6)


def test_generator_lag_pole_and_delay():
    plant = settled_plant(measured(dac_tau=1e-12, gen_tau=10e-9, delay=3e-9), code=16)
    plant.set_pins(10e-9, 20, 1, 1, 0, 0, 2)
    v16, v20 = LEVEL0 + 16 * LSB, LEVEL0 + 20 * LSB
    assert plant.v_ring(12.9e-9) == pytest.approx(v16, abs=1e-4)          # still inside the delay
    assert plant.v_ring(23e-9) == pytest.approx(v20 + (v16 - v20) * math.exp(-1), abs=5e-4)


def run_to_first_window(data, shift=0.0):
    plant = settled_plant(data, code=16, start_shift=shift)
    plant.set_pins(0.5e-9, 16, 1, 1, 1, 1, 2)         # RUN and INJ with REF low: the ring starts at 10 ns
    t = 0.5e-9
    while not plant.windows and t < 200e-9:
        t += 1e-9
        plant.advance(t)
    return plant


def test_injected_error_from_the_table_and_its_flip():
    first = run_to_first_window(measured()).windows[0]
    e_m = round(first.t0 / T_REF) * T_REF
    period = 1 / Plant(mparams.validate(measured())).law.frequency(1, LEVEL0 + 16 * LSB)
    for x_set in (200 * PS, -5 * PS, -40 * PS):
        w = run_to_first_window(measured(), shift=e_m - x_set - first.t0).windows[0]
        assert w.t_ref == pytest.approx(e_m) and w.x == pytest.approx(x_set, abs=1e-15)
        e = float(np.interp(x_set, [-100 * PS, 0.0, 500 * PS], [-150 * PS, 20 * PS, 560 * PS]))
        assert w.injected and w.error == pytest.approx(period + e - T_REF / 10, abs=1e-15)
        assert w.early == int(x_set > -10 * PS)
    # the ring 150 ps late: early of the injection bench's capture, not injected (the ring runs free)
    late = run_to_first_window(measured(), shift=e_m + 150 * PS - first.t0).windows[0]
    assert late.x == pytest.approx(-150 * PS, abs=1e-15) and not late.injected
    assert late.error == pytest.approx(period - T_REF / 10, abs=1e-15)


def test_plant_without_the_measured_option_ignores_the_section():
    plain = Plant(mparams.validate(measured(amplitude=0.02)), reference=Reference(), v_start=LEVEL0 + 15 * LSB)
    plain.set_pins(0.0, 15, 1, 1, 0, 0, 2)
    plain.set_pins(10e-9, 16, 1, 1, 0, 0, 2)
    assert plain.tau == 50e-9 and plain.vctrl(18e-9) == pytest.approx(
        LEVEL0 + 16 * LSB - LSB * math.exp(-8e-9 / 50e-9), abs=1e-9)


# ---------------------------------------------------------------- the fits

def synthetic_dac(tau=30e-9, amplitude=0.015, peak=8e-9):
    time = np.arange(0.0, 600e-9, 0.05e-9)
    steps = [(0, 14), (50e-9, 15), (120e-9, 16), (200e-9, 15), (260e-9, 17), (380e-9, 16), (450e-9, 12)]
    code = np.zeros_like(time, dtype=int)
    for when, c in steps:
        code[time >= when] = c
    levels = np.array([LEVEL0 + LSB * c for c in range(32)])
    v = fit.held_lowpass(time, levels[code], tau) + amplitude * fit.carry_pulses(time, code, peak)
    return time, v, code, levels


def test_dac_pole_fit_known_answer():
    time, v, code, levels = synthetic_dac()
    tau, amplitude, peak, offset, rms = fit.dac_pole_fit(time, v, code, levels, 20e-9, 590e-9, t_settled=0.0)
    assert tau == pytest.approx(30e-9, abs=1e-9) and peak == pytest.approx(8e-9, abs=1e-9)
    assert amplitude == pytest.approx(0.015, abs=1e-3) and abs(offset) < 1e-3
    # a kick the other way (the right way first) reads as a negative size
    time, v, code, levels = synthetic_dac(amplitude=-0.01)
    assert fit.dac_pole_fit(time, v, code, levels, 20e-9, 590e-9, t_settled=0.0)[1] == pytest.approx(-0.01, abs=1e-3)


def test_dac_pole_fit_refuses():
    time, v, code, levels = synthetic_dac()
    with pytest.raises(fit.FitError):
        fit.dac_pole_fit(time, v, np.full_like(code, 14), levels, 20e-9, 590e-9)
    with pytest.raises(fit.FitError):
        fit.dac_pole_fit(time, v, np.minimum(code, 15), levels, 20e-9, 590e-9)      # no bit-4 change
    with pytest.raises(fit.FitError):
        fit.dac_pole_fit(time, v, code, levels[:31], 20e-9, 590e-9)
    with pytest.raises(fit.FitError):
        fit.dac_pole_fit(time, v, code, levels, 20e-9, 900e-9)


def test_generator_lag_fit_known_answer():
    time = np.arange(0.0, 800e-9, 0.05e-9)
    v = 0.78 + 0.02 * np.sin(2 * np.pi * time / 150e-9) + 0.01 * np.sin(2 * np.pi * time / 47e-9)
    lagged = fit.held_lowpass(time, v, 12e-9)
    rises, t = [], 1e-9
    while t < 790e-9:
        rises.append(t)
        t += 1.25e-9 - 0.5e-9 * (float(np.interp(t - 4e-9, time, lagged)) - 0.78)
    tau, delay, a, b, rms = fit.generator_lag_fit(time, v, np.array(rises), set(), 50e-9, 780e-9, t_settled=0.0)
    assert tau == pytest.approx(12e-9, abs=1.5e-9) and delay == pytest.approx(4e-9, abs=0.75e-9)
    assert b == pytest.approx(-0.5e-9, rel=0.05)
    with pytest.raises(fit.FitError):
        fit.generator_lag_fit(time, v, np.array(rises[:10]), set(), 50e-9, 780e-9)


# ---------------------------------------------------------------- the replay's measurements

def rows_of(errors, t0=75e-9):
    return [{"t_ref_ns": (t0 + k * T_REF) * 1e9, "code": 13 + (k % 2), "vctrl_v": 0.75,
             "inj_err_ps": e, "free_err_ps": 0.0, "early": int(e > 0)} for k, e in enumerate(errors)]


def test_first_zero_and_overshoot_known_answers():
    errors = [300, 100, 40, -20, -80, -50, -10, 5, 0]
    pairs = replay.injected(rows_of(errors))
    zero, k = replay.first_zero(pairs)
    assert zero == pytest.approx((2 + 40 / 60) * T_REF) and k == 3
    assert replay.first_overshoot(pairs) == pytest.approx(-80e-12)
    # the other sign: a start below zero crosses upwards, and its overshoot is positive
    flipped = replay.injected(rows_of([-e for e in errors]))
    assert replay.first_zero(flipped)[0] == pytest.approx(zero) and replay.first_overshoot(flipped) == pytest.approx(80e-12)
    with pytest.raises(replay.ReplayError):
        replay.first_zero(replay.injected(rows_of([10, 20, 30])))
    with pytest.raises(replay.ReplayError):
        replay.injected(rows_of([10, math.nan, math.nan]))


def test_alternation_and_final_code():
    errors = [200.0] * 53 + [-12 + 15 * (-1) ** k for k in range(20)] + [0.0] * 3
    pairs = replay.injected(rows_of(errors))
    assert replay.alternation(pairs) == pytest.approx(15e-12)
    assert replay.final_code(rows_of(errors), pairs) == pytest.approx(13.5)
    assert replay.final_worst(pairs) == pytest.approx(27e-12)
    with pytest.raises(replay.ReplayError):
        replay.alternation(pairs[:70])


def test_agreement_shares():
    model = {"first_zero_ns": 250.0, "overshoot_ps": -70.0, "alternation_ps": 20.0}
    tran = {"first_zero_ns": 254.0, "overshoot_ps": -100.0, "alternation_ps": 15.0}
    out = replay.agreement(model, tran)
    assert out["overshoot_ps"][2] == pytest.approx(0.3) and not out["overshoot_ps"][3]
    assert out["alternation_ps"][2] == pytest.approx(1 / 3) and out["first_zero_ns"][3]
    with pytest.raises(replay.ReplayError):
        replay.agreement(model, dict(tran, alternation_ps=0.0))


# ---------------------------------------------------------------- the study's variants and judgement

def test_study_variants_known_answers():
    from model import study
    base = {"generated": {}, **table(period=1.25e-9), "measured": measured(gen_tau=17e-9, delay=5.5e-9)["measured"]}
    for slope in (0.0, -0.3, -0.9):
        inj = study.variant(base, f"slope_{slope}")["measured"]["injection"]
        x, e = np.asarray(inj["x"]), np.asarray(inj["e"])
        assert np.allclose(np.diff(e) / np.diff(x), 1 - slope)
        e_flip = float(np.interp(-10 * PS, [-100 * PS, 0.0, 500 * PS], [-150 * PS, 20 * PS, 560 * PS]))
        assert float(np.interp(-10 * PS, x, e)) == pytest.approx(e_flip)
    moved = study.variant(base, "slope_-0.3+eflip_2")["measured"]["injection"]
    assert float(np.interp(-10 * PS, moved["x"], moved["e"])) == pytest.approx(2 * PS)
    assert np.allclose(np.diff(moved["e"]) / np.diff(moved["x"]), 1.3)
    both = study.variant(base, "gen_4+filter_35")["measured"]
    assert both["generator"]["tau"] == pytest.approx(4e-9) and both["generator"]["delay"] == pytest.approx(5.5e-9)
    assert both["dac_tau"] == pytest.approx(35e-9)
    none = study.variant(base, "nogen")["measured"]["generator"]
    assert none["tau"] == 0 and none["delay"] == 0
    today = study.lsb_at_quantizer(study.variant(base, "today"))
    assert study.lsb_at_quantizer(study.variant(base, f"lsb_{today / 2:.6f}")) == pytest.approx(today / 2, rel=0.02)
    with pytest.raises(replay.ReplayError):
        study.variant(base, "wider_3")


def test_study_judge():
    from model import study
    def record(errors):
        return {"windows": [[75e-9 + k * T_REF, e * PS, 1, 0] for k, e in enumerate(errors)]}
    settled = [100.0] * 20 + [5.0] * 40
    assert study.judge(record(settled), 8) == (20, 5.0, True)
    late = [100.0] * 52 + [5.0] * 8
    assert study.judge(record(late), 8)[2] is False          # fewer than 10 cycles inside 15 ps: not locked
    loose = [100.0] * 20 + [12.0] * 40
    assert study.judge(record(loose), 8) == (20, 12.0, False)  # locked by 15 ps, worst above 10 ps
    with pytest.raises(replay.ReplayError):
        study.judge(record(settled[:30]), 8)


def test_loop_flip_known_answer():
    x_tab = np.array([-100.0, 0.0, 500.0]) * PS
    e_tab = np.array([-150.0, 20.0, 560.0]) * PS
    rows = []
    for k, x in enumerate(np.linspace(-60, 40, 41)):
        e = float(np.interp(x * PS, x_tab, e_tab)) / PS
        rows.append({"inj_err_ps": e + 3.0 - 1.0, "free_err_ps": 3.0, "early": int(x > -14.0)})
    x_flip, wrong, count = fit.loop_flip(rows, x_tab, e_tab, -1.0 * PS)
    # the points lie 2.5 ps apart: every threshold between -15 and -12.5 (excluded) separates them
    assert -15e-12 <= x_flip < -12.5e-12 and wrong == 0 and count == 41
    rows[10]["early"] = 1 - rows[10]["early"]           # one contradicting cycle far from the flip
    assert fit.loop_flip(rows, x_tab, e_tab, -1.0 * PS)[1] == 1
    with pytest.raises(fit.FitError):
        fit.loop_flip([dict(r, early=1) for r in rows], x_tab, e_tab, -1.0 * PS)
    with pytest.raises(fit.FitError):
        fit.loop_flip(rows[:10], x_tab, e_tab, -1.0 * PS)
    with pytest.raises(fit.FitError):
        fit.loop_flip(rows, x_tab, e_tab[::-1], -1.0 * PS)
