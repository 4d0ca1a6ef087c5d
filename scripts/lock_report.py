"""make lock's report: the figures and rows of one `signoff sim` run of the loop bench, its plot copied, and an exit
status that says only whether the run ran.

    python3 scripts/lock_report.py RUN --sim-status N --plot DEST

RUN is the folder that `signoff sim signoff/mdll.toml loop --corner tt --at nsel=10 --out RUN` left, N that
command's exit status, DEST where the run's plot (loop_n10.png in its run folder) is copied. `signoff sim` writes no
report.json (that is `signoff run`'s): it leaves spec/table.md (signoff's table of the bench's rows, with signoff's
own status of each) and spec/values.csv (the figures it read), and the run folder spec/loop/CONDITION/ with the
bench's command.log. This script prints the bench's own figure lines (`name = number` in command.log) and the
table's rows with their names (the limits' [[spec]] row whose `about` is the row's text), copies the plot whatever
the rows, says which rows are not met (every status that does not start with "met", as signoff wrote it), and exits
0 whether rows are met or not. It judges nothing of what signoff checks: it reads signoff's status of each row.

It exits 1 when the run itself could not run, and says why: signoff sim's exit status above 1 (signoff's own error,
such as a configuration it can't read), no table or a garbled one, no run folder or more than one, no command.log,
a command.log whose bench says it failed ("... bench failed: ...") or that holds a Python traceback, no figure in
values.csv (signoff read none from the run), or no plot.
"""

from __future__ import annotations

import argparse
import csv
import io
import re
import shutil
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from readme_results import rows_of  # noqa: E402

PLOT = "loop_n10.png"
FAILED = re.compile(r"^\w+ bench failed: .*$", re.M)
FIGURE = re.compile(r"^(\w+) = ([-+\d.eE]+|nan|inf)\b", re.M)     # the bench's 'name = number' lines (mdllbench.figure_line)


def row_names(limits_text):
    """The limits' [[spec]] rows by their `about` text."""
    return {spec["about"]: spec["name"] for spec in tomllib.loads(limits_text).get("spec", []) if "about" in spec}


def read_table(path, names):
    """(name, limit, worst, unit, where, status) for each row of signoff's spec/table.md; raises ValueError on a
    table that is missing, garbled, or lacks a column."""
    if not path.is_file():
        raise ValueError(f"signoff left no table ({path})")
    header, rows = rows_of(path.read_text())
    columns = ("Row", "Limit", "Worst", "Unit", "Where", "Status")
    missing = [c for c in columns if c not in header]
    if missing:
        raise ValueError(f"{path} has no column {', '.join(missing)}")
    out = []
    for row in rows:
        cell = {c: row[header.index(c)] for c in columns}
        out.append((names.get(cell["Row"], cell["Row"]), cell["Limit"], cell["Worst"], cell["Unit"], cell["Where"],
                    cell["Status"]))
    return out


def read_values(path):
    """The data rows of signoff's spec/values.csv (row, where, value, unit, netlist); raises ValueError when it is
    missing or has no header."""
    if not path.is_file():
        raise ValueError(f"signoff left no values ({path})")
    rows = list(csv.DictReader(io.StringIO(path.read_text())))
    if rows and "value" not in rows[0]:
        raise ValueError(f"{path} has no column value")
    return rows


def run_folder(run):
    """The one run folder under RUN/spec/loop/; raises ValueError unless there is exactly one."""
    folders = sorted(p for p in (run / "spec" / "loop").glob("*") if p.is_dir()) if (run / "spec" / "loop").is_dir() else []
    if len(folders) != 1:
        raise ValueError(f"{len(folders)} run folders under {run / 'spec' / 'loop'}, not one")
    return folders[0]


def report(run, sim_status, plot_to, limits_text):
    """The report's lines and the reasons the run could not run (none: it ran, whatever its rows)."""
    lines, failed = [], []
    if sim_status > 1:
        failed.append(f"signoff sim exited with {sim_status} (signoff's own error, not a row's miss)")
    try:
        table = read_table(run / "spec" / "table.md", row_names(limits_text))
    except ValueError as error:
        table = None
        failed.append(str(error))
    try:
        values = read_values(run / "spec" / "values.csv")
        if not values:
            failed.append("signoff read no figure from the run (spec/values.csv has no row)")
    except ValueError as error:
        values = None
        failed.append(str(error))
    try:
        folder = run_folder(run)
    except ValueError as error:
        folder = None
        failed.append(str(error))
    if folder is not None:
        log = folder / "command.log"
        if not log.is_file():
            failed.append(f"the run left no command.log ({log})")
        else:
            text = log.read_text(errors="replace")
            figures = FIGURE.findall(text)
            if figures:
                lines.append("the bench's figures (its command.log): " + ", ".join(f"{k} = {v}" for k, v in figures))
            said = FAILED.findall(text)
            if said:
                failed.append(f"the bench failed: {said[-1]}")
            elif "Traceback (most recent call last):" in text:
                failed.append(f"the bench crashed (a Python traceback in {log})")
        plot = folder / PLOT
        if plot.is_file():
            plot_to.parent.mkdir(parents=True, exist_ok=True)
            shutil.copyfile(plot, plot_to)
            lines.append(f"lock plot: {plot_to} (copied from {plot})")
        else:
            failed.append(f"the run drew no plot ({plot})")
    if values:
        lines.append("figures signoff read: " + "; ".join(
            f"{v.get('row', '?')} {v.get('value', '?')} {v.get('unit', '')} at {v.get('where', '?')}".replace("  ", " ")
            for v in values))
    if table is not None:
        lines.append("| row | limit | worst | unit | where | status (signoff's) |")
        lines.append("|---|---|---|---|---|---|")
        lines += [f"| {name} | {limit} | {worst} | {unit} | {where} | {status} |"
                  for name, limit, worst, unit, where, status in table]
        missed = [f"{name} ({status})" for name, _, _, _, _, status in table if not status.startswith("met")]
        lines.append("rows not met: " + ", ".join(missed) if missed else "every row met")
    return lines, failed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", type=Path)
    parser.add_argument("--sim-status", type=int, required=True)
    parser.add_argument("--plot", type=Path, required=True)
    args = parser.parse_args(argv)
    lines, failed = report(args.run, args.sim_status, args.plot, (ROOT / "signoff/mdll.limits.toml").read_text())
    print("\n".join(lines))
    if failed:
        print("make lock: the run could not run: " + "; ".join(failed))
        return 1
    print(f"make lock: the run ran (signoff sim exited with {args.sim_status}, as it does with 1 when a row is not "
          "met); each row's status above is signoff's")
    return 0


if __name__ == "__main__":
    sys.exit(main())
