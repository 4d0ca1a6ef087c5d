"""The code-step bench's measurements (benches/codestep.py) on signals with known answers: a delayed exponential's
first effect and 63 % point (a factor of 2 in the time constant, a swapped sign and a missing delay are caught),
the wrong-way dip before the 63 % point, the centred running mean, the ring's periods, the per-reference-cycle
means, the steps chosen around the carry, and bad input failing."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))
import codestep as cs  # noqa: E402
import measure  # noqa: E402

T0 = 50e-9          # the step's edge


def response(base, final, delay, tau, dip=0.0, dip_at=None, t_end=400e-9, dt=0.1e-9):
    """base before T0 + delay, then an exponential toward final with time constant tau; dip: a wrong-way bump (in
    the values' unit, a triangle 4 ns wide) peaking at dip_at."""
    t = np.arange(0, t_end, dt)
    x = np.clip(t - T0 - delay, 0, None)
    v = base + (final - base) * (1 - np.exp(-x / tau))
    if dip:
        sign = 1.0 if final > base else -1.0
        v -= sign * dip * np.clip(1 - np.abs(t - dip_at) / 2e-9, 0, None)
    return t, v


@pytest.mark.parametrize("base,final", [(1000e-12, 990e-12), (990e-12, 1000e-12)])
def test_step_figures_known_answer(base, final):
    t, v = response(base, final, 5e-9, 40e-9)
    f = cs.step_figures(t, v, T0, base, final)
    assert f["settled"] - T0 == pytest.approx(5e-9 + 40e-9, abs=0.2e-9)
    # the first effect at 5 % of the step: the delay plus tau ln(1 / 0.95)
    assert f["first"] - T0 == pytest.approx(5e-9 + 40e-9 * math.log(1 / 0.95), abs=0.2e-9)
    assert f["dip"] == 0 and f["dip_at"] is None


def test_step_figures_tell_the_time_constant_apart():
    t, v = response(0.5, 0.52, 0.0, 20e-9)
    short = cs.step_figures(t, v, T0, 0.5, 0.52)["settled"] - T0
    t, v = response(0.5, 0.52, 0.0, 40e-9)
    long = cs.step_figures(t, v, T0, 0.5, 0.52)["settled"] - T0
    assert long / short == pytest.approx(2.0, rel=0.02)


def test_step_figures_dip_and_its_sign():
    t, v = response(0.500, 0.520, 10e-9, 30e-9, dip=0.015, dip_at=T0 + 8e-9)
    f = cs.step_figures(t, v, T0, 0.500, 0.520)
    assert f["dip"] == pytest.approx(0.015, abs=0.5e-3)
    assert f["dip_at"] - T0 == pytest.approx(8e-9, abs=0.2e-9)
    # the dip is the first effect (a move of more than 5 % of the step, the wrong way)
    assert f["first"] - T0 < 8e-9
    # a falling step with its dip upward
    t, v = response(0.520, 0.500, 10e-9, 30e-9, dip=0.004, dip_at=T0 + 6e-9)
    f = cs.step_figures(t, v, T0, 0.520, 0.500)
    assert f["dip"] == pytest.approx(0.004, abs=0.5e-3)


def test_step_figures_fail_on_bad_input():
    t, v = response(1.0, 1.0, 0.0, 10e-9)
    with pytest.raises(measure.MeasureError):
        cs.step_figures(t, v, T0, 1.0, 1.0)             # no step
    t, v = response(0.0, 1.0, 0.0, 10e-9, t_end=60e-9)
    with pytest.raises(measure.MeasureError):
        cs.step_figures(t, v, T0, 0.0, 1.0)             # never reaches 63 % within the record
    with pytest.raises(measure.MeasureError):
        cs.step_figures(t[:3], v[:3], T0, 0.0, 1.0)     # nothing after the step


def test_centred_mean_has_no_lag():
    t = np.arange(100) * 1.0
    v = 3.0 * t + 1.0
    mt, mv = cs.centred_mean(t, v, 10)
    assert np.allclose(mv, 3.0 * mt + 1.0)
    assert len(mt) == 91
    with pytest.raises(measure.MeasureError):
        cs.centred_mean(t[:5], v[:5], 10)


def test_ring_periods_and_reference_means():
    period = 1e-9
    t = np.arange(0, 100e-9, 10e-12)
    ring = 0.9 + 0.9 * np.sin(2 * np.pi * t / period)
    starts, mids, periods = cs.ring_periods(t, ring, 0.9)
    assert np.allclose(periods, period, rtol=1e-3)
    assert np.allclose(mids - starts, period / 2, rtol=1e-3)
    means = cs.reference_means(starts, periods, 20e-9, 10e-9, 3)
    assert means == pytest.approx([period] * 3, rel=1e-3)
    assert math.isnan(cs.reference_means(starts, periods, 200e-9, 10e-9, 1)[0])
    with pytest.raises(measure.MeasureError):
        cs.ring_periods(t[:50], ring[:50], 0.9)         # fewer than three rising edges


def test_level_fails_on_an_empty_window():
    assert cs.level([0, 1, 2, 3], [1, 2, 3, 4], 1, 3) == pytest.approx(2.5)
    with pytest.raises(measure.MeasureError):
        cs.level([0, 1, 2, 3], [1, 2, 3, 4], 5, 6)


def test_steps_around_the_carry():
    assert cs.steps_for(13) == [("up", 13, 14), ("down", 14, 13), ("carry_up", 15, 16), ("carry_down", 16, 15)]
    # a lock code between 15 and 16: the plain steps one code lower, the carry on its own
    assert cs.steps_for(15) == [("up", 14, 15), ("down", 15, 14), ("carry_up", 15, 16), ("carry_down", 16, 15)]
    # a plain step that is the carry from below is not repeated
    assert [s[0] for s in cs.steps_for(16)] == ["up", "down", "carry_up", "carry_down"]
    with pytest.raises(cs.mb.BenchError):
        cs.steps_for(31)


def test_measure_step_on_a_synthetic_record():
    """The whole step measurement on a made-up record: a ring whose period follows a delayed exponential, VCTRL
    and na exponentials of their own: the 63 % points and the generator's share come back."""
    dt, t_end = 5e-12, 400e-9
    t = np.arange(0, t_end, dt)
    p0, p1, d_ring, tau_ring = 1000e-12, 990e-12, 8e-9, 45e-9
    x = np.clip(t - T0 - d_ring, 0, None)
    period = p0 + (p1 - p0) * (1 - np.exp(-x / tau_ring))
    phase = np.cumsum(dt / period)
    ring = 0.9 + 0.9 * np.sin(2 * np.pi * phase)
    vctrl = 0.77 + 0.02 * (1 - np.exp(-np.clip(t - T0, 0, None) / 30e-9))
    na = 0.697 + 0.001 * (1 - np.exp(-np.clip(t - T0 - 3e-9, 0, None) / 35e-9))
    # both runs share a start-up drift of the period (2 ps decaying in 60 ns) and of na; the still run has no step
    drift = 2e-12 * np.exp(-t / 60e-9)

    def run(stepped):
        per = p0 + drift + (period - p0 if stepped else 0.0)
        ph = np.cumsum(dt / per)
        return {"time": t, "v(xcore.ring)": 0.9 + 0.9 * np.sin(2 * np.pi * ph),
                "v(xcore.vctrl)": vctrl if stepped else np.full_like(t, 0.77),
                "v(xcore.xring.na)": (na if stepped else np.full_like(t, 0.697)) + 1e-3 * np.exp(-t / 60e-9),
                "v(xcore.xring.vcp1)": na if stepped else np.full_like(t, 0.697)}
    r = cs.measure_step(run(True), run(False), 0.9, 10, T0, t_end)
    # the ring's 63 %: its delay plus its time constant (the period moves within a cycle's reading)
    assert r["ring"]["settled"] - T0 == pytest.approx(d_ring + tau_ring, abs=1.0e-9)
    assert r["vctrl"]["settled"] - T0 == pytest.approx(30e-9, abs=1.0e-9)
    assert r["na"]["settled"] - T0 == pytest.approx(3e-9 + 35e-9, abs=1.0e-9)
    assert r["p1"] < r["p0"] and abs(r["base_error"]) < 1e-15
    # the first effect comes after the ring's own delay (the shared drift does not count)
    assert d_ring - 1e-9 < r["ring"]["first"] - T0 < d_ring + 0.1 * tau_ring
    # without the still run's subtraction the drift would have moved the 63 % point: the stepped run against a
    # still run with no drift reads it late or early by more than the tolerance above
    flat = run(False)
    flat["v(xcore.ring)"] = 0.9 + 0.9 * np.sin(2 * np.pi * np.cumsum(dt / np.full_like(t, p0)))
    biased = cs.measure_step(run(True), flat, 0.9, 10, T0, t_end)
    assert abs(biased["ring"]["settled"] - r["ring"]["settled"]) > 1.0e-9 or abs(biased["base_error"]) > 1e-14
    # a still run that does not span the record fails
    short = {key: value[: len(t) // 3] for key, value in run(False).items()}
    with pytest.raises(measure.MeasureError):
        cs.measure_step(run(True), short, 0.9, 10, T0, t_end)


def test_reference_stops_after_the_step_edge():
    lines = cs.reference_until(1.8, 2e-9, 5)
    words = lines[0][lines[0].index("(") + 1:-1].split()
    points = [(float(t), float(v)) for t, v in zip(words[::2], words[1::2])]
    times = [t for t, _ in points]
    assert times == sorted(times)
    falls = [points[i + 1][0] for i in range(len(points) - 1) if points[i][1] > 0.9 and points[i + 1][1] < 0.9]
    # the source falls (REF rises) at 2 ns + k 10 ns, six times, the last at the step's edge (52 ns), and ends high
    assert falls == pytest.approx([2.05e-9 + k * 1e-8 for k in range(6)], abs=1e-15)
    assert points[-1][1] == 1.8 and points[-1][0] == pytest.approx(52e-9 + 0.1e-9 + 4.95e-9, abs=1e-15)
    assert lines[1].startswith("rrefsrc refsrc refin 50") and "sky130_fd_sc_hd__inv_2" in lines[2]


def test_reference_edge_is_the_nearest_rise():
    t = np.arange(0, 60e-9, 10e-12)
    ref = np.where((t % 10e-9) < 5e-9, 1.8, 0.0)           # rises at 0, 10, 20 ... ns
    wave = {"time": t, "v(ref)": ref}
    assert cs.reference_edge(wave, 0.9, 52e-9) == pytest.approx(50e-9, abs=20e-12)
    assert cs.reference_edge(wave, 0.9, 44e-9) == pytest.approx(40e-9, abs=20e-12)
    with pytest.raises(measure.MeasureError):
        cs.reference_edge({"time": t, "v(ref)": np.zeros_like(t)}, 0.9, 52e-9)


def test_deck_switches_only_the_changing_bits(tmp_path):
    if not cs.mb.STDCELLS.is_file():
        pytest.fail(f"the kit's standard cells {cs.mb.STDCELLS} are missing")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt mdll_ring VDD VSS REF SEL RUN EN VCTRL VBN VBP B0 B1 B2 B3 B4 RING\n.ends\n")
    header = tmp_path / "header.spice"
    header.write_text("* models\n")
    corner = cs.mb.Corner("tt", 1.8, 27.0, header, netlist, tmp_path, {})
    lines = cs.deck(corner, 10, 26, 15, 16, 52.2e-9, 402e-9, 18.87e-12, "step.txt")
    bits = {line.split()[0]: line for line in lines if line.startswith("v_d")}
    assert len(bits) == 5
    # 15 -> 16: every bit changes, each a PWL from its old level to its new one at the switch time
    assert all("pwl(" in line for line in bits.values())
    assert "pwl(0 1.8 5.220000e-08 1.8 5.225000e-08 0.0)" in bits["v_d0"]
    assert "pwl(0 0.0 5.220000e-08 0.0 5.225000e-08 1.8)" in bits["v_d4"]
    lines = cs.deck(corner, 10, 26, 14, 15, 52.2e-9, 402e-9, 18.87e-12, "step.txt")
    bits = {line.split()[0]: line for line in lines if line.startswith("v_d")}
    assert "pwl(" in bits["v_d0"] and bits["v_d1"] == "v_d1 d1_l 0 1.8" and bits["v_d4"] == "v_d4 d4_l 0 0.0"
    # injection off, N = 10 (n1 high), band 26 = 11010, every pin through one kit buffer, one transient
    assert "v_inj inj_l 0 0" in lines and "v_n1 n1_l 0 1.8" in lines and "v_n0 n0_l 0 0" in lines
    assert "v_b1 b1_l 0 1.8" in lines and "v_b0 b0_l 0 0" in lines and "v_b4 b4_l 0 1.8" in lines
    assert sorted(line.split()[0] for line in lines if line.startswith("xbuf_d")) == [f"xbuf_d{i}" for i in range(5)] + ["xbuf_div"]
    assert sum(1 for line in lines if line.startswith("tran ")) == 1
    assert any(line.startswith("vrefsrc refsrc 0 pwl(") for line in lines)
