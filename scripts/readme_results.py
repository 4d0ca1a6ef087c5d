"""Write the README's table of results from a signoff run's own table (generator of README.md's Results).

    python3 scripts/readme_results.py build/signoff/mdll/spec/table.md "make test" COMMIT

It reads the table that `signoff run` left (its rows in the order of signoff/mdll.limits.toml, with signoff's
own status of each) and puts each row's name in front of it, with the run that made the figures, between the
README's RESULTS markers, and under the table the notes of ROW_NOTES. It judges nothing: every limit, worst figure
and status is signoff's.
"""

from __future__ import annotations

import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
# Which netlist each bench's figures come from (the bench is the figure's prefix in the limits); a row of any other
# bench fails the table, so that no row is written without its source. Every transistor bench of signoff/mdll.toml
# simulates mdll_ring as its drawn layout's extraction (the cell's `extracted`), the other blocks as their schematics.
SOURCES = {
    "bands": "extracted ring",
    "loop": "extracted ring",
    "agree": "extracted ring, and the model",
    "duty": "extracted ring",
    "model": "model (block simulations with the extracted ring)",
    "logic": "RTL",
    "flow": "routed logic",
}
BEGIN, END = "<!-- RESULTS BEGIN (written by scripts/readme_results.py) -->", "<!-- RESULTS END -->"
# What a reader of a row needs beside its figure, by row name: written under the README's table and under the
# datasheet's (scripts/datasheet.py). A note whose row the limits do not have fails the table.
ROW_NOTES = {
    "holdover": "its figure is measured with the reference stopped high (the loop bench stops it a quarter period "
                "after a rising edge), from the flag on (ref_lost high: injection off, the DAC on the held code). "
                "Until the flag (at most 4 reference periods: refloss_flag), a reference that stops low holds each "
                "select window open until the time-out of the mux's select latch, so one output cycle in each of "
                "those reference periods is longer by up to that time-out (the header of mdll_mux, the ring's first "
                "stage, gives that cost for one window); no row bounds the output frequency before the flag.",
    "wake": "its figure is the model's time to the 15 ps lock (the loop bench's criterion). The lock pin "
            "(mdll_ctrl's lock, the lock detector's flag) rises after it: 93 REF cycles after a wake's release on "
            "the logic's RTL bench (tests/rtl/tb_ctrl.sv), at most 131 (1.31 us) by the logic's bound (The logic, "
            "sections Standby and wake, and The logic bench, Bounds).",
}


def rows_of(table_text):
    """The data rows of a Markdown table, as lists of cells; fails on a table with no rows, or on a row whose
    number of cells is not the header's."""
    lines = [line for line in table_text.splitlines() if line.startswith("|")]
    if len(lines) < 3 or not re.fullmatch(r"\|(\s*-+\s*\|)+", lines[1].replace(":", "-")):
        raise ValueError("not a Markdown table with a header and rows")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    rows = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines[2:]]
    for number, row in enumerate(rows, 1):
        if len(row) != len(header):
            raise ValueError(f"row {number} of the table has {len(row)} cells where its header has {len(header)}")
    return header, rows


def spec_rows(table_text, specs):
    """signoff's spec table (spec/table.md) row by row beside the limits' [[spec]] rows, whose order it keeps.
    Fails unless it has one row for each limit row, and, where a limit row has an 'about', unless the table's
    Row cell is that text (so that no row is put beside another's name). Returns the header and the rows."""
    header, rows = rows_of(table_text)
    if len(rows) != len(specs):
        raise ValueError(f"signoff's table has {len(rows)} rows where the limits have {len(specs)}")
    if "Row" in header:
        for spec, row in zip(specs, rows):
            if "about" in spec and row[header.index("Row")] != spec["about"]:
                raise ValueError(f"the table's row {row[header.index('Row')]!r} stands where the limits have "
                                 f"{spec['name']} ({spec['about']!r})")
    return header, rows


def source(spec):
    """The netlist a row's figures come from, by its bench (SOURCES); fails on a bench it does not know."""
    bench = spec.get("figure", "").split(".")[0]
    if bench not in SOURCES:
        raise ValueError(f"row {spec.get('name')}: no source known for bench {bench!r}")
    return SOURCES[bench]


def note_lines(names, notes=None):
    """The notes (ROW_NOTES) of the rows named, in the rows' order, as Markdown lines to stand under a table: none
    if no row has one."""
    notes = ROW_NOTES if notes is None else notes
    lines = [f"- {name}: {notes[name]}" for name in names if name in notes]
    return ["", "Notes on rows:", ""] + lines if lines else []


def check_notes(names, notes=None):
    """Fails on a note whose row is not among the names (a renamed or dropped row would leave it beside none)."""
    notes = ROW_NOTES if notes is None else notes
    stray = [name for name in notes if name not in names]
    if stray:
        raise ValueError(f"a note stands for {', '.join(stray)}, which the limits do not have")


def render(table_text, limits, command, commit, notes=None):
    """The README's Results: signoff's table with each row's name and netlist, then the notes of its rows
    (ROW_NOTES, or notes)."""
    specs = limits["spec"]
    header, rows = spec_rows(table_text, specs)
    names = [spec["name"] for spec in specs]
    check_notes(names, notes)
    out = [f"Made by `{command}` at commit {commit} (the whole `signoff run signoff/mdll.toml`); every status is",
           "signoff's own. 'Netlist': 'extracted ring' is the drawn ring's extraction (mdll_ring: mux, stages, band",
           "bank and generator, layout/ring.py) with the schematics of the other blocks (circuits/, with their",
           "estimated wire loads); the model rows come from the Python time-step model on this corner's block",
           "simulations (jitter: an estimate from device noise); 'RTL' the logic's simulation; 'routed logic' the flow.", "",
           "| row | " + " | ".join(header) + " | Netlist |", "|---|" + "---|" * (len(header) + 1)]
    for spec, row in zip(specs, rows):
        out.append(f"| {spec['name']} | " + " | ".join(row) + f" | {source(spec)} |")
    out += note_lines(names, notes)
    return "\n".join(out)


def main(argv):
    if len(argv) != 4:
        raise SystemExit(__doc__)
    table, command, commit = Path(argv[1]), argv[2], argv[3]
    if not table.is_file():
        raise SystemExit(f"no table {table}: run signoff first")
    limits = tomllib.loads((ROOT / "signoff/mdll.limits.toml").read_text())
    readme = ROOT / "README.md"
    text = readme.read_text()
    if BEGIN not in text or END not in text:
        raise SystemExit("README.md has no RESULTS markers")
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    readme.write_text(head + BEGIN + "\n" + render(table.read_text(), limits, command, commit) + "\n" + END + tail)


if __name__ == "__main__":
    main(sys.argv)
