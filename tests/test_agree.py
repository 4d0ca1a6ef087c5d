"""Tests of the agreement bench's measurements (scripts/measure.py step_settle, benches/agree.py) and of the
kick on the logic's RTL as the model runs it (model/loop.py kick_case, kick_response), on records with known
answers, both signs, a factor of 2 and bad input."""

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


# ---------------------------------------------------------------- the kick on the RTL (model/loop.py)

def kick_record(codes, rise_ps, windows=None):
    """A made-up kick record (model/rtl_loop.py run_case's form): one row a cycle with its DAC code."""
    names = ["k", "dac", "band"]
    return {"pins": names, "cycles": [[k, code, 1] for k, code in enumerate(codes)],
            "changes": [(0, "dac", codes[0]), (rise_ps, "kick", 1)],
            "windows": windows if windows is not None else [[k * T - 0.3e-9, 1e-12 * k, 1, 0] for k in range(len(codes))]}


def test_kick_case_phases_and_manual_start():
    case = loop.kick_case("p.json", 2, 7, 19, kick_slot=300, after_slots=40)
    assert case["manual"] == [7, 19] and case["nsel"] == 2 and case["settle"] == loop.SETTLE
    # the kick input rises in cycle 299 (before slot 300's opening edge)
    assert case["phases"] == [{"cycles": 3}, {"cycles": 296}, {"kick": 1}, {"cycles": 41}]
    written = loop.kick_case("p.json", 2, 7, 19, kick_slot=300, after_slots=40, kick_amount=9)
    assert written["phases"] == [{"cycles": 3}, {"write": [0x6, 9]}] + case["phases"][1:]
    with pytest.raises(ValueError):
        loop.kick_case("p.json", 2, 7, 19, kick_amount=32)
    with pytest.raises(ValueError):
        loop.kick_case("p.json", 2, 7, 19, kick_slot=4)


def test_kick_response_reads_the_second_edge_after_the_rise():
    codes = [15, 16] * 150 + [16, 15, 16, 20, 15, 16] + [16] * 20      # cycle 303 at 20
    # the input rises a quarter period into cycle 301: edges 302 and 303 see it, the kicked cycle is 303
    t_kick, errors, events = loop.kick_response(kick_record(codes, int(301.25 * T * 1e12)))
    assert t_kick == pytest.approx(303 * T)
    assert events == {"kick_code_step": 20 - 16, "kick_code_after": 15 - 16}
    assert errors[5] == (pytest.approx(5 * T - 0.3e-9), pytest.approx(5e-12))
    # one cycle later, the step read from the other side
    t_kick, _, events = loop.kick_response(kick_record(codes, int(300.25 * T * 1e12)))
    assert t_kick == pytest.approx(302 * T) and events == {"kick_code_step": 16 - 15, "kick_code_after": 20 - 15}


def test_kick_response_garbled_record_fails():
    codes = [16] * 320
    with pytest.raises(loop.LoopError, match="not one"):
        loop.kick_response(kick_record(codes, int(300.25 * T * 1e12)) | {"changes": []})
    twice = kick_record(codes, int(300.25 * T * 1e12))
    twice["changes"].append((int(310.25 * T * 1e12), "kick", 1))
    with pytest.raises(loop.LoopError, match="not one"):
        loop.kick_response(twice)
    with pytest.raises(loop.LoopError, match="ends before"):
        loop.kick_response(kick_record(codes, int(318.25 * T * 1e12)))


def test_kick_on_the_rtl_kicks_one_cycle_and_the_ring_answers(tmp_path):
    """The RTL (Icarus through cocotb) in manual mode on a made-up plant, kicked after lock. The ring's gain
    is halved from table()'s (0.5% a DAC LSB), so that the delta-sigma's toggle keeps the injected cycle
    within the 15 ps of the lock criterion; the filter's time constant is 5 reference periods."""
    path = tmp_path / "params.json"
    mparams.save(mparams.validate(table(gain=0.15)), path)
    cases = {"kick": loop.kick_case(path, 2, 1, 16, kick_slot=400, after_slots=40),
             "kick9": loop.kick_case(path, 2, 1, 16, kick_slot=400, after_slots=40, kick_amount=9)}
    records = loop.run_cases(cases, tmp_path / "rtl", jobs=2)
    t_kick, errors, events = loop.kick_response(records["kick"])
    assert t_kick == pytest.approx(401 * T)
    # the delta-sigma's code of the kicked cycle plus 4: a step of 3 to 5 against the cycle before
    assert events["kick_code_step"] in (3, 4, 5) and abs(events["kick_code_after"]) <= 1
    pins = records["kick"]["pins"]
    assert {row[pins.index("band")] for row in records["kick"]["cycles"]} == {1}      # manual: band 1 throughout
    assert loop.lock_after([e for e in errors if e[0] < t_kick], 0.0) is not None
    # a faster ring (the code up) makes the reference come late against the ring's edge: the injected
    # cycle comes out long, and the response settles
    cycles, peak, _ = m.step_settle(errors, t_kick, T)
    assert peak > 20e-12 and 5 < cycles < 14
    # KICK written to 9 (register 0x6): a step about twice as large
    _, _, events9 = loop.kick_response(records["kick9"])
    assert events9["kick_code_step"] in (8, 9, 10)
