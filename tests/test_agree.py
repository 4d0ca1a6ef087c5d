"""Tests of the agreement bench's measurements (scripts/measure.py step_settle, benches/agree.py) and of the
kick in the model's controller, on records with known answers, both signs, a factor of 2 and bad input."""

from __future__ import annotations

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))

import measure as m  # noqa: E402
from model import loop, params as mparams  # noqa: E402
from model.controller import Controller  # noqa: E402
from test_model import table  # noqa: E402

T = 10e-9


def record(deviations_ps, baseline_ps=0.0, before=12, dither_ps=0.0, offset=-0.3e-9):
    """Injected cycles one reference period apart, tagged (as the SEL window's start) `offset` from each REF
    edge; `before` cycles of baseline (alternating +-dither) before the kick at t = 0, then the deviations
    from cycle 0 (the kicked cycle) on."""
    errors = []
    for k in range(-before, 0):
        errors.append((k * T + offset, (baseline_ps + dither_ps * (-1) ** k) * 1e-12))
    for k, d in enumerate(deviations_ps):
        errors.append((k * T + offset, (baseline_ps + d) * 1e-12))
    return errors


def decay(peak, tau_cycles, cycles=40):
    """No response in the kicked cycle, the peak the cycle after, then an exponential decay."""
    return [0.0] + [peak * math.exp(-k / tau_cycles) for k in range(cycles)]


def expected(peak, tau_cycles):
    """The 1/e crossing of decay(), interpolated linearly between the cycles around it, in periods."""
    level = abs(peak) / math.e
    dev = [abs(v) for v in decay(peak, tau_cycles)]
    j = min(i for i, v in enumerate(dev) if i > 1 and v <= level)
    return j - 1 + (dev[j - 1] - level) / (dev[j - 1] - dev[j])


def test_step_settle_known_answer_and_the_baseline():
    cycles, peak, base = m.step_settle(record(decay(60.0, 4.5), baseline_ps=20.0), 0.0, T)
    assert cycles == pytest.approx(expected(60.0, 4.5), abs=1e-9)
    assert 5.4 < cycles < 5.6            # the peak one cycle after the kick, then 4.5 cycles to 1/e
    assert peak == pytest.approx(60e-12) and base == pytest.approx(20e-12)


def test_step_settle_factor_of_two_in_the_time_constant():
    slow, _, _ = m.step_settle(record(decay(60.0, 8.0)), 0.0, T)
    fast, _, _ = m.step_settle(record(decay(60.0, 4.0)), 0.0, T)
    # 1 + 8 against 1 + 4 cycles: a halved time constant is caught
    assert slow == pytest.approx(expected(60.0, 8.0)) and fast == pytest.approx(expected(60.0, 4.0))
    assert 1.6 < (slow - 1) / (fast - 1) < 2.2


def test_step_settle_both_signs_and_a_late_relapse():
    up, peak_up, _ = m.step_settle(record(decay(50.0, 4.0), dither_ps=3.0), 0.0, T)
    down, peak_down, _ = m.step_settle(record(decay(-50.0, 4.0), dither_ps=3.0), 0.0, T)
    # the baseline carries a dither residue of 0.3 ps of either sign: within a tenth of a cycle
    assert up == pytest.approx(down, abs=0.1) and peak_up == pytest.approx(-peak_down, abs=1e-12) and peak_down < 0
    # a dither of the limit cycle after the first crossing does not move it; a response back above half
    # its peak (of either sign) at the record's end is not settled
    wobble = decay(50.0, 4.0, 30)
    wobble[12] = -20.0
    assert m.step_settle(record(wobble), 0.0, T)[0] == pytest.approx(expected(50.0, 4.0))
    relapse = decay(50.0, 4.0, 30)
    relapse[-3] = -26.0
    with pytest.raises(m.MeasureError, match="back above half"):
        m.step_settle(record(relapse), 0.0, T)
    # the first crossing after the peak: a rising response (peak at cycle 3) counts from its peak on
    rising = [0.0, 10.0, 30.0, 60.0] + [60.0 * math.exp(-k / 4.0) for k in range(1, 30)]
    level = 60 / math.e
    j = min(i for i, v in enumerate(rising) if i > 3 and v <= level)
    assert m.step_settle(record(rising), 0.0, T)[0] == pytest.approx(j - 1 + (rising[j - 1] - level) / (rising[j - 1] - rising[j]))


def test_step_settle_counts_from_the_kick():
    early, _, _ = m.step_settle(record(decay(60.0, 4.0)), 0.0, T)
    # the same record judged from a kick one period earlier reads one period longer
    shifted = [(when + T, error) for when, error in record(decay(60.0, 4.0))]
    assert m.step_settle(shifted, T, T)[0] == pytest.approx(early)
    # judged from a kick one period earlier, the cycle before the response counts as its first
    assert m.step_settle(shifted, 0.0, T, before=10, settled=5)[0] == pytest.approx(early + 1)


def test_step_settle_missing_or_garbled_input_fails():
    with pytest.raises(m.MeasureError, match="no step"):
        m.step_settle(record([0.0] * 30, dither_ps=5.0), 0.0, T)
    with pytest.raises(m.MeasureError, match="not settled"):
        m.step_settle(record(decay(60.0, 30.0, 20)), 0.0, T)
    with pytest.raises(m.MeasureError, match="up to the kick"):
        m.step_settle(record(decay(60.0, 4.0), before=5), 0.0, T)
    with pytest.raises(m.MeasureError, match="too few"):
        m.step_settle(record(decay(60.0, 4.0, 5)), 0.0, T)
    broken = record(decay(60.0, 4.0))
    broken[15] = (broken[15][0], math.inf)
    with pytest.raises(m.MeasureError, match="not finite"):
        m.step_settle(broken, 0.0, T)
    with pytest.raises(m.MeasureError, match="missing"):
        m.step_settle(broken[:20] + broken[21:], 0.0, T)
    with pytest.raises(m.MeasureError, match="one reference edge"):
        m.step_settle(broken[:20] + [(broken[19][0] + 1e-10, 0.0)] + broken[20:], 0.0, T)
    with pytest.raises(m.MeasureError, match="time order"):
        m.step_settle(list(reversed(record(decay(60.0, 4.0)))), 0.0, T)
    with pytest.raises(m.MeasureError):
        m.step_settle(record(decay(60.0, 4.0)), 0.0, 0.0)


# ---------------------------------------------------------------- the bench's own pieces

def test_kick_edge_is_the_second_reference_edge_after_the_pin():
    import agree
    refs = [5e-9 + k * T for k in range(10)]
    assert agree.kick_edge(refs, 27.5e-9) == pytest.approx(45e-9)
    assert agree.kick_edge(refs, 25e-9 + 1e-12) == pytest.approx(45e-9)
    with pytest.raises(m.MeasureError):
        agree.kick_edge(refs, 90e-9)


def test_code_at_reads_the_sample_before_and_rejects_outside():
    import agree
    time = np.array([0.0, 1.0, 2.0, 3.0])
    codes = np.array([5, 9, 7, 7])
    assert agree.code_at(time, codes, 1.5) == 9 and agree.code_at(time, codes, 0.5) == 5
    with pytest.raises(m.MeasureError):
        agree.code_at(time, codes, 4.0)
    with pytest.raises(m.MeasureError):
        agree.code_at(time, codes, -1.0)


# ---------------------------------------------------------------- the kick in the model's controller

def closed_controller(code=20):
    """A controller held in the closed loop with its integrator at `code` (the pins' DAC code)."""
    ctrl = loop.ManualController(2, 4, 1, code, settle=0)
    for _ in range(6):
        ctrl.ref_edge(0)
    assert ctrl.state == "CLOSE" and ctrl.pipe[-1]
    return ctrl


@pytest.mark.parametrize("code, amount, want", [(20, 4, 24), (29, 4, 31), (10, 7, 17)])
def test_controller_kick_one_slot_from_the_second_edge_saturating(code, amount, want):
    ctrl = closed_controller(code)
    ctrl.kick_amount = amount
    dacs = []
    for k in range(8):
        ctrl.kick = 1                      # raised before the first of these edges and held
        dacs.append((ctrl.ref_edge(1 - k % 2).dac, ctrl.dsm.code))
    kicked = [k for k, (dac, dsm) in enumerate(dacs) if dac != dsm]
    # the delta-sigma toggles around the integrator's half-LSB preset: the kick adds to its code of the slot
    assert kicked == [1] and dacs[1][0] == min(dacs[1][1] + amount, 31)
    assert want - 1 <= dacs[1][0] <= want + 1


def test_controller_kick_does_nothing_while_the_loop_is_open():
    ctrl = Controller(2, 4)                # in BIAS and the band search: the loop is open
    for _ in range(30):
        ctrl.kick = 1
        pins = ctrl.ref_edge(0)
        assert ctrl.state in ("BIAS", "SEARCH") and pins.dac in (0, ctrl.preset)


def test_kick_step_kicks_the_slot_after_the_input_and_the_ring_answers():
    params = mparams.validate(table())
    rec, t_kick, ctrl = loop.kick_step(params, 2, 1, 16, kick_slot=300, after_slots=40)
    assert t_kick == pytest.approx(301 * T)
    assert rec.events["kick_code_step"] in (3, 4, 5) and ctrl.band == 1
    # a faster ring (the code up) makes the reference come late against the ring's edge: the injected
    # cycle comes out long, the cycle after the kicked one, and the response settles
    cycles, peak, _ = m.step_settle(rec.errors, t_kick, T)
    assert peak > 20e-12 and 2 < cycles < 10


def test_presets_from_tune_takes_the_band_nearest_mid_scale_from_the_ring_law():
    import agree
    import loop as tloop
    ring = mparams.validate(table())["ring"]
    # band b runs at 1 GHz * 1.08^(b - 1) at code 16: 1 GHz meets band 1 at code 16, band 0 near 24.3, band 2 near 8.3
    band, lock_code, preset = agree.presets_from_tune(ring, 1e9)
    assert band == 1 and lock_code == pytest.approx(16.0, abs=1e-6) and preset == 16 + tloop.PRESET_OFFSET
    band, lock_code, _ = agree.presets_from_tune(ring, 1.08e9)
    assert band == 2 and lock_code == pytest.approx(16.0, abs=1e-6)
    with pytest.raises(Exception):
        agree.presets_from_tune(ring, 2e9)
    with pytest.raises(Exception):
        agree.presets_from_tune(ring | {"gain_codes": [0, 16, 30]}, 1e9)
