"""The DAC-step bench's pieces (benches/dacstep.py) on known answers: the ring's V-to-I input copied as the load,
the code sources' edges, the excursion outside a step's range (a dip and an overshoot, both signs), the peak to peak,
and bad input failing."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))
import dacstep as ds  # noqa: E402
import mdllbench as mb  # noqa: E402
import measure  # noqa: E402

RING = """* a ring
.subckt mdll_stage A Y VDD VSS
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends mdll_stage
.subckt mdll_ring VDD VSS REF SEL RUN EN VCTRL VBN VBP B0 B1 B2 B3 B4 RING
xiun enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xtn VCTRL EN vcs VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
xra1 vcs la1 VSS sky130_fd_pr__res_high_po w=0.35 l=203.0
xra2 la1 na VSS sky130_fd_pr__res_high_po w=0.35 l=203.0
xda na na VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1
xma VCP1 na VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=22
xrb1 vref lb1 VSS sky130_fd_pr__res_high_po w=0.35 l=203.0
xdb nb nb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1
.ends mdll_ring
"""


def test_ring_input_load_copies_the_vctrl_side_only():
    lines = ds.ring_input_load(RING)
    names = [line.split()[0] for line in lines]
    assert names == ["xl_iun", "xl_tn", "xl_ra1", "xl_ra2", "xl_da", "xl_ma"]
    assert lines[1].split()[1:5] == ["vctrl", "en", "l_vcs", "0"]
    assert lines[3].split()[1:4] == ["l_la1", "l_na", "0"]
    # the copy's drain (VCP1, not on the input side) goes to VDD; the vref side is left out
    assert lines[5].split()[1:5] == ["vdd", "l_na", "0", "0"] and lines[5].endswith("m=22")
    assert not any("vref" in line or "nb" in line.split()[1:3] for line in lines)


def test_ring_input_load_from_the_project_ring():
    lines = ds.ring_input_load((ROOT / "circuits/mdll_ring.sp").read_text())
    assert sum(1 for line in lines if line.startswith("xl_ra")) == 3
    assert any(line.startswith("xl_da ") for line in lines)


def test_ring_input_load_fails_without_the_input():
    with pytest.raises(mb.BenchError):
        ds.ring_input_load(RING.replace("xda na na", "xdz nz nz").replace("xra", "xrz"))


def test_code_sources_edges():
    lines = ds.code_sources(1.8, [(0.0, 15), (20e-9, 16)], 100e-9)
    by_bit = {line.split()[0]: line for line in lines if line.startswith("vs")}
    assert "pwl(0.000000e+00 1.8 2.000000e-08 1.8 2.005000e-08 0)" in by_bit["vs0"]
    assert "pwl(0.000000e+00 0 2.000000e-08 0 2.005000e-08 1.8)" in by_bit["vs4"]
    # a bit the events leave alone is a DC level
    lines = ds.code_sources(1.8, [(0.0, 14), (20e-9, 15)], 100e-9)
    assert "vs1 s1 0 dc 1.8" in lines and "vs4 s4 0 dc 0.0" in lines


@pytest.mark.parametrize("base,final", [(0.80, 0.816), (0.816, 0.80)])
def test_excursion_dip_and_overshoot_both_ways(base, final):
    t = np.arange(0, 100e-9, 0.1e-9)
    v = np.where(t < 20e-9, base, final)
    sign = 1.0 if final > base else -1.0
    wrong = v - sign * 0.005 * np.exp(-((t - 25e-9) / 1e-9) ** 2)          # 5 mV back, after the step: inside
    assert ds.excursion(t, wrong, 20e-9, base, final) == (0.0, None)
    wrong = v - sign * 0.030 * np.exp(-((t - 25e-9) / 1e-9) ** 2)          # 30 mV: 14 mV beyond the start level
    far, at = ds.excursion(t, wrong, 20e-9, base, final)
    assert far == pytest.approx(0.014, abs=2e-4) and at == pytest.approx(25e-9, abs=0.2e-9)
    over = v + sign * 0.003 * np.exp(-((t - 40e-9) / 1e-9) ** 2)           # 3 mV beyond the final level
    far, at = ds.excursion(t, over, 20e-9, base, final)
    assert far == pytest.approx(0.003, abs=1e-4) and at == pytest.approx(40e-9, abs=0.2e-9)
    assert ds.excursion(t, v, 20e-9, base, final) == (0.0, None)


def test_peak_to_peak_and_short_record():
    t = np.arange(0, 100e-9, 0.1e-9)
    v = 0.8 + 0.002 * np.sin(2 * np.pi * 50e6 * t)
    assert ds.peak_to_peak(t, v, 50e-9) == pytest.approx(0.004, rel=0.01)
    with pytest.raises(measure.MeasureError):
        ds.peak_to_peak(t, v, 99.5e-9)
    with pytest.raises(measure.MeasureError):
        ds.excursion(t, v, 200e-9, 0.8, 0.81)


def test_pin_skew_sign_and_missing_edge():
    t = np.arange(0, 40e-9, 1e-12)
    rise = np.clip((t - 20.26e-9) / 50e-12, 0, 1) * 1.8        # D4 rises at 20.285 ns (its half point)
    fall = (1 - np.clip((t - 20.28e-9) / 50e-12, 0, 1)) * 1.8  # D0 falls 20 ps later
    assert ds.pin_skew(t, fall, rise, 0.9, 20e-9) == pytest.approx(-20e-12, abs=1e-12)
    assert ds.pin_skew(t, rise, fall, 0.9, 20e-9) == pytest.approx(20e-12, abs=1e-12)
    with pytest.raises(measure.MeasureError):
        ds.pin_skew(t, fall, np.zeros_like(t), 0.9, 20e-9)
