"""The injection bench's reading (benches/injection.py): the select latch's probe named for the netlist in use
(the drawn ring's flat extraction or the schematic's hierarchy), classify on a synthetic record (a known injected
cycle's error and the latch's state read from that probe), flip_point's known answer, and bad input failing."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))
import injection  # noqa: E402
import mdllbench as mb  # noqa: E402
import measure  # noqa: E402


def test_select_latch_probe_follows_the_netlist():
    assert injection.select_latch(True) == "v(xcore.xring.xmux_smx)"
    assert injection.select_latch(False) == "v(xcore.xring.xmux.smx)"
    assert injection.select_latch(True) in injection.probes_for(True)
    assert "v(xcore.xring.xmux.smx)" not in injection.probes_for(True)
    assert injection.select_latch(False) in injection.probes_for(False)


def test_ring_flat_reads_the_netlist(tmp_path):
    flat = tmp_path / "flat.spice"
    flat.write_text(".subckt mdll_ring VDD VSS REF SEL RUN EN VCTRL VBN VBP B0 B1 B2 B3 B4 RING\n.ends mdll_ring\n")
    hier = tmp_path / "hier.spice"
    hier.write_text(".subckt mdll_mux VDD VSS REF FB SEL RUN VCN VCP OUT\n.ends\n" + flat.read_text())
    assert mb.ring_flat(flat) is True and mb.ring_flat(hier) is False
    assert injection.select_latch(mb.ring_flat(flat)) == "v(xcore.xring.xmux_smx)"
    empty = tmp_path / "none.spice"
    empty.write_text("* no ring\n")
    with pytest.raises(mb.BenchError):
        mb.ring_flat(empty)


def square(time, edges, width, vdd=1.8):
    """A wave high for `width` after each rising edge in `edges` (linear 10 ps edges)."""
    value = np.zeros_like(time)
    for edge in edges:
        value = np.maximum(value, np.clip((time - edge) / 10e-12, 0, 1) * np.clip((edge + width - time) / 10e-12, 0, 1))
    return value * vdd


def record(latch, latch_high, x=30e-12, shorten=20e-12, period=1e-9, n=10, flat=True):
    """A ring of `period` whose cycle starting at t0 = 20 ns is `shorten` short, a reference rise at t0 + x, the
    select latch high around the reference edge when latch_high, EARLY high after it."""
    time = np.arange(0.0, 40e-9, 2e-12)
    t0 = 20e-9
    rises = list(np.arange(5e-9, t0 + period / 2, period))
    rises = [r for r in rises if r <= t0 + 1e-15]
    t = t0 + period - shorten
    while t < 40e-9:
        rises.append(t)
        t += period
    wave = {"time": time, "v(xcore.ring)": square(time, rises, period / 2),
            "v(xcore.refi)": square(time, [t0 + x], 5e-9), "v(early)": square(time, [t0 + x + 0.5e-9], 20e-9),
            latch: square(time, [t0 + x - 0.3e-9], 0.5e-9) if latch_high else np.zeros_like(time)}
    return wave, t0 + 5e-12, period       # the ring's mid-rail crossing, half its 10 ps edge after t0


def test_classify_reads_the_error_and_the_latch_from_the_named_probe():
    latch = injection.select_latch(True)
    wave, t0, period = record(latch, True)
    row = injection.classify(wave, 0.9, t0, period, mb.T_REF, 10, latch)
    assert row["x"] == pytest.approx(30e-12, abs=2e-12)
    assert row["e"] == pytest.approx(-20e-12, abs=2e-12)      # the injected cycle 20 ps short: e negative
    assert row["injected"] is True and row["bad"] is False and row["early"] == 1.0
    wave, t0, period = record(latch, False)
    assert injection.classify(wave, 0.9, t0, period, mb.T_REF, 10, latch)["injected"] is False
    # the schematic's name is not in a record of the drawn ring: a missing probe fails, never reads as a pass
    with pytest.raises(KeyError):
        injection.classify(wave, 0.9, t0, period, mb.T_REF, 10, injection.select_latch(False))


def test_flip_point_known_answer_and_bad_steps():
    assert injection.flip_point([-20e-12, -10e-12, 0.0, 10e-12], [0, 0, 1, 1]) == pytest.approx(-5e-12)
    assert injection.flip_point([10e-12, -20e-12, 0.0, -10e-12], [1, 0, 1, 0]) == pytest.approx(-5e-12)
    for bad in ([1, 1, 0, 0], [0, 0, 0, 0], [0, 1, 0, 1]):
        with pytest.raises(measure.MeasureError):
            injection.flip_point([-20e-12, -10e-12, 0.0, 10e-12], bad)
    assert not math.isnan(injection.flip_point([0.0, 1e-12], [0, 1]))


def test_draw_writes_the_plot_with_or_without_a_flip(tmp_path):
    from types import SimpleNamespace
    corner = SimpleNamespace(folder=tmp_path, name="tt", vdd=1.8, temp=27.0)
    rows = [{"x": x * 1e-12, "D": 450e-12, "e": (x + 5) * 1e-12, "early": float(x > 0), "injected": x > -100,
             "bad": False} for x in range(-400, 401, 100)]
    injection.draw(corner, 10, rows, 1e-9, None, True)
    assert (tmp_path / "injection.png").stat().st_size > 1000
    (tmp_path / "injection.png").unlink()
    injection.draw(corner, 10, rows, 1e-9, -5e-12, False)
    assert (tmp_path / "injection.png").is_file()


def test_phase_slopes_known_answer_and_order():
    # e = 1.9 x + 3 ps about a flip at -10 ps: the map's slope 1 - de/dx is -0.9 everywhere
    xs = np.array([-40, -30, -20, -10, 0, 10, 20, 40]) * 1e-12
    lo, hi = injection.phase_slopes(xs, 1.9 * xs + 3e-12, -10e-12)
    assert lo == pytest.approx(-0.9) and hi == pytest.approx(-0.9)
    # a full phase reset (e = x) gives 0; half of one (e = x / 2) gives +0.5: the sign is that of 1 - de/dx
    assert injection.phase_slopes(xs, xs, -10e-12) == pytest.approx((0.0, 0.0), abs=1e-12)
    assert injection.phase_slopes(xs, 0.5 * xs, -10e-12) == pytest.approx((0.5, 0.5))
    # unequal slopes, the points given in both orders: least and greatest come out the same, only points within
    # 30 ps of the flip count (the one at +40 ps, with de/dx = 5 on its side, is left out)
    es = np.array([-40, -30, -20, -10, 0, 14, 28, 128]) * 1e-12
    want = (1 - 1.4, 1 - 1.0)
    assert injection.phase_slopes(xs, es, -10e-12) == pytest.approx(want)
    assert injection.phase_slopes(xs[::-1], es[::-1], -10e-12) == pytest.approx(want)
    # a factor of 2 in x (a ps read as half a ps) is caught: the slope is not the same
    assert injection.phase_slopes(xs / 2, 1.9 * xs, -5e-12)[0] == pytest.approx(1 - 3.8)


def test_phase_slopes_bad_input_fails():
    with pytest.raises(measure.MeasureError):        # one point only in the span
        injection.phase_slopes([-100e-12, -5e-12, 100e-12], [0.0, 0.0, 0.0], 0.0)
    with pytest.raises(measure.MeasureError):        # a missing e
        injection.phase_slopes([-10e-12, 0.0, 10e-12], [0.0, math.nan, 1e-12], 0.0)
    with pytest.raises(measure.MeasureError):        # a repeated x
        injection.phase_slopes([0.0, 0.0, 10e-12], [0.0, 1e-12, 2e-12], 0.0)


def test_worst_after_signed_and_in_both_orders():
    rows = [{"x": -20e-12, "after": 7e-12}, {"x": 0.0, "after": -3e-12}, {"x": 200e-12, "after": -12e-12}]
    assert injection.worst_after(rows, -5e-12) == pytest.approx(7e-12)
    assert injection.worst_after(rows[::-1], -5e-12) == pytest.approx(7e-12)
    assert injection.worst_after(rows) == pytest.approx(-12e-12)         # over every row: the negative one is larger
    assert injection.worst_after(rows[::-1]) == pytest.approx(-12e-12)
    with pytest.raises(measure.MeasureError):
        injection.worst_after(rows, 1e-9)                                    # no row within the span
    with pytest.raises(measure.MeasureError):
        injection.worst_after([{"x": 0.0, "after": math.nan}], 0.0)


def test_classify_reads_the_cycles_after_the_injection():
    """A record whose second cycle after the injected one is 6 ps long and third 4 ps short: the worst is +6 ps
    (the first after is the free period); a cycle 9 ps short there instead is read as -9 ps."""
    latch = injection.select_latch(True)
    for third, want in ((-4e-12, 6e-12), (-9e-12, -9e-12)):
        wave, t0, period = record(latch, True)
        time = wave["time"]
        rises = [r for r in np.arange(5e-9, t0, period)] + [20e-9]
        t = 20e-9 + period - 20e-12                 # the injected cycle 20 ps short
        for step in (period, period + 6e-12, period + third) + (period,) * 16:
            rises.append(t)
            t += step
        wave["v(xcore.ring)"] = square(time, rises, period / 2)
        row = injection.classify(wave, 0.9, t0, period, mb.T_REF, 10, latch)
        assert row["e"] == pytest.approx(-20e-12, abs=2e-12)
        assert row["after"] == pytest.approx(want, abs=2e-12)


def test_free_cycles_and_the_cycles_after_against_the_free_run():
    """The free run's own cycles from t0 (997 and 1004 ps, as the counter's state moves them): an injected run
    whose cycles after repeat them reads 0, not the +5 ps they differ from the mean."""
    t0, period = 20e-9, 1e-9
    steps = [1004e-12, 1004e-12, 1004e-12, 1004e-12, 997e-12]
    ring = [t0 - k * period for k in range(5, 0, -1)] + [t0]
    for step in steps * 3:
        ring.append(ring[-1] + step)
    free = injection.free_cycles(ring, t0 + 3e-12, period)
    assert free == pytest.approx(np.array(steps[:4]))
    latch = injection.select_latch(True)
    wave, t0r, _ = record(latch, True)
    time = wave["time"]
    rises = [r for r in np.arange(5e-9, 20e-9, period)] + [20e-9]
    t = 20e-9 + 1004e-12 - 20e-12
    for step in steps[1:] + steps * 3:
        rises.append(t)
        t += step
    wave["v(xcore.ring)"] = square(time, rises, period / 2)
    row = injection.classify(wave, 0.9, t0r, period, mb.T_REF, 10, latch, free)
    assert row["after"] == pytest.approx(0.0, abs=2e-12)
    row = injection.classify(wave, 0.9, t0r, period, mb.T_REF, 10, latch)      # against the mean: +4 ps
    assert row["after"] == pytest.approx(4e-12, abs=2e-12)
    with pytest.raises(mb.BenchError):
        injection.free_cycles(ring[:8], t0, period)                              # too few cycles after t0
    with pytest.raises(mb.BenchError):
        injection.free_cycles(ring, t0 + 0.5e-9, period)                         # no rise at t0


def test_classify_reads_the_latch_where_the_buffered_reference_rises():
    """The latch rises 0.1 ns after the core's reference but before the mux's buffered reference (0.2 ns later):
    read at the buffered reference's rise the point is injected, at the reference's own rise it is not; a record
    whose buffered reference never rises fails."""
    latch = injection.select_latch(True)
    taken = injection.reference_taken(True)
    assert taken == "v(xcore.xring.xmux_refx)" and taken in injection.probes_for(True)
    assert injection.reference_taken(False) == "v(xcore.xring.xmux.refx)"
    wave, t0, period = record(latch, False)
    x = 30e-12
    wave[latch] = square(wave["time"], [t0 + x + 0.1e-9], 2e-9)
    wave[taken] = square(wave["time"], [t0 + x + 0.2e-9], 5e-9)
    assert injection.classify(wave, 0.9, t0, period, mb.T_REF, 10, latch, None, taken)["injected"] is True
    assert injection.classify(wave, 0.9, t0, period, mb.T_REF, 10, latch)["injected"] is False
    # the buffered reference's rise before the latch's: not injected
    wave[taken] = square(wave["time"], [t0 + x + 0.05e-9], 5e-9)
    assert injection.classify(wave, 0.9, t0, period, mb.T_REF, 10, latch, None, taken)["injected"] is False
    wave[taken] = np.zeros_like(wave["time"])
    with pytest.raises(mb.BenchError):
        injection.classify(wave, 0.9, t0, period, mb.T_REF, 10, latch, None, taken)


def test_parallel_from_environment():
    assert injection.parallel_from_environment({}) == injection.PARALLEL
    assert injection.parallel_from_environment({"INJECTION_PARALLEL": "2"}) == 2
    for bad in ("0", "9", "two", "", "1.5"):
        with pytest.raises(mb.BenchError):
            injection.parallel_from_environment({"INJECTION_PARALLEL": bad})


def test_takes_buffered_reference_reads_the_netlist(tmp_path):
    """The mux's own reference buffer is found by its net refx: in the flat extraction as xmux_refx, in the
    schematic inside mdll_mux only; a ring without it (the stacks on REF) is not buffered, and the probes follow."""
    flat_yes = tmp_path / "flat_yes.spice"
    flat_yes.write_text(".subckt mdll_ring VDD VSS REF RING\nX1 xmux_refx xmux_refa VSS VSS nfet w=1 l=1\n.ends\n")
    flat_no = tmp_path / "flat_no.spice"
    flat_no.write_text(".subckt mdll_ring VDD VSS REF RING\nX1 xmux_refxb REF VSS VSS nfet w=1 l=1\n.ends\n")
    sch_yes = tmp_path / "sch_yes.spice"
    sch_yes.write_text(".subckt mdll_mux VDD VSS REF FB OUT\nxb VDD VSS refa refx inv\n.ends mdll_mux\n"
                       ".subckt mdll_ring VDD VSS REF RING\nxmux VDD VSS REF RING n1 mdll_mux\n.ends\n")
    sch_no = tmp_path / "sch_no.spice"
    sch_no.write_text(".subckt mdll_mux VDD VSS REF FB OUT\nxb VDD VSS REF refb inv\n.ends mdll_mux\n"
                      ".subckt other VDD refx\n.ends\n.subckt mdll_ring VDD VSS REF RING\n.ends\n")
    assert injection.takes_buffered_reference(flat_yes, True) is True
    assert injection.takes_buffered_reference(flat_no, True) is False
    assert injection.takes_buffered_reference(sch_yes, False) is True
    assert injection.takes_buffered_reference(sch_no, False) is False
    assert injection.reference_taken(True) not in injection.probes_for(True, False)
    assert injection.reference_taken(True) in injection.probes_for(True, True)
    with pytest.raises(FileNotFoundError):
        injection.takes_buffered_reference(tmp_path / "missing.spice", True)
