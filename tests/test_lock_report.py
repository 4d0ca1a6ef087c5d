"""Tests of make lock's report (scripts/lock_report.py) and of its recipe: a run that ran with rows missed exits 0 with
its plot copied; a run that could not run exits non-zero (tests/cases/lock)."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import lock_report  # noqa: E402

CASES = ROOT / "tests/cases/lock"
LIMITS = (ROOT / "signoff/mdll.limits.toml").read_text()
PNG = b"\x89PNG\r\n\x1a\n a test plot"


def copy_case(tmp_path, name, plot=True):
    run = tmp_path / name
    shutil.copytree(CASES / name, run)
    if plot:
        folder = lock_report.run_folder(run)
        (folder / "loop_n10.png").write_bytes(PNG)
    return run


def test_missed_rows_are_listed_and_the_run_ran(tmp_path):
    run = copy_case(tmp_path, "missed")
    dest = tmp_path / "plots" / "lock.png"
    lines, failed = lock_report.report(run, 1, dest, LIMITS)
    assert failed == []
    assert dest.read_bytes() == PNG
    text = "\n".join(lines)
    # the rows by their limits' names, signoff's status of each; met rows are not listed as missed
    assert "| min_phase | at least 40 | 27.5 | % | tt nsel=10 | missed on the schematic |" in text
    assert "| refloss_flag | at most 4 | 3.5 | cycles | tt nsel=10 | met on the schematic |" in text
    assert "| holdover | at most 3 | 1.5 | % | tt nsel=10 | met on the schematic |" in text
    [missed] = [line for line in lines if line.startswith("rows not met: ")]
    assert missed == ("rows not met: lock_typical (not measured), lock_corners (not measured), relock (not measured), "
                      "det_jitter (not measured), min_phase (missed on the schematic), power (not measured), "
                      "standby_power (missed on the schematic (stretch))")
    assert "refloss_flag" not in missed and "holdover" not in missed
    assert "figures signoff read: min_phase 27.5 % at tt nsel=10" in text
    assert ("the bench's figures (its command.log): lock_final_error_ps = 50, min_phase_pct = 27.5, "
            "refloss_cycles = 3.5, holdover_pct = 1.5, standby_uw = 220, steps_per_cycle_min = 54") in text


def test_every_row_met(tmp_path):
    run = copy_case(tmp_path, "missed")
    table = run / "spec/table.md"
    lines = table.read_text().splitlines()
    table.write_text("\n".join(lines[:2] + [line for line in lines[2:] if line.endswith("| met on the schematic |")]))
    lines, failed = lock_report.report(run, 0, tmp_path / "lock.png", LIMITS)
    assert failed == [] and lines[-1] == "every row met"


def test_a_failed_bench_is_a_failed_run(tmp_path):
    run = copy_case(tmp_path, "failed", plot=False)
    dest = tmp_path / "lock.png"
    lines, failed = lock_report.report(run, 1, dest, LIMITS)
    text = "; ".join(failed)
    assert "the bench failed: loop bench failed: nsel must be 8, 9 or 10, not 7.0" in text
    assert "no figure" in text and "drew no plot" in text
    assert not dest.exists()
    assert any(line.startswith("rows not met: lock_typical (not measured)") for line in lines)   # still printed


def test_a_run_without_a_plot_or_with_signoffs_error_fails(tmp_path):
    run = copy_case(tmp_path, "missed", plot=False)
    _, failed = lock_report.report(run, 1, tmp_path / "lock.png", LIMITS)
    assert failed and "drew no plot" in failed[0]
    run = copy_case(tmp_path / "b", "missed")
    _, failed = lock_report.report(run, 2, tmp_path / "lock.png", LIMITS)
    assert failed == ["signoff sim exited with 2 (signoff's own error, not a row's miss)"]


def test_missing_or_garbled_inputs_fail(tmp_path):
    run = copy_case(tmp_path, "missed")
    (run / "spec/values.csv").write_text("row,where,value,unit,netlist\n")
    _, failed = lock_report.report(run, 1, tmp_path / "lock.png", LIMITS)
    assert failed == ["signoff read no figure from the run (spec/values.csv has no row)"]
    (run / "spec/table.md").write_text("| Row | Status |\n|---|---|\n| a | met | extra |\n")
    _, failed = lock_report.report(run, 1, tmp_path / "lock.png", LIMITS)
    assert any("cells" in reason for reason in failed)
    (run / "spec/table.md").unlink()
    _, failed = lock_report.report(run, 1, tmp_path / "lock.png", LIMITS)
    assert any("no table" in reason for reason in failed)
    shutil.rmtree(run / "spec/loop")
    _, failed = lock_report.report(run, 1, tmp_path / "lock.png", LIMITS)
    assert any("0 run folders" in reason for reason in failed)


def test_a_crashed_bench_fails(tmp_path):
    run = copy_case(tmp_path, "missed")
    with open(lock_report.run_folder(run) / "command.log", "a") as log:
        log.write("Traceback (most recent call last):\n  File \"benches/loop.py\", line 1\nKeyError: 'v(ring)'\n")
    _, failed = lock_report.report(run, 1, tmp_path / "lock.png", LIMITS)
    assert failed and "crashed" in failed[0]


def test_a_run_without_its_command_log_fails(tmp_path):
    run = copy_case(tmp_path, "missed")
    (lock_report.run_folder(run) / "command.log").unlink()
    _, failed = lock_report.report(run, 1, tmp_path / "lock.png", LIMITS)
    assert failed and "no command.log" in failed[0]


FAKE_SIGNOFF = """#!/bin/sh
# a stand-in for signoff sim: copies a case into --out, adds the plot, exits as signoff sim does when a row misses
out=""
while [ $# -gt 0 ]; do [ "$1" = "--out" ] && out="$2"; shift; done
rm -rf "$out" && cp -r "$LOCK_CASE" "$out"
[ -n "$LOCK_PNG" ] && for d in "$out"/spec/loop/*/; do printf 'png' > "$d/loop_n10.png"; done
exit 1
"""


@pytest.mark.skipif(shutil.which("make") is None, reason="make is not installed")
@pytest.mark.parametrize("case, png, ok", [("missed", "1", True), ("failed", "", False), ("missed", "", False)])
def test_the_recipe(tmp_path, case, png, ok):
    """make lock's recipe itself, with signoff sim stood in for (the loop deck is not run), its build steps left out."""
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    (bin_dir / "signoff").write_text(FAKE_SIGNOFF)
    (bin_dir / "signoff").chmod(0o755)
    env = dict(os.environ, PATH=f"{bin_dir}:{os.environ['PATH']}", LOCK_CASE=str(CASES / case), LOCK_PNG=png)
    plot = tmp_path / "plots" / "lock.png"
    done = subprocess.run(["make", "-s", "-o", "cosim", "-o", "extracted", "lock", f"LOCK_RUN={tmp_path / 'run'}",
                           f"LOCK_PLOT={plot}", f"PYTHON={sys.executable}"],
                          cwd=ROOT, env=env, capture_output=True, text=True)
    assert "signoff sim exited with 1" in done.stdout
    assert "rows not met: lock_typical (not measured)" in done.stdout     # the rows, whatever the run
    assert (done.returncode == 0) == ok, done.stdout + done.stderr
    assert plot.is_file() == bool(png)
