"""Tests of scripts/ci_jobs.py (docs/ci.md's table of decks): a known folder, and folders that must fail."""

import os
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import ci_jobs  # noqa: E402

DECK = """* a test deck
.subckt pair a b vdd vss
xn a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp a b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
.ends
.subckt quad a b vdd vss
x1 a m vdd vss pair
x2 m b vdd vss pair
.ends
xq in out vdd 0 quad
xn1 out in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
.control
tran 5p 20n 0 40p
tran 5p 1.5u 0 2e-10
.endc
"""


def make_folder(tmp_path, log="No. of Data Rows : 501\nNo. of Data Rows : 1200\n", deck=DECK):
    folder = tmp_path / "mdll" / "spec" / "loop" / "tt_nsel_10.0"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("lock_cycles = 12\nsteps_per_cycle_min = 57\ndj_steps_per_cycle_min = 231\n")
    (folder / "d.sp").write_text(deck)
    if log is not None:
        (folder / "d.log").write_text(log)
        os.utime(folder / "d.sp", (1000, 1000))
        os.utime(folder / "d.log", (1090, 1090))
    return folder


def test_known_folder(tmp_path):
    folder = make_folder(tmp_path)
    [deck] = ci_jobs.decks_of(folder)
    assert deck.span_ns == pytest.approx(1520.0)      # two tran lines add up: 20 ns + 1.5 us
    assert deck.tmax_ps == pytest.approx(40.0)        # the smaller largest step
    assert deck.points == 1701
    assert deck.mosfets == 5                          # quad: two pairs of two, flattened; and one more
    assert deck.wall_s == pytest.approx(90.0)
    assert ci_jobs.step_figures(folder) == {"steps_per_cycle_min": "57", "dj_steps_per_cycle_min": "231"}
    text = ci_jobs.render([tmp_path / "mdll"])
    assert "| mdll/spec/loop/tt_nsel_10.0 |" in text and "| 1701 | 5 | 90 |" in text


def test_numbers():
    assert ci_jobs.number("1.5n") == pytest.approx(1.5e-9)
    assert ci_jobs.number("20p") == pytest.approx(2e-11)
    assert ci_jobs.number("3e-9") == pytest.approx(3e-9)
    assert ci_jobs.number("2meg") == pytest.approx(2e6)
    with pytest.raises(ci_jobs.JobsError):
        ci_jobs.number("fast")


def test_missing_log_fails(tmp_path):
    with pytest.raises(ci_jobs.JobsError):
        ci_jobs.decks_of(make_folder(tmp_path, log=None))


def test_log_without_rows_fails(tmp_path):
    with pytest.raises(ci_jobs.JobsError):
        ci_jobs.decks_of(make_folder(tmp_path, log="ngspice-45 done\n"))


def test_tran_without_stop_fails(tmp_path):
    with pytest.raises(ci_jobs.JobsError):
        ci_jobs.decks_of(make_folder(tmp_path, deck=".control\ntran 5p\n.endc\n"))


def test_empty_top_fails(tmp_path):
    with pytest.raises(ci_jobs.JobsError):
        ci_jobs.render([tmp_path])


def test_a_deck_ended_at_its_checkpoint_counts_the_rows_it_wrote(tmp_path):
    deck = DECK.replace("tran 5p 1.5u 0 2e-10\n", "tran 5p 1.5u 0 2e-10\nwrdata part.txt v(out)\n")
    folder = make_folder(tmp_path, log="@@checkpoint reached@@\n", deck=deck)
    (folder / "part.txt").write_text(" time v(out)\n" + "".join(f" {k}e-12 0.5\n" for k in range(37)))
    [found] = ci_jobs.decks_of(folder)
    assert found.points == 37
    (folder / "part.txt").unlink()
    with pytest.raises(ci_jobs.JobsError):
        ci_jobs.decks_of(folder)


def test_an_interactive_decks_commands_count(tmp_path):
    # the loop bench's presets: the deck holds no tran line, its commands file (NAME.cmd) holds them
    deck = DECK.replace("tran 5p 20n 0 40p\n", "").replace("tran 5p 1.5u 0 2e-10\n", "")
    folder = make_folder(tmp_path, deck=deck)
    assert ci_jobs.decks_of(folder) == []                     # no tran anywhere: not a transient deck
    (folder / "d.cmd").write_text("alter v_b0 dc = 1.8\ntran 5p 14n 0 9.091e-12\nwrdata a.txt v(x)\n"
                                  "tran 5p 30n 0 2e-11\n")
    [read] = ci_jobs.decks_of(folder)
    assert read.span_ns == pytest.approx(44.0)
    assert read.tmax_ps == pytest.approx(9.091)
    assert read.points == 1701


def test_schedule_known_runs(tmp_path):
    loop = make_folder(tmp_path)
    (loop / "bench_cpu.txt").write_text("bench cpu: 300.0 s (1.0 s the bench's own process, 299.0 s its children)\n")
    os.utime(loop / "bench_cpu.txt", (1100, 1100))
    os.utime(loop / "command.log", (1100, 1100))
    duty = tmp_path / "mdll" / "spec" / "duty" / "tt_sample_1"
    duty.mkdir(parents=True)
    (duty / "run.log").write_text("Total analysis time (seconds) = 40.5\n")     # wall time: not read as CPU
    os.utime(duty / "run.log", (1050, 1050))
    (duty / "run.sp").write_text("* no transient\n")
    os.utime(duty / "run.sp", (1010, 1010))
    lines = ci_jobs.schedule([tmp_path / "mdll" / "spec"], cores=1)
    rows = [line for line in lines if line.startswith("| spec/")]
    # sorted by start: the loop run (its deck at 1000 s) before the duty sample (1010 s)
    assert rows[0] == "| spec/loop/tt_nsel_10.0 | 0 | 100 | 100 | 300 |"
    assert rows[1] == "| spec/duty/tt_sample_1 | 10 | 50 | 40 | not printed |"
    text = "\n".join(lines)
    assert "the last to end: spec/loop/tt_nsel_10.0 at 100 s (its decks: d 0-90 s)" in text
    assert "CPU: 300 s in the 1 runs that print it (not printed by 1: spec/duty/tt_sample_1)" in text
    assert "at least 300 s" in text


def test_schedule_the_larger_bound_is_taken(tmp_path):
    loop = make_folder(tmp_path)
    (loop / "bench_cpu.txt").write_text("bench cpu: 300.0 s (1.0 s x, 299.0 s y)\n")
    other = tmp_path / "mdll" / "spec" / "bands" / "tt_temp_-40"
    other.mkdir(parents=True)
    (other / "command.log").write_text("f_low_mhz = 464\n")
    (other / "bench_cpu.txt").write_text("bench cpu: 500.0 s (1.0 s x, 499.0 s y)\n")
    # one core: the sum (800 s) bounds; eight: the longest run (500 s) does
    assert "at least 800 s" in "\n".join(ci_jobs.schedule([tmp_path / "mdll" / "spec"], cores=1))
    assert "at least 500 s" in "\n".join(ci_jobs.schedule([tmp_path / "mdll" / "spec"], cores=8))


def test_schedule_garbled_or_missing_cpu(tmp_path):
    loop = make_folder(tmp_path)
    (loop / "bench_cpu.txt").write_text("bench cpu: lots\n")
    with pytest.raises(ci_jobs.JobsError, match="not one"):
        ci_jobs.schedule([tmp_path / "mdll" / "spec"], cores=8)
    (loop / "bench_cpu.txt").unlink()
    text = "\n".join(ci_jobs.schedule([tmp_path / "mdll" / "spec"], cores=8))
    assert "| not printed |" in text and "not printed by 1: spec/loop/tt_nsel_10.0" in text
    with pytest.raises(ci_jobs.JobsError, match="cores"):
        ci_jobs.schedule([tmp_path / "mdll" / "spec"], cores=0)


def test_schedule_reads_an_older_runs_cpu_line_from_its_log(tmp_path):
    loop = make_folder(tmp_path)
    with open(loop / "command.log", "a") as stream:
        stream.write("bench cpu: 250.0 s (1.0 s x, 249.0 s y)\n")
    assert "| 250 |" in "\n".join(ci_jobs.schedule([tmp_path / "mdll" / "spec"], cores=8))
    with open(loop / "command.log", "a") as stream:
        stream.write("bench cpu: garbled\n")
    with pytest.raises(ci_jobs.JobsError, match="not one"):
        ci_jobs.schedule([tmp_path / "mdll" / "spec"], cores=8)


def test_header_names_no_machine_path():
    # an absolute folder is named from its build/ on (the last build/ where several), else by its last three parts
    line = ci_jobs.header(["--schedule", "8", "/tmp/tmp.G3Sb/main/build/signoff/mdll/spec",
                           "/srv/build/x/build/signoff/ring/spec", "/a/b/c/d/e", "build/signoff/mdll"])
    assert line == ("<!-- generated by scripts/ci_jobs.py from --schedule 8 build/signoff/mdll/spec "
                    "build/signoff/ring/spec c/d/e build/signoff/mdll -->")
    assert not re.search(r"/(tmp|work|root|home|srv)/", line)


def test_main_prints_no_machine_path(tmp_path, capsys):
    make_folder(tmp_path)
    ci_jobs.main(["ci_jobs.py", str(tmp_path / "mdll")])
    first = capsys.readouterr().out.splitlines()[0]
    assert first.startswith("<!-- generated by scripts/ci_jobs.py from ")
    assert str(tmp_path) not in first and first.endswith(" -->")
