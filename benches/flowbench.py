"""Flow bench (rows flow_setup, flow_hold, flow_violations, flow_derate): the stock OpenROAD flow on the logic.

A command bench with no corner: flow/run.sh runs ORFS (platform sky130hd) on mdll_ctrl, RTL to routed GDS, with
its own two corners in every OpenROAD session (slow: sky130_fd_sc_hd__ss_100C_1v60, fast: ff_n40C_1v95; flow/
config.mk) and the constraints of flow/constraint.sdc. The run folder is $SIGNOFF_DIR (build/flow outside
signoff); it is emptied first. Then this script reads the flow's own reports and prints four figures:

  setup_slack_ns   the worst setup slack (setup, recovery and the crossings' path delays) over every path group
                   at the slow and the fast corner, after the final extraction: the report that
                   flow/final_corners.tcl writes from OpenSTA's report_checks -format slack_only at each corner
                   (reports/.../6_mdll_corners.rpt); checked against the stock final report's all-corner worst
                   slack (6_finish.rpt, report_worst_slack)
  hold_slack_ns    the worst hold (and removal) slack over both corners, from the same report
  violations       detailed-route DRC markers (reports/.../5_route_drc.rpt, which must agree with the router's
                   last "Number of violations" in logs/.../5_2_route.log) plus the antenna checker's pin
                   violations after routing (its last count in the same log; reports/.../drt_antennas.log
                   holds the details, and is empty when the count is 0)
  derate_pct       the on-chip derate that the final timing session applied: the set_timing_derate lines that
                   OpenSTA itself writes back (write_sdc, reports/.../6_mdll_as_timed.sdc) after the extraction;
                   the least of (late - 1) and (1 - early), in %, over cell and net delays, clock and data paths,
                   rise and fall (global derates only: one on named cells or nets does not count)

A flow that stops, or a report that is missing, incomplete or unparsed, ends the bench with a non-zero exit
and no figure. docs/flow.md describes the flow and its figures.
Run: signoff sim signoff/mdll.toml flow      (or: python3 benches/flowbench.py [WORK])
"""

from __future__ import annotations

import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import mdllbench  # noqa: E402,F401  (the bench's CPU line at its end under signoff: docs/ci.md)

CORNERS = ("slow", "fast")
SUB = Path("sky130hd") / "mdll_ctrl" / "base"   # ORFS's platform / design / variant folders


class FlowError(RuntimeError):
    """A flow that did not finish, or a report that is missing or cannot be read."""


_NUMBER = re.compile(r"^-?\d+(\.\d+)?([eE][-+]?\d+)?$")


def _number(text: str, what: str) -> float:
    if not _NUMBER.match(text):
        raise FlowError(f"{what}: '{text}' is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise FlowError(f"{what}: '{text}' is not finite")
    return value


def parse_corner_slacks(text: str) -> dict[tuple[str, str], dict[str, float]]:
    """The per-corner report of flow/final_corners.tcl: {(corner, 'max'|'min'): {group: slack in ns}}.

    Sections open with '=== corner NAME path_delay max|min' and hold OpenSTA's slack_only table (a 'Group Slack'
    header, a rule, then one 'GROUP  SLACK' row per path group; group names may hold spaces); the report ends with
    '=== end'. A section without a row, a row that does not parse, or a report without its end raises FlowError.
    """
    sections: dict[tuple[str, str], dict[str, float]] = {}
    current = None
    ended = False
    for raw in text.splitlines():
        line = raw.rstrip()
        if not line.strip() or line.startswith("#"):
            continue
        if line.startswith("==="):
            if line.strip() == "=== end":
                ended = True
                current = None
                continue
            m = re.match(r"^=== corner (\S+) path_delay (max|min)$", line.strip())
            if not m:
                raise FlowError(f"corner report: unknown section line '{line}'")
            current = (m.group(1), m.group(2))
            if current in sections:
                raise FlowError(f"corner report: section {current} twice")
            sections[current] = {}
            continue
        if current is None:
            raise FlowError(f"corner report: line outside a section '{line}'")
        if re.match(r"^Group\s+Slack$", line.strip()) or re.match(r"^-+$", line.strip()):
            continue
        m = re.match(r"^(\S.*?)\s+(\S+)$", line.strip())
        if not m:
            raise FlowError(f"corner report: row '{line}' does not parse")
        group, value = m.group(1), m.group(2)
        sections[current][group] = _number(value, f"slack of group {group} at {current}")
    if not ended:
        raise FlowError("corner report: no '=== end' line (the report was cut short)")
    for key, groups in sections.items():
        if not groups:
            raise FlowError(f"corner report: section {key} has no path group")
    return sections


def worst_slacks(sections: dict[tuple[str, str], dict[str, float]],
                 corners: tuple[str, ...] = CORNERS) -> tuple[float, float]:
    """(setup, hold): the least slack over every group at every corner; each corner must have both sections."""
    worst = {}
    for delay in ("max", "min"):
        values = []
        for corner in corners:
            if (corner, delay) not in sections:
                raise FlowError(f"corner report: no section for corner {corner}, path_delay {delay}")
            values.extend(sections[(corner, delay)].values())
        worst[delay] = min(values)
    return worst["max"], worst["min"]


def parse_finish_worst_setup(text: str) -> float:
    """The stock final report's all-corner worst setup slack (6_finish.rpt, 'worst slack max X')."""
    found = re.findall(r"^worst slack max (\S+)\s*$", text, re.M)
    if not found:
        raise FlowError("6_finish.rpt: no 'worst slack max' line")
    return _number(found[-1], "6_finish.rpt worst slack max")


_DERATE_SIDES = ("early", "late")
_DERATE_KINDS = ("cell_delay", "net_delay")
_DERATE_PATHS = ("clock", "data")
_DERATE_EDGES = ("rise", "fall")


def parse_derates(sdc: str) -> dict[tuple[str, str, str, str], float]:
    """Global set_timing_derate factors of an SDC: {(side, kind, path, edge): factor}, the last line winning.

    SDC semantics: without -cell_delay, -net_delay or -cell_check a derate applies to cell and net delays;
    without -clock or -data to both; without -rise or -fall to both. A line naming objects (after the factor)
    derates those alone and is left out. A set_timing_derate line that does not parse raises FlowError.
    """
    factors: dict[tuple[str, str, str, str], float] = {}
    for raw in sdc.splitlines():
        line = raw.split("#", 1)[0].strip()
        if not line.startswith("set_timing_derate"):
            continue
        words = line.split()[1:]
        flags = [w for w in words if w.startswith("-") and not _NUMBER.match(w)]
        rest = [w for w in words if not (w.startswith("-") and not _NUMBER.match(w))]
        sides = [s for s in _DERATE_SIDES if f"-{s}" in flags]
        if len(sides) != 1 or not rest:
            raise FlowError(f"derate line does not parse: '{raw.strip()}'")
        known = {f"-{w}" for w in _DERATE_SIDES + _DERATE_KINDS + _DERATE_PATHS + _DERATE_EDGES + ("cell_check",)}
        unknown = [f for f in flags if f not in known]
        if unknown:
            raise FlowError(f"derate line has unknown options {unknown}: '{raw.strip()}'")
        factor = _number(rest[0], f"derate factor in '{raw.strip()}'")
        if len(rest) > 1:
            continue   # a derate on named objects only
        kinds = [k for k in _DERATE_KINDS if f"-{k}" in flags]
        if not kinds and "-cell_check" not in flags:
            kinds = list(_DERATE_KINDS)
        paths = [p for p in _DERATE_PATHS if f"-{p}" in flags] or list(_DERATE_PATHS)
        edges = [e for e in _DERATE_EDGES if f"-{e}" in flags] or list(_DERATE_EDGES)
        for kind in kinds:
            for path in paths:
                for edge in edges:
                    factors[(sides[0], kind, path, edge)] = factor
    return factors


def derate_pct(factors: dict[tuple[str, str, str, str], float]) -> float:
    """The least derate, in %, over early and late, cell and net delays, clock and data, rise and fall."""
    least = math.inf
    for side in _DERATE_SIDES:
        for kind in _DERATE_KINDS:
            for path in _DERATE_PATHS:
                for edge in _DERATE_EDGES:
                    key = (side, kind, path, edge)
                    if key not in factors:
                        raise FlowError(f"no global {side} derate on {kind} ({path}, {edge})")
                    f = factors[key]
                    pct = (f - 1.0) * 100 if side == "late" else (1.0 - f) * 100
                    least = min(least, pct)
    return round(least, 6)


def count_drc_markers(report: str) -> int:
    """Markers of the detailed router's DRC report (one 'violation type:' line each; an empty file is clean).

    A report with text but no marker is not a count: it raises FlowError.
    """
    markers = len(re.findall(r"^\s*violation type:", report, re.M))
    if markers == 0 and report.strip():
        raise FlowError("5_route_drc.rpt holds text but no 'violation type:' marker")
    return markers


def parse_route_log_violations(log: str) -> int:
    """The detailed router's last 'Number of violations = N' (its final count)."""
    found = re.findall(r"Number of violations = (\d+)", log)
    if not found:
        raise FlowError("5_2_route.log: no 'Number of violations' line")
    return int(found[-1])


def parse_antennas(log: str) -> tuple[int, int]:
    """(net, pin) violations of the antenna checker's last run after routing, from the router's log.

    check_antennas prints 'Found N net violations' and 'Found N pin violations' at each run (the repair loop's
    and the final one, whose details go to drt_antennas.log); the last pair is the final count.
    """
    nets = re.findall(r"Found (\d+) net violations", log)
    pins = re.findall(r"Found (\d+) pin violations", log)
    if not nets or not pins:
        raise FlowError("5_2_route.log: no 'Found N net/pin violations' lines of the antenna checker")
    return int(nets[-1]), int(pins[-1])


def _read(path: Path) -> str:
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text(errors="replace")


def figures(work: Path) -> dict[str, float]:
    """Read the finished flow in WORK: the four figures (FlowError if anything is missing or disagrees)."""
    reports, logs, results = work / "reports" / SUB, work / "logs" / SUB, work / "results" / SUB
    for name in ("6_final.odb", "6_final.gds"):
        if not (results / name).is_file():
            raise FlowError(f"the flow left no {name}: it did not finish")

    sections = parse_corner_slacks(_read(reports / "6_mdll_corners.rpt"))
    setup, hold = worst_slacks(sections)
    stock = parse_finish_worst_setup(_read(reports / "6_finish.rpt"))
    if abs(stock - setup) > 0.006:   # the stock report prints two decimals
        raise FlowError(f"worst setup slack {setup} at the corners disagrees with 6_finish.rpt's {stock}")

    markers = count_drc_markers(_read(reports / "5_route_drc.rpt"))
    route_log = _read(logs / "5_2_route.log")
    logged = parse_route_log_violations(route_log)
    if markers != logged:
        raise FlowError(f"5_route_drc.rpt holds {markers} markers, the router's log says {logged}")
    _, ant_pins = parse_antennas(route_log)
    details = _read(reports / "drt_antennas.log")   # the final check's details: empty when it found none
    if ant_pins == 0 and details.strip():
        raise FlowError("the antenna checker logged no violation, but drt_antennas.log is not empty")

    pct = derate_pct(parse_derates(_read(reports / "6_mdll_as_timed.sdc")))
    for (corner, delay), groups in sorted(sections.items()):
        row = ", ".join(f"{g} {v:.4f}" for g, v in groups.items())
        print(f"flowbench: {corner} {'setup' if delay == 'max' else 'hold'}: {row}", file=sys.stderr)
    print(f"flowbench: route DRC markers {markers}, antenna pin violations {ant_pins}", file=sys.stderr)
    return {"setup_slack_ns": setup, "hold_slack_ns": hold, "violations": markers + ant_pins, "derate_pct": pct}


def main(argv: list[str]) -> int:
    work = Path(argv[1]) if len(argv) > 1 else Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow")
    work.mkdir(parents=True, exist_ok=True)
    log = work / "flow.log"
    start = time.time()
    with open(log, "w") as out:
        rc = subprocess.call(["bash", str(ROOT / "flow" / "run.sh"), str(work)], cwd=ROOT, stdout=out,
                             stderr=subprocess.STDOUT)
    wall = time.time() - start
    if rc != 0:
        tail = log.read_text(errors="replace").splitlines()[-30:]
        print("\n".join(tail), file=sys.stderr)
        print(f"flowbench: flow/run.sh stopped (exit {rc}) after {wall:.0f} s; log {log}", file=sys.stderr)
        return 1
    try:
        got = figures(work)
    except FlowError as err:
        print(f"flowbench: {err}", file=sys.stderr)
        return 1
    print(f"flowbench: flow wall time {wall:.0f} s (2 threads), run folder {work}", file=sys.stderr)
    print(f"setup_slack_ns = {got['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {got['hold_slack_ns']:.4f}")
    print(f"violations = {got['violations']:d}")
    print(f"derate_pct = {got['derate_pct']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
