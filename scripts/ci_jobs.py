"""Where CI's time went: one row per simulation deck of a whole `signoff run` (generator of docs/ci.md's tables).

    python3 scripts/ci_jobs.py build/signoff/mdll build/signoff/ring > build/ci_jobs.md
    python3 scripts/ci_jobs.py --schedule 8 build/signoff/mdll/spec build/signoff/ring/spec > build/ci_schedule.md

It reads the run folders that signoff left (spec/BENCH/CONDITION/ and the faults' copies under faults/), and for
each ngspice deck there (NAME.sp beside its log NAME.log) gives:
  span_ns       the transient's stop time, from the deck's `tran` lines (several `tran` lines, as in a sweep of
                operating points, add up)
  tmax_ps       the largest step the deck allows (its `tran` lines' fourth field; the smallest where several)
  points        the time points the run kept, from ngspice's 'No. of Data Rows' lines (summed over its runs); for a
                deck that its bench ended at a checkpoint, the rows of the file its wrdata wrote there
  mosfets       the kit transistors in the deck, its subcircuits flattened (the deck, the cells' netlist
                cells.spice of its folder, circuits/*.sp and the kit's standard cells it names)
  wall_s        the deck's own time: its log's last write less the deck's (signoff's folders keep both)
and for each run folder its wall time (its newest file less its oldest) and the bench's printed step figures
(`... steps_per_cycle_min = N` lines of command.log). A second table (schedule) gives one row a run folder: its
start and end (its oldest and newest file, in seconds from the oldest file of every folder read), its wall time
and its CPU seconds (a command bench's `bench cpu: X s` line in its run folder's bench_cpu.txt, mdllbench.cpu_line;
a deck that signoff ran itself writes none, as ngspice's own time lines are wall time, and is written down as such),
then the critical path (the run that ended last, with its
decks in order) and what an idle machine would take: the CPU seconds over the cores, and the longest run's CPU
seconds, of which the larger bounds it from below (CPU seconds under load are higher than alone: an upper
estimate of that bound). It judges nothing: it reads what the run left.
Fails when a top folder holds no run folder (command.log or run.log), a deck has no log, or a log has no data rows
where its deck has a tran (unless its bench ended it at its checkpoint).
"""

from __future__ import annotations

import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FET = re.compile(r"^\s*[xm]\S*\s.*\bsky130_fd_pr__[np]fet\w*", re.I)
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class JobsError(RuntimeError):
    """A run folder that cannot be read."""


def number(word):
    """A SPICE number (1.5n, 20p, 3e-9) in base units."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnum]?)\w*", word.strip().lower())
    if not match:
        raise JobsError(f"not a number: {word!r}")
    scale = 1e6 if match.group(2) == "meg" else UNITS[match.group(2)]
    return float(match.group(1)) * scale


def tran_lines(deck_text):
    """(stop, tmax or None) of each `tran` line of a deck (control lines, not .tran cards with parameters)."""
    out = []
    for line in deck_text.splitlines():
        words = line.split()
        if words and words[0].lower() in ("tran", ".tran"):
            fields = [w for w in words[1:] if not w.lower().startswith("uic")]
            if len(fields) < 2:
                raise JobsError(f"a tran line without a stop time: {line.strip()!r}")
            if any(word.startswith(("$", "{")) for word in fields[1:4]):
                out.append((None, None))      # set by the deck's own script (a duty run's stop and step): unknown here
                continue
            out.append((number(fields[1]), number(fields[3]) if len(fields) > 3 else None))
    return out


def data_rows(log_text):
    return [int(n) for n in re.findall(r"No\. of Data Rows\s*:\s*(\d+)", log_text)]


CHECKPOINT = "@@checkpoint reached@@"      # benches/mdllbench.py's mark of a deck paused at its checkpoint


def written_rows(folder, deck_text, log):
    """The data rows of the file a deck's wrdata wrote (its header line aside): a deck that a bench ended at its
    checkpoint prints no 'No. of Data Rows' line."""
    names = re.findall(r"^wrdata\s+(\S+)", deck_text, flags=re.M)
    if not names or not (folder / names[-1]).is_file():
        raise JobsError(f"{log} stopped at its checkpoint and its deck's wrdata file is missing")
    return max(0, sum(1 for _ in open(folder / names[-1], errors="replace")) - 1)


def subcircuits(text):
    """{name: body lines} of every .subckt in a netlist text (lower-case names)."""
    out, name, body = {}, None, []
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1:
            name, body = words[1].lower(), []
        elif head == ".ends" and name:
            out[name] = body
            name = None
        elif name:
            body.append(line)
    return out


def top_level(text):
    """The lines of a netlist outside its .subckt definitions."""
    out, inside = [], False
    for line in text.splitlines():
        head = line.split()[0].lower() if line.split() else ""
        if head == ".subckt":
            inside = True
        elif head == ".ends":
            inside = False
        elif not inside:
            out.append(line)
    return out


def count_fets(lines, library, seen=()):
    """Kit transistors in `lines`, every instance of a subcircuit of `library` flattened."""
    total = 0
    for line in lines:
        if line.lstrip().startswith(("*", "+", ".")):
            continue
        if FET.match(line):
            total += 1
            continue
        words = line.split()
        if words and words[0][0].lower() == "x":
            cell = next((w.lower() for w in reversed(words[1:]) if "=" not in w), None)
            if cell in library and cell not in seen:
                total += count_fets(library[cell], library, seen + (cell,))
    return total


def library_of(folder, deck_text):
    texts = [deck_text]
    for path in [folder / "cells.spice", *sorted((ROOT / "circuits").glob("*.sp"))]:
        if path.is_file():
            texts.append(path.read_text(errors="replace"))
    for include in re.findall(r"^\.include\s+(\S+)", deck_text, flags=re.M | re.I):
        path = Path(include)
        if "sky130_fd_sc" in include and path.is_file():
            texts.append(path.read_text(errors="replace"))
    library = {}
    for text in texts:
        library.update(subcircuits(text))
    return library


@dataclass
class Deck:
    folder: Path
    name: str
    span_ns: float
    tmax_ps: float | None
    points: int
    mosfets: int
    wall_s: float


def decks_of(folder):
    out = []
    for deck in sorted(folder.glob("*.sp")):
        text = deck.read_text(errors="replace")
        commands = deck.with_suffix(".cmd")
        if commands.is_file():      # an interactive ngspice (the loop bench's presets): the commands it was given
            text += "\n" + commands.read_text(errors="replace")
        trans = tran_lines(text)
        if not trans:
            continue
        log = deck.with_suffix(".log")
        if not log.is_file():
            raise JobsError(f"{deck} has no log {log.name}")
        log_text = log.read_text(errors="replace")
        rows = data_rows(log_text)
        if not rows and CHECKPOINT in log_text:
            rows = [written_rows(folder, text, log)]      # stopped at its checkpoint: the rows it wrote there
        if not rows:
            raise JobsError(f"{log} has no 'No. of Data Rows' line, though its deck runs a transient")
        maxes = [t for _, t in trans if t is not None]
        body = top_level(text)
        out.append(Deck(folder, deck.stem, sum(stop for stop, _ in trans if stop is not None) * 1e9,
                        min(maxes) * 1e12 if maxes else None,
                        sum(rows), count_fets(body, library_of(folder, text)), log.stat().st_mtime - deck.stat().st_mtime))
    return out


def run_folders(top):
    """Every folder under top that holds a command.log (a command bench's run at one condition) or a run.log (a
    deck bench's run, its deck run.sp)."""
    return sorted({path.parent for name in ("command.log", "run.log") for path in Path(top).rglob(name)})


def folder_wall(folder):
    start, end = folder_span(folder)
    return end - start


def step_figures(folder):
    log = folder / "command.log" if (folder / "command.log").is_file() else folder / "run.log"
    text = log.read_text(errors="replace")
    return dict(re.findall(r"^(\w*steps_per_cycle\w*) = ([-+\d.eE]+)", text, flags=re.M))


CPU_LINE = re.compile(r"^bench cpu: ([-+\d.eE]+) s\b", re.M)


def folder_cpu(folder):
    """The run's CPU seconds from its bench_cpu.txt (or, for the runs of commits before it, the `bench cpu` line
    that the bench then printed at the end of its command.log), or None where the run wrote neither. A file or log
    with a garbled line, or with more than one, fails."""
    path = folder / "bench_cpu.txt"
    if not path.is_file():
        path = folder / "command.log"
        if not path.is_file():
            return None       # a deck that signoff ran itself (run.log): no CPU line
    text = path.read_text(errors="replace")
    found = CPU_LINE.findall(text)
    lines = re.findall(r"^bench cpu:", text, flags=re.M)
    if path.name == "command.log" and not lines:
        return None           # a bench that wrote no CPU line
    if len(found) != 1 or len(lines) != 1:
        raise JobsError(f"{path} holds {len(found)} readable 'bench cpu' lines, not one")
    return float(found[0])


def folder_span(folder):
    times = [path.stat().st_mtime for path in folder.iterdir() if path.is_file()]
    return min(times), max(times)


def schedule(tops, cores):
    """The schedule table's lines (see the module's doc)."""
    if cores < 1:
        raise JobsError(f"cores must be at least 1, not {cores}")
    folders = [(top, folder) for top in tops for folder in run_folders(top)]
    if not folders:
        raise JobsError("no run folder to schedule")
    spans = {folder: folder_span(folder) for _, folder in folders}
    zero = min(start for start, _ in spans.values())
    lines = ["| run folder | start s | end s | wall s | CPU s |", "|---|---|---|---|---|"]
    cpus, missing = {}, []
    for top, folder in sorted(folders, key=lambda pair: spans[pair[1]]):
        where = folder.relative_to(Path(top).parent)
        start, end = spans[folder]
        cpu = folder_cpu(folder)
        if cpu is None:
            missing.append(str(where))
        else:
            cpus[folder] = cpu
        lines.append(f"| {where} | {start - zero:.0f} | {end - zero:.0f} | {end - start:.0f} | "
                     f"{'not printed' if cpu is None else f'{cpu:.0f}'} |")
    top, last = max(folders, key=lambda pair: spans[pair[1]][1])
    chain = ", ".join(f"{deck.name} {deck.folder.joinpath(deck.name + '.sp').stat().st_mtime - zero:.0f}-"
                      f"{deck.folder.joinpath(deck.name + '.log').stat().st_mtime - zero:.0f} s"
                      for deck in sorted(decks_of(last), key=lambda d: d.folder.joinpath(d.name + ".sp").stat().st_mtime))
    total = sum(cpus.values())
    longest = max(cpus.items(), key=lambda item: item[1]) if cpus else None
    lines += ["", f"Runs: {len(folders)}; the last to end: {last.relative_to(Path(top).parent)} at "
                  f"{spans[last][1] - zero:.0f} s (its decks: {chain or 'none'})."]
    lines.append(f"CPU: {total:.0f} s in the {len(cpus)} runs that print it"
                 + (f" (not printed by {len(missing)}: {', '.join(missing[:6])}{' ...' if len(missing) > 6 else ''})"
                    if missing else "") + ".")
    if longest:
        bound = max(total / cores, longest[1])
        lines.append(f"An idle machine of {cores} cores: at least {bound:.0f} s (CPU over the cores {total / cores:.0f} s; "
                     f"the longest run, {longest[0].relative_to(longest[0].parents[2])}, {longest[1]:.0f} CPU s), "
                     "from CPU seconds taken under this run's load.")
    return lines


def render(tops):
    lines = ["| run folder | wall s | deck | span ns | tmax ps | points | MOSFETs | deck wall s | step figures |",
             "|---|---|---|---|---|---|---|---|---|"]
    total = 0.0
    for top in tops:
        folders = run_folders(top)
        if not folders:
            raise JobsError(f"no run folder (no command.log or run.log) under {top}")
        for folder in folders:
            where = folder.relative_to(Path(top).parent)
            steps = ", ".join(f"{k} {v}" for k, v in step_figures(folder).items()) or "-"
            decks = decks_of(folder)
            total += sum(deck.wall_s for deck in decks)
            if not decks:
                lines.append(f"| {where} | {folder_wall(folder):.0f} | (no transient deck) | | | | | | {steps} |")
            for deck in decks:
                tmax = f"{deck.tmax_ps:.3g}" if deck.tmax_ps is not None else "-"
                lines.append(f"| {where} | {folder_wall(folder):.0f} | {deck.name} | {deck.span_ns:.4g} | {tmax} | "
                             f"{deck.points} | {deck.mosfets} | {deck.wall_s:.0f} | {steps} |")
    lines.append("")
    lines.append(f"Sum of the decks' own wall times: {total:.0f} s.")
    return "\n".join(lines)


def shown(arg):
    """A folder as the header names it: never a machine's path. A relative path stays as it is; an absolute one is
    named from its build/ folder on (build/signoff/mdll/spec), or else by its last three parts."""
    path = Path(arg)
    if not path.is_absolute():
        return arg
    parts = path.parts
    if "build" in parts:
        return "/".join(parts[len(parts) - 1 - parts[::-1].index("build"):])
    return "/".join(parts[-3:])


def header(args):
    """The generated table's first line: the command's arguments, each folder named without a machine's path."""
    return "<!-- generated by scripts/ci_jobs.py from " + " ".join(
        a if a.startswith("-") or a.isdigit() else shown(a) for a in args) + " -->"


def main(argv):
    args = argv[1:]
    cores = None
    if args[:1] == ["--schedule"]:
        if len(args) < 3:
            raise SystemExit(__doc__)
        try:
            cores = int(args[1])
        except ValueError:
            raise SystemExit(f"ci_jobs: --schedule takes the cores, not {args[1]!r}") from None
        args = args[2:]
    if not args:
        raise SystemExit(__doc__)
    try:
        print(header(argv[1:]))
        if cores is not None:
            print("\n".join(schedule([Path(a) for a in args], cores)))
        else:
            print(render([Path(a) for a in args]))
    except JobsError as error:
        raise SystemExit(f"ci_jobs: {error}")


if __name__ == "__main__":
    main(sys.argv)
