"""Write the IP's datasheet (docs/datasheet.md) from a signoff run's own outputs.

    python3 scripts/datasheet.py [-o docs/datasheet.md] [--log build/signoff_mdll.log ...] \\
        build/signoff/mdll build/signoff/ring "make test" COMMIT

Each folder is one configuration's build/signoff/NAME/ as `signoff run signoff/NAME.toml` left it: report.json
(verdict, checks and their items), spec/table.md (signoff's table of the rows, in the order of the limits file)
and spec/values.csv (each row's figure at each corner). There must be one folder for each configuration in
signoff/. A --log is the printed output of one of those runs (as `make signoff` keeps it in
build/signoff_NAME.log), whose last line is the verdict line; without it the datasheet gives report.json's verdict.

It judges nothing: every limit, worst figure, corner and status is signoff's, copied from the report. It fails
(exit 1, with the reason) on a missing report, table or section, a table row that is not the limits' row, a worst
figure that its values do not hold at the corner named, a pending row with no reason, or a row's note (the README's
table generator's ROW_NOTES, written under the rows) whose row the limits do not have, and then writes nothing:
with -o the datasheet is written whole or not at all (use -o rather than a shell redirection, which empties the
file first).
"""

from __future__ import annotations

import argparse
import csv
import io
import hashlib
import json
import os
import re
import sys
import tomllib
from decimal import Decimal, InvalidOperation
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from readme_results import check_notes, note_lines, spec_rows  # noqa: E402  (the README's table generator: one
#   parser of signoff's table, and the notes that stand under both tables)

ROOT = Path(__file__).resolve().parents[1]
TABLE_COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
# Where each row's figure comes from, by the bench that its figure names (signoff/*.limits.toml, [[spec]] figure)
MODEL_BENCHES = {"model": "model", "agree": "model against the transistors (schematic)"}
OWN_BENCHES = {"logic": "RTL", "flow": "flow"}
# Plots the datasheet shows, besides bands_CORNER_TEMPC.png (every corner of the limits at each temperature of
# the band rows); ring_layout.png is expected once the ring has a layout, and shown if present before that.
PLOTS = [("lock_tt_n10.png", "lock transient at tt, N = 10"),
         ("phase_noise_tt.png", "phase noise at tt, 1.0 GHz (an estimate from device noise)"),
         ("injection_tt.png", "injection at tt, N = 10")]
# The analog top's ports (circuits/mdll_core.sp, the block interface's mdll_core): direction and what each does.
# A group X0..X4 stands for its bits. The script fails unless these are exactly the .subckt's ports.
CORE_PINS = [
    ("VDD", "supply", "1.8 V +-5%"),
    ("VSS", "supply", "ground"),
    ("REF", "in", "100 MHz reference; a kit clkbuf_4 inside drives the injection mux and the quantizer's clock"),
    ("CKOUT", "out", "the 0.8, 0.9 or 1.0 GHz clock (N times REF), from the output buffer into the serializer's "
                     "clock input"),
    ("EN", "in", "bias, DAC and ring current generator enable; 0 in standby (the DAC's filter then holds VCTRL)"),
    ("RUN", "in", "ring run; 0 stops the ring at a fixed phase after a whole phase"),
    ("INJ", "in", "injection enable: gates the select counter's window, which opens the mux to REF's edge"),
    ("RSTB", "in", "select counter reset, active low"),
    ("N0..N1", "in", "multiplication: N1 N0 = 00, 01, 10 for N = 8, 9, 10"),
    ("D0..D4", "in", "DAC code (D4 the MSB), the delta-sigma modulator's output; sets VCTRL"),
    ("B0..B4", "in", "band code of the switched-MIM band bank (B4 the MSB; band 0 the slowest)"),
    ("EARLY", "out", "the one-bit phase quantizer's decision at REF's rising edge (1: ring early)"),
    ("DIV", "out", "RING divided by N from the select counter: the logic's second clock"),
    ("HIT", "out", "the window-hit sample at REF's rising edge (1: the edge fell inside the select window); the logic "
                   "restarts the ring when the window has missed the reference twice in a row"),
]


class DatasheetError(Exception):
    """An input that is missing or that the datasheet can't read: nothing is written."""


def read(path, what):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no {what} {path}")
    return path.read_text()


def cell(text):
    return str(text).replace("|", "\\|").replace("\n", " ")


def expand(ports):
    """'VDD D0..D2 B0' -> ['VDD', 'D0', 'D1', 'D2', 'B0']."""
    out = []
    for word in ports.split():
        group = re.fullmatch(r"([A-Za-z_]+)(\d+)\.\.\1?(\d+)", word)
        if group:
            out += [f"{group[1]}{i}" for i in range(int(group[2]), int(group[3]) + 1)]
        else:
            out.append(word)
    return out


# --- one configuration's report

def load_config(root, name):
    """signoff/NAME.toml with its included limits: (configuration, [[spec]] rows, [[corner]] rows)."""
    path = root / "signoff" / f"{name}.toml"
    config = tomllib.loads(read(path, f"configuration of the report {name}:"))
    includes = config.get("include", [])
    includes = [includes] if isinstance(includes, str) else includes
    specs, corners = [], []
    for include in includes:
        limits = tomllib.loads(read(root / include, "limits file"))
        specs += limits.get("spec", [])
        corners += limits.get("corner", [])
    specs += config.get("spec", [])
    if not specs:
        raise DatasheetError(f"{path} and its limits have no [[spec]] row")
    return config, specs, corners


def read_values(text, source):
    """spec/values.csv: {row: [(where, value text, netlist)]}."""
    reader = csv.DictReader(io.StringIO(text))
    need = {"row", "where", "value", "unit", "netlist"}
    if reader.fieldnames is None or not need <= set(reader.fieldnames):
        raise DatasheetError(f"{source}: not signoff's values table (columns {sorted(need)})")
    values = {}
    for number, line in enumerate(reader, 2):
        if None in line or any(line[key] is None for key in need):
            raise DatasheetError(f"{source} line {number}: garbled")
        try:
            float(line["value"])
        except ValueError:
            raise DatasheetError(f"{source} line {number}: value {line['value']!r} is not a number") from None
        values.setdefault(line["row"], []).append((line["where"], line["value"], line["netlist"]))
    return values


def worst_line(spec, row, values, source):
    """The values.csv line at the corner that signoff's table names for the row's worst figure. Fails if the
    table gives a worst figure without a corner, or if no line at that corner holds it (within its printed
    digits): the table and the values would then not be one run's, or not this row's."""
    worst, where = row["Worst"], row["Where"]
    if not worst:
        if where:
            raise DatasheetError(f"{source}: row {spec['name']} names a corner ({where}) but no worst figure")
        return None
    try:
        printed = Decimal(worst)
    except InvalidOperation:
        raise DatasheetError(f"{source}: row {spec['name']}: worst figure {worst!r} is not a number") from None
    if not where:
        raise DatasheetError(f"{source}: row {spec['name']} has a worst figure but no corner")
    lines = [line for line in values.get(spec["name"], []) if line[0] == where]
    if not lines:
        raise DatasheetError(f"{source}: values.csv has no figure of {spec['name']} at {where}, "
                             "where the table puts its worst")
    if "statistic" in spec or "samples" in spec:
        return lines[0]          # a statistic over samples need not be one sample's value
    step = Decimal(1).scaleb(printed.as_tuple().exponent)
    for line in lines:
        if abs(Decimal(line[1]) - printed) <= step:
            return line
    raise DatasheetError(f"{source}: the worst figure of {spec['name']}, {worst} at {where}, is not the value "
                         f"there ({', '.join(line[1] for line in lines)})")


def source_of(spec, config, line=None):
    """Where the row's figure comes from: the model, the RTL, the flow, or the circuits. For the circuits, the
    netlist that signoff's values table gives for the worst figure's line (schematic or extracted), where the
    row has one; else the configuration's cells (schematic, or the extracted layout of the bench's cells that
    have one)."""
    bench = spec["figure"].split(".")[0]
    if bench in MODEL_BENCHES:
        return MODEL_BENCHES[bench]
    if bench in OWN_BENCHES:
        return OWN_BENCHES[bench]
    if line is not None and line[2] in ("schematic", "extracted"):
        return "extracted layout" if line[2] == "extracted" else "schematic"
    cells = {c["name"]: c for c in config.get("cell", [])}
    benches = {b["name"]: b for b in config.get("bench", [])}
    if bench not in benches:
        return "schematic (no bench yet)"
    used = benches[bench].get("cell", list(cells))
    used = [used] if isinstance(used, str) else used
    drawn = [name for name in used if cells.get(name, {}).get("layout")]
    if not drawn:
        return "schematic"
    rest = " and the schematic of the rest" if len(drawn) < len(used) else ""
    return f"extracted layout ({', '.join(drawn)}){rest}"


def load_report(folder, root):
    folder = Path(folder)
    text = read(folder / "report.json", "report")
    try:
        report = json.loads(text)
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{folder / 'report.json'}: not JSON ({error})") from None
    for key in ("name", "verdict", "checks"):
        if key not in report:
            raise DatasheetError(f"{folder / 'report.json'} has no '{key}'")
    name = report["name"]
    checks = report["checks"]
    if "spec" not in checks or "items" not in checks["spec"]:
        raise DatasheetError(f"{folder / 'report.json'} has no spec check")
    config, specs, corners = load_config(root, name)
    table_path = folder / "spec" / "table.md"
    try:
        header, cells = spec_rows(read(table_path, "table"), specs)
    except ValueError as error:
        raise DatasheetError(f"{table_path}: {error}") from None
    missing = [column for column in TABLE_COLUMNS if column not in header]
    if missing:
        raise DatasheetError(f"{table_path} has no column {', '.join(missing)}")
    values_path = folder / "spec" / "values.csv"
    values = read_values(read(values_path, "values table"), values_path)
    items = {item["name"]: item for item in checks["spec"]["items"]}
    rows = []
    for spec, row_cells in zip(specs, cells):
        row = dict(zip(header, row_cells))
        if not row["Status"]:
            raise DatasheetError(f"{table_path}: row {spec['name']} has no status")
        item = items.get(spec["name"])
        if item is None and spec.get("stretch"):
            item = {"status": "stretch (gates nothing)"}     # signoff gives a stretch row as a note, not an item
        if item is None or "status" not in item:
            raise DatasheetError(f"{folder / 'report.json'}: the spec check has no item {spec['name']}")
        line = worst_line(spec, row, values, table_path)
        rows.append({"spec": spec, "row": row, "item": item, "source": source_of(spec, config, line)})
    return {"name": name, "folder": folder, "report": report, "rows": rows, "config": config,
            "specs": specs, "corners": corners}


def verdict_line(report, logs):
    """The verdict line of the run: the last line of its printed output if a log is given, else report.json's."""
    name, verdict = report["name"], report["verdict"]
    for log in logs:
        lines = [line for line in read(log, "log").splitlines() if line.startswith("SIGNOFF ")]
        if lines and re.match(rf"SIGNOFF \w+ {re.escape(name)}\b", lines[-1]):
            if not lines[-1].startswith(f"SIGNOFF {verdict} "):
                raise DatasheetError(f"{log}: its verdict line {lines[-1]!r} is not report.json's ({verdict}): "
                                     "another run's output")
            return lines[-1]
    return f"SIGNOFF {verdict} {name} (report.json's verdict; the printed line was not kept)"


# --- the project's texts

def readme_parts(root):
    """The README's paragraph that says what the IP is, and its block diagram."""
    text = read(root / "README.md", "README")
    body = text.split("\n## ", 1)[0]
    match = re.search(r"^# [^\n]+\n\n(.+?)\n\n```\n(.+?)\n```", body, re.S)
    if not match:
        raise DatasheetError("README.md has no paragraph and block diagram under its title")
    return " ".join(match[1].split()), match[2]


def core_pins(root, shared):
    """The analog top's pin table: the ports of circuits/mdll_core.sp's .subckt, which must be those of the
    README's block table and of CORE_PINS; and the ports that differ from the block interface."""
    netlist = read(root / "circuits/mdll_core.sp", "analog top")
    match = re.search(r"^\.subckt\s+mdll_core\s+(.+)$", netlist, re.M | re.I)
    if not match:
        raise DatasheetError("circuits/mdll_core.sp has no .subckt mdll_core")
    ports = match[1].split()
    readme = read(root / "README.md", "README")
    row = re.search(r"^\| mdll_core \|[^|]*\|([^|]+)\|", readme, re.M)
    if not row:
        raise DatasheetError("README.md's block table has no row mdll_core")
    if expand(row[1]) != ports:
        raise DatasheetError(f"README.md's block table gives mdll_core the ports {row[1].strip()}, the circuit "
                             f"{' '.join(ports)}")
    described = [port for group, _, _ in CORE_PINS for port in expand(group)]
    if sorted(described) != sorted(ports):
        raise DatasheetError(f"the pin table describes {' '.join(described)}, the circuit has {' '.join(ports)}")
    blocks = read(shared / "design/blocks.md", "block interface")
    interface = re.search(r"^\| mdll_core \|([^|]+)\|", blocks, re.M)
    if not interface:
        raise DatasheetError("the block interface (shared/design/blocks.md) has no row mdll_core")
    interface = expand(interface[1])
    added = [port for port in ports if port not in interface]
    dropped = [port for port in interface if port not in ports]
    return CORE_PINS, added, dropped


def logic_pins(root):
    """The logic top's ports (rtl/mdll_ctrl.sv): direction and width from the declarations, what each does from
    the header's Ports list. Fails unless both name the same ports."""
    text = read(root / "rtl/mdll_ctrl.sv", "logic top")
    declared = re.findall(r"^\s*(input|output)\s+logic\s*(\[\d+:\d+\])?\s*(\w+)", text, re.M)
    if not declared:
        raise DatasheetError("rtl/mdll_ctrl.sv declares no port")
    header = re.search(r"^// Ports\n((?://.*\n)+?)//\n", text, re.M)
    if not header:
        raise DatasheetError("rtl/mdll_ctrl.sv's header has no Ports list")
    entries = []
    for line in header[1].splitlines():
        body = line[2:]
        head = re.match(r"   (\w+(?:\[\d+:\d+\])?(?:,\s*\w+(?:\[\d+:\d+\])?)*)\s+(\S.*)$", body)
        if head and not body.startswith("    "):
            names = [re.sub(r"\[.*\]", "", name).strip() for name in head[1].split(",")]
            entries.append([names, head[2]])
        elif entries and body.strip():
            entries[-1][1] += " " + body.strip()
        else:
            raise DatasheetError(f"rtl/mdll_ctrl.sv's Ports list: unread line {line!r}")
    about = {name: text for names, text in entries for name in names}
    names = [name for _, _, name in declared]
    if sorted(about) != sorted(names):
        raise DatasheetError(f"rtl/mdll_ctrl.sv's Ports list names {' '.join(sorted(about))}, its declarations "
                             f"{' '.join(sorted(names))}")
    return [(name + width, direction, about[name]) for direction, width, name in declared]


def pending_rows(root):
    """signoff/pending's rows as (key, reason), as they stand."""
    rows = []
    for number, line in enumerate(read(root / "signoff/pending", "pending list").splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) < 2:
            raise DatasheetError(f"signoff/pending line {number}: {line.strip()!r} has no reason")
        rows.append((parts[0], parts[1].strip()))
    return rows


def plots(root, configurations):
    """(file, what, caption or None, present) for each plot the datasheet shows."""
    folder = root / "docs/plots"
    captions = {}
    index = folder / "README.md"
    if index.is_file():
        for match in re.finditer(r"^\| ([^|]+?) \| ([^|]+?) \| ([^|]+?) \|$", index.read_text(), re.M):
            captions[match[1].split()[0]] = f"{match[2]}; {match[3]}"     # 'bands_CORNER_TEMPC.png (tt, ...)'

    wanted = []
    mdll = next((c for c in configurations if c["name"] == "mdll"), None)
    if mdll:
        temps = sorted({t for spec in mdll["specs"] if spec["figure"].startswith("bands.")
                        for t in spec.get("at", {}).get("temp", [])})
        for corner in mdll["corners"]:
            for temp in temps:
                wanted.append((f"bands_{corner['name']}_{temp}C.png",
                               f"tuning curves, {corner['name']} {temp} C", "bands_CORNER_TEMPC.png"))
    wanted += [(name, what, name) for name, what in PLOTS]
    drawn = any(cell.get("layout") for c in configurations for cell in c["config"].get("cell", []))
    if drawn or (folder / "ring_layout.png").is_file():
        wanted.append(("ring_layout.png", "the ring's layout", "ring_layout.png"))
    return [(name, what, captions.get(key), (folder / name).is_file()) for name, what, key in wanted], drawn


def release_items(report):
    """Every item that a release run would leave open, read from the report: each failing item (pending or
    not), each check that failed or could not run with no failing item, and each check the run left out."""
    out = []
    for check, body in report["checks"].items():
        failing = [item for item in body.get("items", []) if item.get("status") not in ("pass", "n/a")]
        for item in failing:
            reason = item.get("text", "")
            if "pending" in item:
                reason += f"; pending: {item['pending']}"
            out.append((f"{check}:{item['name']}", item.get("status", "?"), reason))
        if not failing and body.get("status") not in ("pass", "n/a"):
            out.append((check, body.get("status", "?"), "; ".join(body.get("notes", []))))
    for check in report.get("not_run", []):
        out.append((check, "not run", "left out of this run"))
    return out


# --- the datasheet

def same_tree(configuration, root):
    """Fails unless every input that the report lists (with its SHA-256) is the file in this tree, so that the
    commit named is the one that made the figures."""
    changed = [path for path, digest in configuration["report"].get("inputs", {}).items()
               if not (root / path).is_file() or hashlib.sha256((root / path).read_bytes()).hexdigest() != digest]
    if changed:
        raise DatasheetError(f"the report of {configuration['name']} was made from other inputs than this tree's: "
                             f"{', '.join(changed)}")


def render(folders, command, commit, root=ROOT, logs=(), shared=None, check_tree=False, notes=None):
    """The datasheet's text from the report folders. shared is the project's ../shared (the block interface);
    notes the rows' notes (readme_results.ROW_NOTES unless given), written under each configuration's rows."""
    shared = Path(shared) if shared else root.parent / "shared"
    configurations = [load_report(folder, root) for folder in folders]
    try:
        check_notes([spec["name"] for c in configurations for spec in c["specs"]], notes)
    except ValueError as error:
        raise DatasheetError(str(error)) from None
    if check_tree:
        for configuration in configurations:
            same_tree(configuration, root)
    names = [c["name"] for c in configurations]
    wanted = sorted(path.stem for path in (root / "signoff").glob("*.toml") if not path.stem.endswith(".limits"))
    if sorted(names) != wanted:
        raise DatasheetError(f"reports of {', '.join(names)}; signoff/ has the configurations {', '.join(wanted)}: "
                             "one report each")
    about, diagram = readme_parts(root)
    pins, added, dropped = core_pins(root, shared)
    ctrl = logic_pins(root)
    pending = pending_rows(root)
    shown, drawn = plots(root, configurations)

    out = ["# agilerelockmdll: datasheet", "",
           f"Generated by scripts/datasheet.py from the signoff run `{command}` at commit {commit}; do not edit. "
           "Every limit, worst figure, corner and status below is signoff's own, copied from that run's "
           "report (report.json, spec/table.md and spec/values.csv of each configuration).", ""]
    for c in configurations:
        out.append(f"- `signoff run signoff/{c['name']}.toml`"
                   + (" --release" if c["report"].get("release") else "")
                   + f" (report {c['folder']}): `{verdict_line(c['report'], logs)}`")
    out += ["", "## What it is", "", about, "", "## Block diagram", "", "```", diagram, "```", "",
            "## Pins", "",
            "The analog top, mdll_core (circuits/mdll_core.sp), in subcircuit order; a kit clkbuf_4 buffers REF "
            "inside. The logic drives EN, RUN, INJ, RSTB, N0, N1, D0..D4 and B0..B4 through kit standard cells "
            "and takes EARLY and DIV.", "",
            "| pin | direction | what it does |", "|---|---|---|"]
    out += [f"| {cell(port)} | {direction} | {cell(text)} |" for port, direction, text in pins]
    if added or dropped:
        out += ["", "Against the block interface (Blocks and ports): "
                + "; ".join(part for part in (f"added {' '.join(added)}" if added else "",
                                               f"dropped {' '.join(dropped)}" if dropped else "") if part)
                + " (the reasons are in the README, section Blocks)."]
    out += ["", "The logic top, mdll_ctrl (rtl/mdll_ctrl.sv), whose ports are the IP's digital interface:", "",
            "| pin | direction | what it does |", "|---|---|---|"]
    out += [f"| {cell(port)} | {direction} | {cell(text)} |" for port, direction, text in ctrl]

    out += ["", "## Specification rows", "",
            "Every row of each configuration's limits (the specification's, locked), in their order. Limit, worst "
            "figure, its corner and status are signoff's table's; 'check' is the spec check's item of the row in "
            "report.json ('open': on the pending list). Source: 'model' is the Python time-step model on this "
            "corner's block simulations of the schematic; 'schematic' is the transistor netlists of circuits/ "
            "with estimated wire loads; 'extracted layout' a drawn cell's extracted netlist; 'RTL' the logic's "
            "simulation; 'flow' the logic's OpenROAD flow."]
    for c in configurations:
        run = f"{c['name']} at {commit}"
        out += ["", f"### {c['name']} (signoff/{c['name']}.toml)", "",
                "| row | what | limit | worst | unit | corner | status | check | source | run |",
                "|---|---|---|---|---|---|---|---|---|---|"]
        for r in c["rows"]:
            row, item = r["row"], r["item"]
            check = item["status"] + (", open" if "pending" in item else "")
            out.append(f"| {r['spec']['name']} | {cell(r['spec'].get('about', row['Row']))} | {cell(row['Limit'])} "
                       f"| {cell(row['Worst'])} | {cell(row['Unit'])} | {cell(row['Where'])} | {cell(row['Status'])} "
                       f"| {check} | {r['source']} | {run} |")
        out += note_lines([spec["name"] for spec in c["specs"]], notes)
        out += ["", f"Checks of {c['name']}:", "", "| check | status | notes |", "|---|---|---|"]
        for name, body in c["report"]["checks"].items():
            out.append(f"| {name} | {body.get('status', '?')} | {cell('; '.join(body.get('notes', [])))} |")
        for name in c["report"].get("not_run", []):
            out.append(f"| {name} | not run | |")

    out += ["", "## Open items", "",
            "signoff/pending as it stands at this commit: each row is still run and printed.", "",
            "| key | reason |", "|---|---|"]
    out += [f"| {cell(key)} | {cell(reason)} |" for key, reason in pending]

    out += ["", "## Plots", ""]
    for name, what, caption, present in shown:
        if present:
            out += [f"### {what}", "", f"![{what}](plots/{name})", "",
                    f"plots/{name}: {caption}" if caption else f"plots/{name} (no entry in docs/plots/README.md)", ""]
    missing = [f"plots/{name} ({what})" for name, what, _, present in shown if not present]
    out += ["Missing plots: " + "; ".join(missing) + "." if missing else "No expected plot is missing."]
    if not drawn:
        out += ["", "No cell has a layout yet, so there is no layout plot."]

    out += ["", "## Release", "",
            "What `signoff run signoff/NAME.toml --release` would leave open, read from this run's reports: every "
            "failing or pending item. A release admits none of them; bars that only a release run applies are not "
            "in a report of a run without --release."]
    for c in configurations:
        items = release_items(c["report"])
        out += ["", f"### {c['name']}", ""]
        if not items:
            out.append("Nothing failing or pending in this report.")
            continue
        out += ["| item | status | what signoff says |", "|---|---|---|"]
        out += [f"| {cell(key)} | {status} | {cell(text)} |" for key, status, text in items]
    parts = [key for key, _ in pending if ":" not in key]
    if parts:
        out += ["", "Besides, the parts that signoff/pending lists as not built yet (its rows with no colon, the "
                "project's own, which signoff does not judge): " + ", ".join(parts) + "."]
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("args", nargs="+", help="report folders, then the run's command and commit")
    parser.add_argument("-o", "--output", help="write here (whole, or nothing) instead of to standard output")
    parser.add_argument("--log", action="append", default=[], help="a run's printed output (its verdict line)")
    parser.add_argument("--same-tree", action="store_true",
                        help="fail unless every input the reports list is this tree's file (the commit is theirs)")
    options = parser.parse_args(argv)
    if len(options.args) < 3:
        parser.error("give the report folders, then the command and the commit")
    *folders, command, commit = options.args
    try:
        text = render(folders, command, commit, logs=options.log, check_tree=options.same_tree)
    except DatasheetError as error:
        print(f"datasheet: {error}; nothing written", file=sys.stderr)
        return 1
    if options.output:
        output = Path(options.output)
        temporary = output.with_name(output.name + ".part")
        temporary.write_text(text)
        os.replace(temporary, output)
    else:
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
