"""Tests of the model bench's measured plant (benches/modelplant.py): the injection table from the sweep's points,
its quantizer flip, the carry deck's code and fits, and the measured section the plant reads."""

from __future__ import annotations

import json
import math
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import mdllbench as mb  # noqa: E402
import modelplant  # noqa: E402
from model import fit, params as mparams  # noqa: E402
from model.plant import Plant  # noqa: E402

PS = 1e-12


def row(x_ps, e_ps, early, injected=True, bad=False):
    return {"x": x_ps * PS, "e": e_ps * PS, "early": float(early), "injected": injected, "bad": bad, "D": 0.0,
            "after": 0.0}


def sweep_rows():
    # not injected on the early side (a runt), then the injected run, the flip between -20 and -6 ps
    return [row(-450, math.nan, 0, injected=False, bad=True), row(-90, -140, 0), row(-45, -80, 0), row(-20, -18, 0),
            row(-6, 3, 1), row(10, 25, 1), row(100, 150, 1), row(450, 520, 1)]


def test_injection_table_known_answer_in_any_order():
    rows = sweep_rows()
    for order in (rows, rows[::-1]):
        x, e, x_flip = modelplant.injection_table(order, 1000 * PS)
        assert [round(v / PS, 6) for v in x] == [-90, -45, -20, -6, 10, 100, 450]
        assert [round(v / PS, 6) for v in e] == [-140, -80, -18, 3, 25, 150, 520]
        # the flip halfway between the last 0 (-20 ps) and the first 1 (-6 ps): a swapped sign reads +13
        assert x_flip == pytest.approx(-13 * PS)


def test_injection_table_keeps_only_the_run_about_zero():
    rows = sweep_rows()
    rows[6] = row(100, math.nan, 1, bad=True)      # a bad cycle at +100 ps ends the run there
    x, e, _ = modelplant.injection_table(rows, 1000 * PS)
    assert [round(v / PS) for v in x] == [-90, -45, -20, -6, 10]


def test_injection_table_refuses_bad_input():
    rows = sweep_rows()
    with pytest.raises(modelplant.PlantError, match="nearest x = 0"):
        modelplant.injection_table([dict(r, injected=(abs(r["x"]) > 8 * PS) and r["injected"]) for r in rows],
                                   1000 * PS)
    with pytest.raises(modelplant.PlantError, match="does not increase"):
        swapped = [dict(r) for r in rows]
        swapped[3]["e"], swapped[4]["e"] = swapped[4]["e"], swapped[3]["e"]
        modelplant.injection_table(swapped, 1000 * PS)
    with pytest.raises(modelplant.PlantError, match="flip"):
        modelplant.injection_table([dict(r, early=1.0) for r in rows], 1000 * PS)
    with pytest.raises(modelplant.PlantError, match="at least three"):
        modelplant.injection_table(rows[:2], 1000 * PS)
    with pytest.raises(modelplant.PlantError, match="no x or no e"):
        garbled = [dict(r) for r in rows]
        garbled[2]["e"] = math.nan
        garbled[2]["injected"] = True
        modelplant.injection_table(garbled, 1000 * PS)


def test_sweep_delays_put_the_reference_at_t0_plus_x():
    t0, lag = 75.2e-9, 0.1e-9
    xs = [-50 * PS, 0.0, 200 * PS]
    for x, delay in zip(xs, modelplant.sweep_delays(t0, lag, xs)):
        assert 2e-9 <= delay < 12e-9
        # REF's rising edges come at delay + T_REF / 2 + lag + k T_REF (benches/injection.py deck)
        k = round((t0 + x - delay - mb.T_REF / 2 - lag) / mb.T_REF)
        assert delay + mb.T_REF / 2 + lag + k * mb.T_REF == pytest.approx(t0 + x, abs=1e-15)


def steps_record(tau=30e-9, gen_tau=15e-9, gen_delay=5e-9, kick=0.018, peak=12e-9, pattern=3.5e-12):
    """A synthetic code deck: VCTRL through a first-order filter from code 14's level to 15's, then 16's STEP_GAP
    later with the top-bit kick, the ring's period a line of VCTRL through the generator's lag, plus the
    reference's pattern (+-pattern in groups of five cycles) until 5 ns after the first step, when it stops."""
    levels = [0.55 + 0.015 * c for c in range(32)]
    dt = 20e-12
    time_points = np.arange(0.0, 304e-9, dt)
    t_step = 52.05e-9
    code = np.where(time_points >= t_step + 0.15e-9 + modelplant.STEP_GAP, 16,
                    np.where(time_points >= t_step + 0.15e-9, 15, 14))
    v = fit.held_lowpass(time_points, np.array([levels[c] for c in code]), tau)
    v = v + kick * fit.carry_pulses(time_points, code, peak)
    lagged = np.interp(time_points - gen_delay, time_points, fit.held_lowpass(time_points, v, gen_tau))
    period = 1000e-12 - 400e-12 * (lagged - levels[15])
    # the ring: a sine whose phase gathers 1 / period (its rising mid-crossings are the ring's rising edges)
    phase = np.concatenate([[0.0], np.cumsum(dt / period[:-1])])
    sign = np.where(np.floor(phase) % 10 < 5, 1.0, -1.0)
    sign[time_points >= t_step + 5e-9] = 0.0
    phase = np.concatenate([[0.0], np.cumsum(dt / (period[:-1] + sign[:-1] * pattern))])
    ring = 0.9 + 0.9 * np.sin(2 * np.pi * phase)
    wave = {"time": time_points, "v(xcore.vctrl)": v, "v(xcore.ring)": ring,
            "v(d4)": np.where(code == 16, 1.8, 0.0), "v(d0)": np.where(code == 15, 1.8, 0.0)}
    return wave, levels, t_step


@pytest.mark.parametrize("tau, gen_tau, gen_delay", [(30e-9, 15e-9, 5e-9), (40e-9, 25e-9, 3e-9)])
def test_step_fits_known_answer(tau, gen_tau, gen_delay):
    wave, levels, t_step = steps_record(tau, gen_tau, gen_delay)
    dac, gen = modelplant.step_fits(wave, levels, 0.9, t_step)
    assert dac[0] == pytest.approx(tau, abs=1.5e-9)            # a factor of 2 reads 15 or 60 ns
    assert dac[1] == pytest.approx(0.018, abs=0.003)           # the kick the wrong way first: positive amplitude
    assert dac[2] == pytest.approx(12e-9, abs=1.5e-9)
    assert gen[0] == pytest.approx(gen_tau, abs=3e-9)
    assert gen[1] == pytest.approx(gen_delay, abs=1.5e-9)
    assert gen[3] < 0                                          # the ring speeds up as VCTRL rises


def test_step_fits_refuse_a_record_with_no_step():
    wave, levels, t_step = steps_record()
    wave["v(d4)"] = np.zeros_like(wave["time"])
    with pytest.raises(modelplant.PlantError, match="do not step"):
        modelplant.step_fits(wave, levels, 0.9, t_step)


def test_steps_deck_switches_every_bit_at_its_step(tmp_path):
    netlist = tmp_path / "n.spice"
    netlist.write_text(".subckt mdll_ring VDD VSS REF SEL RUN EN VCTRL VBN VBP B0 B1 B2 B3 B4 RING\n.ends\n")
    corner = SimpleNamespace(name="tt", vdd=1.8, temp=27.0, header=tmp_path / "h.spice", netlist=netlist,
                             folder=tmp_path)
    lines = modelplant.steps_deck(corner, 10, 26, 52.25e-9, 302e-9, 18e-12, "s.txt")
    d0 = next(line for line in lines if line.startswith("v_d0 "))
    d4 = next(line for line in lines if line.startswith("v_d4 "))
    # 14 = 01110, 15 = 01111, 16 = 10000: D0 rises at the first step and falls at the carry, D4 rises at the carry
    assert d0 == "v_d0 d0_l 0 pwl(0 0.0 5.225000e-08 0.0 5.230000e-08 1.8 1.522500e-07 1.8 1.523000e-07 0.0)"
    assert d4.endswith("1.522500e-07 0.0 1.523000e-07 1.8)")


def test_measured_section_is_what_the_plant_reads():
    base = json.loads((ROOT / "tests/cases/model_params_tt.json").read_text())
    base.pop("measured", None)
    base.pop("generated", None)
    x, e, x_flip = modelplant.injection_table(sweep_rows(), 1000 * PS)
    section = modelplant.measured_section(x, e, x_flip, 999 * PS, 10, (29e-9, 0.018, 14e-9, 0.0, 1e-3),
                                          (17e-9, 5.5e-9, 0.0, 0.0, 1e-12), "a test")
    params = mparams.validate(dict(base, measured=section))
    plant = Plant(params, measured=True)
    assert plant.x_flip == pytest.approx(-13 * PS)             # the sweep's own flip at every N
    assert plant.tau == pytest.approx(29e-9) and plant.gen_tau == pytest.approx(17e-9)
    # e taken against the sweep's free period: e - (T_free - T_nominal) = e + 1 ps
    assert plant.inj_e[0] == pytest.approx(-139 * PS)
    with pytest.raises(modelplant.PlantError):
        modelplant.measured_section(x[:-1], e, x_flip, 999 * PS, 10, (1, 1, 1, 0, 0), (1, 1, 0, 0, 0), "a test")
    broken = json.loads(json.dumps(section))
    del broken["carry"]
    with pytest.raises(mparams.ParamError, match="carry"):
        mparams.validate(dict(base, measured=broken))


def test_fine_targets_split_the_flip_bracket():
    targets = modelplant.fine_targets(sweep_rows(), 2)
    assert [round(t / PS, 6) for t in targets] == pytest.approx([-20 + 14 / 3, -20 + 28 / 3])
    assert modelplant.fine_targets([dict(r, early=1.0) for r in sweep_rows()], 2) == []


def test_aimed_takes_off_the_landing_offset():
    asked = [-100 * PS, 0.0, 100 * PS]
    got = [-70 * PS, 33 * PS, 120 * PS]          # each point lands later than asked
    fine = modelplant.aimed([33 * PS, -70 * PS], asked, got)
    assert fine[0] == pytest.approx(0.0, abs=1e-15) and fine[1] == pytest.approx(-100 * PS)


def test_capture_edge_brackets_the_early_side():
    rows = sweep_rows()
    x, _, _ = modelplant.injection_table(rows, 1000 * PS)
    # the -450 ps point is not injected: it and the table's first point (-90 ps) bracket the capture's early edge
    assert modelplant.capture_edge(rows, x[0]) == pytest.approx(-450 * PS)
    # a bad cycle counts as not clean; the latest such point before the table is taken
    rows.append(row(-200, -300, 0, bad=True))
    assert modelplant.capture_edge(rows, x[0]) == pytest.approx(-200 * PS)
    assert modelplant.capture_edge([r for r in rows if r["injected"] and not r["bad"]], x[0]) is None
