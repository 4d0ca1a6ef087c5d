"""The benches' own time-outs against signoff's budgets, and no schedule choice from the machine's load."""
import pathlib
import re
import tomllib

import sys

ROOT_FOR_IMPORT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT_FOR_IMPORT / "benches"))
sys.path.insert(0, str(ROOT_FOR_IMPORT))
import mdllbench as mb  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]


def budgets():
    config = tomllib.loads((ROOT / "signoff" / "mdll.toml").read_text())
    return {bench["name"]: bench.get("minutes", 30) for bench in config["bench"] if "command" in bench}


def test_a_decks_own_time_out_is_never_under_a_benchs_budget():
    found = budgets()
    assert found, "signoff/mdll.toml lists no command bench"
    assert {"bands", "loop", "agree", "model"} <= found.keys()
    assert all(mb.DECK_MINUTES >= minutes for minutes in found.values()), found


def test_the_check_would_see_a_budget_above_the_time_out():
    # the comparison above, on a budget one minute over the time-out, fails
    assert not all(mb.DECK_MINUTES >= minutes for minutes in [mb.DECK_MINUTES + 1, 10])


def test_no_bench_reads_the_load_or_lowers_its_priority():
    words = re.compile(r"getloadavg|os\.nice|setpriority|/proc/loadavg|\bnice\b -n")
    files = [*ROOT.glob("benches/*.py"), *ROOT.glob("model/*.py"), *ROOT.glob("scripts/*.py"), ROOT / "Makefile"]
    hits = [f"{path.name}:{number}" for path in files
            for number, line in enumerate(path.read_text().splitlines(), 1) if words.search(line)]
    assert not hits, hits


def test_cpu_line_adds_the_bench_and_its_children():
    from types import SimpleNamespace
    line = mb.cpu_line(SimpleNamespace(ru_utime=1.5, ru_stime=0.5), SimpleNamespace(ru_utime=100.0, ru_stime=20.0))
    assert line == "bench cpu: 122.0 s (2.0 s the bench's own process, 120.0 s its children)"


def test_the_cpu_line_goes_to_the_run_folder_not_the_output(tmp_path, capsys):
    # a failing bench's last output line is its reason, which signoff quotes and a fault's `says` reads
    mb._write_cpu_at_exit(tmp_path)
    assert capsys.readouterr().out == ""
    assert (tmp_path / mb.CPU_FILE).read_text().startswith("bench cpu: ")
