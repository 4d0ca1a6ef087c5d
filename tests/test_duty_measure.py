"""Tests of the duty bench's measurement (benches/duty.sp, its two "duty measurement" blocks) on known edges.

The blocks are taken from the deck as they stand and run by ngspice on pulse sources named ckout and ring with
known duty cycles: a known answer, the edge sense (a high time read from the wrong edge gives 100 - duty), the
period, and inputs with a missing edge, which must print no figure (and make read_figures raise).
"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parents[1] / "benches" / "duty.sp"
VDD = 1.8

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


class NoFigure(RuntimeError):
    """The measurement printed no figure."""


def block(name):
    """The lines between '* ---- duty measurement, NAME: begin' and '... NAME: end' in the deck."""
    text = DECK.read_text()
    match = re.search(rf"^\* ---- duty measurement, {name}: begin.*?\n(.*?)^\* ---- duty measurement, {name}: end",
                      text, re.S | re.M)
    if not match:
        raise AssertionError(f"the deck has no '{name}' measurement block")
    return match.group(1)


def pulse(period, high, edge=50e-12, delay=0.3e-9):
    """A pulse source's value: high for `high` at VDD/2 (pw = high - edge with equal rise and fall)."""
    return f"pulse(0 {VDD} {delay:.4e} {edge:.4e} {edge:.4e} {high - edge:.4e} {period:.4e})"


def run(tmp_path, ckout, ring, t_stop=40e-9, before_edges=""):
    deck = "\n".join([
        "* duty measurement test",
        f"vck ckout 0 {ckout}",
        f"vri ring 0 {ring}",
        "rck ckout 0 1k",
        "rri ring 0 1k",
        ".control",
        "set num_threads=1",
        block("vectors"),
        f"tran 5p {t_stop:.4e} 0 20p",
        f"let vh = {VDD / 2}",
        before_edges,
        block("edges"),
        ".endc",
        ".end",
    ])
    path = tmp_path / "duty_test.sp"
    path.write_text(deck + "\n")
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    return done.stdout + done.stderr


def run_probe(tmp_path, ring, t_stop, read=True):
    """The probe's two blocks on a source named ring, run as the deck runs a probe (5 ps, at most 10 ps steps)."""
    deck = "\n".join([
        "* duty probe test",
        f"vri ring 0 {ring}",
        "rri ring 0 1k",
        ".control",
        "set num_threads=1",
        block("vectors"),
        f"let vh = {VDD / 2}",
        f"tran 5p {t_stop:.4e} 0 10p",
        block("probe rises"),
        block("probe read") if read else "",
        "echo prises = $&prises",
        "echo tps = $&tps_v",
        "echo psmin = $&psmin",
        ".endc",
        ".end",
    ])
    path = tmp_path / "probe_test.sp"
    path.write_text(deck + "\n")
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    log = done.stdout + done.stderr
    return {name: float(value) for name, value in re.findall(r"^(prises|tps|psmin) = (\S+)$", log, re.M)}, log


def read_figures(log):
    """The 'name = number' lines the measurement prints; raises NoFigure when duty_pct is not among them."""
    figures = {name: float(value) for name, value in
               re.findall(r"^(duty_pct|duty_ring_pct|duty_shift_pct|duty_drift_pct|freq_mhz) = (\S+)$", log, re.M)}
    if "duty_pct" not in figures:
        raise NoFigure("no duty_pct printed:\n" + log[-2000:])
    return figures


def test_known_duties_and_edge_sense(tmp_path):
    # CKOUT high 55% of a 1 ns period, RING 40%: a fall read as a rise would give 45 and 60
    figures = read_figures(run(tmp_path, pulse(1e-9, 0.55e-9), pulse(1e-9, 0.40e-9)))
    assert figures["duty_pct"] == pytest.approx(55.0, abs=0.05)
    assert figures["duty_ring_pct"] == pytest.approx(40.0, abs=0.05)
    assert figures["duty_shift_pct"] == pytest.approx(15.0, abs=0.1)
    assert figures["freq_mhz"] == pytest.approx(1000.0, rel=1e-3)
    assert figures["duty_drift_pct"] == pytest.approx(0.0, abs=0.05)


def test_low_duty_and_other_period(tmp_path):
    # 0.8 GHz, CKOUT 45%: catches a period or a factor of 2 in the sum
    figures = read_figures(run(tmp_path, pulse(1.25e-9, 0.5625e-9), pulse(1.25e-9, 0.625e-9)))
    assert figures["duty_pct"] == pytest.approx(45.0, abs=0.05)
    assert figures["duty_ring_pct"] == pytest.approx(50.0, abs=0.05)
    assert figures["duty_shift_pct"] == pytest.approx(-5.0, abs=0.1)
    assert figures["freq_mhz"] == pytest.approx(800.0, rel=1e-3)


def test_static_output_gives_no_figure(tmp_path):
    log = run(tmp_path, "dc 0", pulse(1e-9, 0.5e-9))
    with pytest.raises(NoFigure):
        read_figures(log)


def test_too_few_cycles_give_no_figure(tmp_path):
    # the window needs 21 rises after 10 ns: a run that stops after 15 gives none
    log = run(tmp_path, pulse(1e-9, 0.5e-9), pulse(1e-9, 0.5e-9), t_stop=25e-9)
    with pytest.raises(NoFigure):
        read_figures(log)


def test_static_ring_gives_no_figure(tmp_path):
    # RING, measured second, must not reuse CKOUT's edges (a failed measure keeps its old value)
    log = run(tmp_path, pulse(1e-9, 0.5e-9), f"dc {VDD}")
    with pytest.raises(NoFigure):
        read_figures(log)


def test_step_rule_counts_points_and_refuses_a_coarse_run(tmp_path):
    # sine sources (no breakpoints, so the step is the run's 20 ps): a 1.25 ns cycle holds 62 or 63 time points,
    # printed; a 2 GHz cycle holds 25, under the step rule's 50, so no figure is printed (a count over a half or a
    # double period would give about 31 or 125)
    sine = lambda f: f"sin({VDD / 2} {VDD / 2} {f:.4e})"
    log = run(tmp_path, sine(800e6), sine(800e6))
    steps = float(re.search(r"^steps_per_cycle_min = (\S+)$", log, re.M).group(1))
    assert 61 <= steps <= 64
    assert read_figures(log)["duty_pct"] == pytest.approx(50.0, abs=0.1)
    log = run(tmp_path, sine(2e9), sine(2e9))
    steps = float(re.search(r"^steps_per_cycle_min = (\S+)$", log, re.M).group(1))
    assert 24 <= steps <= 26
    with pytest.raises(NoFigure):
        read_figures(log)


def sine(f, delay=0.0):
    return f"sin({VDD / 2} {VDD / 2} {f:.4e} {delay:.4e})"


def test_probe_reads_one_period_after_2_5_ns_and_counts_its_points(tmp_path):
    # 800 MHz rising at 0.1 + 1.25 k ns: after 2.5 ns at 2.6, 3.85, 5.1, 6.35, 7.6 and 8.85 ns; the read period
    # (2.6 to 3.85 ns) holds 125 points at the 10 ps step (a count over half or two periods: about 62 or 250)
    got, log = run_probe(tmp_path, sine(800e6, 0.1e-9), 9e-9)
    assert got["prises"] == 6, log[-1500:]
    assert got["tps"] == pytest.approx(1.25e-9, rel=1e-3)
    assert 124 <= got["psmin"] <= 126


def test_probe_rises_say_when_the_run_is_too_short_to_read(tmp_path):
    # stopped at 3.8 ns only one rise lies after 2.5 ns (the deck then runs the probe again, longer); at 4.0 ns two
    got, _ = run_probe(tmp_path, sine(800e6, 0.1e-9), 3.8e-9, read=False)
    assert got["prises"] == 1
    got, _ = run_probe(tmp_path, sine(800e6, 0.1e-9), 4.0e-9)
    assert got["prises"] == 2 and got["tps"] == pytest.approx(1.25e-9, rel=1e-3)
    # a ring that does not run: no rise, and a rise before 2.5 ns is not counted
    got, _ = run_probe(tmp_path, f"pwl(0 0 1n 0 1.02n {VDD})", 9e-9, read=False)
    assert got["prises"] == 0


def test_probe_under_the_step_rule_prints_no_figure(tmp_path):
    # 2.5 GHz at the probe's 10 ps step: 40 points in the read period, under the rule's 50
    got, _ = run_probe(tmp_path, sine(2.5e9, 0.1e-9), 9e-9)
    assert 39 <= got["psmin"] <= 41
    good = (pulse(1e-9, 0.55e-9), pulse(1e-9, 0.40e-9))
    with pytest.raises(NoFigure):
        read_figures(run(tmp_path, *good, before_edges="let psmin = 40"))
    figures = read_figures(run(tmp_path, *good, before_edges="let psmin = 60"))
    assert figures["duty_pct"] == pytest.approx(55.0, abs=0.05)
