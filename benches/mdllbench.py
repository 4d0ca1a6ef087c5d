"""Shared parts of the MDLL's command benches (bands, loop): the corner, deck pieces and ngspice runs.

A command bench starts in the project's root with SIGNOFF_HEADER (the kit's models at this corner),
SIGNOFF_NETLIST (the cells' netlists), SIGNOFF_DIR (its own run folder) and SIGNOFF_VDD, _TEMP, _CORNER
and its parameters set. It writes its decks into SIGNOFF_DIR, runs ngspice there on one thread, and prints
its figures as "name = number". Nothing is cached: each bench measures what it needs at its own corner.
"""

from __future__ import annotations

import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import measure  # noqa: E402  (re-exported for the benches)

STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
F_REF = 100e6          # the reference, 100 MHz
T_REF = 1 / F_REF
REF_EDGE = 50e-12      # the reference source's 10-90% edge, before the kit inverter that squares it
REF_SOURCE_OHM = 50    # the reference source's impedance

BAND_BITS = 5          # the ring's band code B0..B4 (band 0 the slowest)

# Logic pins the bench drives through kit buffers: the core's digital inputs.
CORE_INPUTS = ["en", "run", "inj", "rstb", "n0", "n1", "d0", "d1", "d2", "d3", "d4", "b0", "b1", "b2", "b3", "b4"]


class BenchError(RuntimeError):
    """The bench could not run: a missing variable, file or simulation result."""


@dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    header: Path
    netlist: Path
    folder: Path
    params: dict

    @classmethod
    def from_environment(cls):
        need = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_CORNER"]
        missing = [name for name in need if not os.environ.get(name)]
        if missing:
            raise BenchError("not run by signoff: " + ", ".join(missing) + " unset (use signoff sim signoff/mdll.toml BENCH)")
        params = {key[len("SIGNOFF_"):].lower(): value for key, value in os.environ.items() if key.startswith("SIGNOFF_")}
        corner = cls(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]),
                     Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                     Path(os.environ["SIGNOFF_DIR"]), params)
        for path in (corner.header, corner.netlist):
            if not path.is_file():
                raise BenchError(f"{path} is missing")
        return corner


def deck_head(corner, title):
    """Title, the corner's models and cells, the core and the kit's standard cells."""
    if not STDCELLS.is_file():
        raise BenchError(f"the kit's standard-cell netlist {STDCELLS} is missing")
    return [
        f"* {title} at {corner.name}, {corner.vdd} V, {corner.temp} C",
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".include {ROOT / 'circuits/mdll_core.sp'}",
        f".include {STDCELLS}",
        # KLU: about twice as fast as Sparse 1.3 on the core's transient (measured on the band deck)
        ".option method=trap klu",
        stopped_state(corner.vdd, ring_flat(corner.netlist)),
    ]


def ring_flat(netlist):
    """True when the netlist's mdll_ring is the drawn layout's flat extraction (every run of signoff/mdll.toml),
    False when it is the schematic's hierarchy (signoff sim --schematic): the extraction has no mdll_mux
    subcircuit, and names the mux's inner nets xmux_NAME where the schematic has xmux.NAME. A netlist with no
    mdll_ring at all is an error."""
    text = Path(netlist).read_text()
    if not re.search(r"^\.subckt\s+mdll_ring\s", text, re.M | re.I):
        raise BenchError(f"{netlist} holds no mdll_ring")
    return not re.search(r"^\.subckt\s+mdll_mux\s", text, re.M | re.I)


def mux_net(name, flat):
    """The mux's inner net NAME inside mdll_ring, as the netlist in use names it (ring_flat)."""
    return f"xmux_{name}" if flat else f"xmux.{name}"


# The mux's nets in the stopped, released state (RUN = 0, the select latch, run latch and start flag at 0), in
# units of VDD: stopped_state's .ic, and the band-bank bench's .nodeset (benches/bank.py, without outb).
MUX_STOPPED = {"sm": 0, "hb": 1, "smx": 0, "smi": 1, "smbx": 1, "smbr": 0, "rune": 0, "runeb": 1, "st": 0, "stb": 1,
               "outb": 0}


def stopped_state(vdd, flat):
    """An .ic of the core's stopped state (RUN = 0): the ring at its fixed phase (n1 high, n2 low, RING high) and
    the mux's latches released (select latch, run latch and start flag at 0). The operating point is solved with
    these nodes held (.ic without uic), so it is the stopped state and no other: with RUN = 0 the run latch and
    the ring also have a second solution (the latch set, the ring at its mid-rail balance), which the solver
    found at ff with a .nodeset alone. At t = 0 the nodes are released in a state consistent with RUN = 0.
    flat: the mux's nets as the drawn ring's extraction names them (ring_flat), else the schematic's."""
    nodes = {"xcore.xring.n1": vdd, "xcore.xring.n2": 0, "xcore.ring": vdd}
    nodes.update({f"xcore.xring.{mux_net(name, flat)}": level * vdd for name, level in MUX_STOPPED.items()})
    return ".ic " + " ".join(f"v({node})={value:g}" for node, value in nodes.items())


# The operating point: ngspice's own sequence (a plain Newton iteration, then dynamic gmin stepping, then source
# stepping), and only if all three fail, 100 ns of pseudo-transient in 1 ns steps. With the ring stopped (RUN = 0)
# the core converges directly at every corner (Newton at ss 125 C, gmin stepping in about a second at tt, ff and
# ss -40 C). The pseudo-transient alone, which these decks once used first, no longer converged on the core with
# the mux's latches, and stopped 100 ns into the DAC's 200 ns hold timer (docs/failures/bands-op-not-unique.md).
OP_CONTROL = "optran 1 1 1 1n 100n 0"


def supplies(vdd):
    """The IP's supply (vip, measured for power) and the bench's own (vbench: sources, loads)."""
    return [
        f"vip vdd 0 {vdd}",
        f"vbench vddb 0 {vdd}",
    ]


def reference(vdd, delay, name="ref"):
    """100 MHz reference: a pulse source with real edges behind 50 ohm, squared by a kit inverter.

    The inverter inverts, so the source is low while the net `name` is high; its rising edge at the
    net follows the source's falling edge at delay + k * T_REF.
    """
    high = T_REF / 2 - REF_EDGE
    return [
        f"vrefsrc refsrc 0 pulse({vdd} 0 {delay:.6e} {REF_EDGE:.3e} {REF_EDGE:.3e} {high:.6e} {T_REF:.6e})",
        f"rrefsrc refsrc refin {REF_SOURCE_OHM}",
        f"xrefinv refin 0 0 vddb vddb {name} sky130_fd_sc_hd__inv_2",
    ]


def serializer_load(net="ckout"):
    """The serializer's clock input on CKOUT: a kit flip-flop's clock pin and its wire (30 fF), with 6 fF more
    for three further clock pins of the serializer's first stage (about 2 fF each), as capacitance: one
    simulated flip-flop keeps the clock pin's own charge and Miller load, the others' do not change the ring."""
    return [f"cwire_{net} {net} 0 36f",
            f"xload0 {net} 0 0 0 vddb vddb qload0 sky130_fd_sc_hd__dfxtp_1"]


def static_inputs(vdd, levels):
    """Static logic levels into the core's pins, each through a kit buffer (the logic's output cell).

    levels maps a core input (CORE_INPUTS) to 0 or 1. Each level is a DC source named v_<pin> that
    `alter` can change inside a .control loop.
    """
    lines = []
    for pin in CORE_INPUTS:
        level = levels[pin]
        if level not in (0, 1):
            raise BenchError(f"{pin} must be 0 or 1, not {level!r}")
        lines.append(f"v_{pin} {pin}_l 0 {vdd if level else 0}")
        lines.append(f"xbuf_{pin} {pin}_l 0 0 vdd vdd {pin} sky130_fd_sc_hd__buf_2")
    return lines


def core_instance():
    """The core, with the nets named as the benches probe them (ckout, div and early at this level)."""
    return ["xcore vdd 0 ref ckout en run inj rstb n0 n1 d0 d1 d2 d3 d4 b0 b1 b2 b3 b4 early div hit mdll_core"]


def logic_loads():
    """The logic reads EARLY, DIV and HIT through kit buffers: the same load in open-loop runs."""
    return [
        "xbuf_early early 0 0 vdd vdd early_l sky130_fd_sc_hd__buf_2",
        "xbuf_div div 0 0 vdd vdd div_l sky130_fd_sc_hd__buf_2",
        "xbuf_hit hit 0 0 vdd vdd hit_l sky130_fd_sc_hd__buf_2",
    ]


def open_loop_deck(corner, title, levels, points, t_stop, t_max, data_prefix, probes, extra_control=(), session=False):
    """The core started open loop (injection off) from its stopped phase at each (band, DAC code) point.

    levels: the static logic levels (CORE_INPUTS; RUN is replaced by a step at 1 ns); each point alters
    the band and code sources, runs a transient to t_stop with steps of at most t_max, and writes
    `data_prefix`{band}_c{code}.txt with the probes (open_loop_point's lines). session: the deck of an interactive
    ngspice that is given its points one by one on its input (open_loop_point's lines, each with its own t_stop
    and t_max): the control block ends after the save, without quit (points, t_stop and t_max may then be empty
    or None).
    """
    vdd = corner.vdd
    lines = deck_head(corner, title) + supplies(vdd) + reference(vdd, 2e-9)
    lines += [line for line in static_inputs(vdd, levels) if not line.startswith(("v_run ", "v_rstb "))]
    # RUN starts the ring from its fixed stopped phase, after an operating point with the DAC settled; the
    # counter is held in reset over the operating point (its dynamic nodes have no DC state with the clock
    # static) and released at 0.5 ns
    lines.append(f"v_rstb rstb_l 0 pulse(0 {vdd if levels.get('rstb', 1) else 0} 0.5e-9 50p 50p 1 2)")
    lines.append(f"v_run run_l 0 pulse(0 {vdd} 1e-9 50p 50p 1 2)")
    lines += core_instance() + logic_loads() + serializer_load()
    control = [".control", "set num_threads=1", OP_CONTROL, "set wr_singlescale", "set wr_vecnames", *extra_control,
               "save " + " ".join(probes)]      # only the probes are kept, not every node of the core
    if session:
        return lines + control + [".endc"]
    for band, code in points:
        control += open_loop_point(vdd, band, code, t_stop, t_max, data_prefix, probes)
    return lines + control + ["quit", ".endc"]


def open_loop_point(vdd, band, code, t_stop, t_max, data_prefix, probes):
    """One point of an open-loop deck: the band and code sources altered, a transient from its own operating
    point to t_stop with steps of at most t_max, the probes written to `data_prefix`{band}_c{code}.txt."""
    lines = []
    for pin, bit in zip([f"b{i}" for i in range(BAND_BITS)], bits(band, BAND_BITS)):
        lines.append(f"alter v_{pin} dc = {vdd if bit else 0}")
    for pin, bit in zip(("d0", "d1", "d2", "d3", "d4"), bits(code, 5)):
        lines.append(f"alter v_{pin} dc = {vdd if bit else 0}")
    return lines + [f"tran 5p {t_stop:.4e} 0 {t_max:.3e}", f"wrdata {data_prefix}{band}_c{code}.txt {' '.join(probes)}",
                    "destroy all"]


def bits(value, count):
    return [(value >> index) & 1 for index in range(count)]


def run_ngspice(deck_lines, folder, name, minutes=30):
    """Write deck `name`.sp into folder and run ngspice on it in batch mode; return the log's text.
    A failed operating point fails the run (no second try: a deck must converge directly)."""
    return _run_once(deck_lines, folder, name, minutes)


# A deck's own time-out is never under DECK_MINUTES, which is never under signoff's budget for any bench that
# runs decks through this module (signoff/mdll.toml minutes, at most 110; tests/test_schedule.py holds the two
# together): the time-out is there to end a hung ngspice, and signoff's budget for the bench is the limit that
# binds. No bench chooses a time-out, a parallelism or an order from the machine's load (docs/ci.md).
DECK_MINUTES = 110


def _run_once(deck_lines, folder, name, minutes):
    minutes = max(minutes, DECK_MINUTES)
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(deck_lines) + "\n.end\n")
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        try:
            done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                                  timeout=minutes * 60, env=os.environ | {"OMP_NUM_THREADS": "1"})
        except subprocess.TimeoutExpired:
            raise BenchError(f"ngspice on {deck.name} timed out after {minutes} minutes") from None
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise BenchError(f"ngspice on {deck.name} exited {done.returncode}; see {log}")
    bad = _first_bad_line(text)
    if bad:
        raise BenchError(f"ngspice on {deck.name}: {bad} (see {log})")
    return text


BAD_LOG_LINES = ("Error:", "error:", "Timestep too small", "could not find a valid modelname", "Cannot open",
                 "failed to load", "No such file", "no such command")   # the last: a mistyped control command
CHECKPOINT = "@@checkpoint reached@@"


def _first_bad_line(text):
    for bad in BAD_LOG_LINES:
        if bad in text:
            return next(row for row in text.splitlines() if bad in row).strip()
    return None


@dataclass
class Resume:
    """decide()'s answer at a checkpoint when ngspice is to run `commands` (e.g. `alter` of a DC source) before
    the transient resumes: the run goes on with them, as with True; with pause_at (before the deck's stop time),
    the transient pauses again there, writes the record so far into the same part file, and decide() is asked
    again."""
    commands: list
    pause_at: float | None = None


def wait_for_marker(log, seen, marker, process, deck_name, deadline, minutes, poll, before):
    """Wait until an interactive ngspice prints `marker` into its log; returns how much of the log is read.

    The log is read from byte `seen` on, whole lines only (its progress lines end in a return), every `poll`
    seconds. An error line in it, the process's exit (before `before`, as the message says) or the monotonic
    `deadline` (the deck's `minutes`) fails: an interactive ngspice waits at its prompt after an error."""
    while True:
        with open(log, "rb") as reader:
            reader.seek(seen)
            new = reader.read()
        cut = max(new.rfind(b"\n"), new.rfind(b"\r")) + 1
        seen += cut
        text = new[:cut].decode(errors="replace")
        bad = _first_bad_line(text)
        if bad:
            raise BenchError(f"ngspice on {deck_name}: {bad} (see {log})")
        if marker in text:
            return seen
        if process.poll() is not None:
            raise BenchError(f"ngspice on {deck_name} exited {process.returncode} before {before}; see {log}")
        if time.monotonic() > deadline:
            raise BenchError(f"ngspice on {deck_name} timed out after {minutes} minutes")
        time.sleep(poll)


def run_ngspice_with_checkpoint(deck_lines, folder, name, pause_at, part_data, decide, minutes=30):
    """Run deck `name`.sp (a deck of one `tran` and one `wrdata`, as the benches write them) with a checkpoint.

    ngspice (interactive, its commands from a pipe) pauses the transient at `pause_at` seconds, writes the
    probes so far into `part_data` and waits; decide(path of part_data) then says whether the run is worth
    finishing: False quits there; True resumes; Resume(commands) runs the commands (such as `alter v_x dc = 1`,
    which changes a DC source for the rest of the run) and then resumes; Resume(commands, pause_at=t) also
    pauses again at t, where decide() is called again. A resumed run goes on to its stop time, and the deck's
    own wrdata file is written, then any lines the deck has between its wrdata and its quit. Returns True when
    the run resumed to its end, False when it quit. Each pause is a breakpoint of the transient (its step
    restarts there), so a deck run with a checkpoint is its own deck: the bench always runs it this way.
    A failed operating point, an error in the log, an exit before a checkpoint or the time-out fails."""
    minutes = max(minutes, DECK_MINUTES)
    folder = Path(folder)
    tran = [index for index, line in enumerate(deck_lines) if line.startswith("tran ")]
    writes = [index for index, line in enumerate(deck_lines) if line.startswith("wrdata ")]
    quits = [index for index, line in enumerate(deck_lines) if line == "quit"]
    if len(tran) != 1 or len(writes) != 1 or len(quits) != 1 or not tran[0] < writes[0] < quits[0]:
        raise BenchError(f"deck {name}: a checkpoint needs one tran, then one wrdata, then quit")
    write_rest = deck_lines[writes[0]].split()
    write_part = " ".join(["wrdata", str(part_data)] + write_rest[2:])
    after_write = list(deck_lines[writes[0] + 1:quits[0]])        # the deck's end (e.g. rusage): after the resume
    lines = list(deck_lines[:writes[0] + 1]) + [f"echo {CHECKPOINT}"] + list(deck_lines[quits[0] + 1:])
    lines[writes[0]] = write_part
    lines[tran[0]:tran[0]] = ["set noaskquit", f"stop when time > {pause_at:.6e}"]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n.end\n")
    log = folder / f"{name}.log"
    deadline = time.monotonic() + minutes * 60
    with open(log, "w") as stream:
        process = subprocess.Popen(["ngspice", "-i", str(deck)], cwd=folder, stdin=subprocess.PIPE, stdout=stream,
                                   stderr=subprocess.STDOUT, text=True, env=os.environ | {"OMP_NUM_THREADS": "1"})
        seen = 0

        def wait_for(marker):
            nonlocal seen
            seen = wait_for_marker(log, seen, marker, process, deck.name, deadline, minutes, 1.0, "its checkpoint")

        try:
            marker, count = CHECKPOINT, 0
            while True:
                wait_for(marker)
                answer = decide(folder / part_data)
                first = list(answer.commands) if isinstance(answer, Resume) else []
                go_on = isinstance(answer, Resume) or bool(answer)
                if not go_on:
                    commands = ["quit"]
                elif isinstance(answer, Resume) and answer.pause_at is not None:
                    count += 1
                    marker = f"@@checkpoint {count} reached@@"
                    commands = first + ["delete all", f"stop when time > {answer.pause_at:.6e}", "resume", write_part,
                                        f"echo {marker}"]
                else:
                    commands = first + ["delete all", "resume", " ".join(write_rest)] + after_write + ["quit"]
                process.stdin.write("\n".join(commands) + "\n")
                process.stdin.flush()
                if commands[-1] == "quit":
                    break
            try:
                returncode = process.wait(timeout=max(1.0, deadline - time.monotonic()))
            except subprocess.TimeoutExpired:
                raise BenchError(f"ngspice on {deck.name} timed out after {minutes} minutes") from None
        finally:
            if process.poll() is None:
                process.kill()
                process.wait()
    text = log.read_text(errors="replace")
    if returncode != 0:
        raise BenchError(f"ngspice on {deck.name} exited {returncode}; see {log}")
    bad = _first_bad_line(text)
    if bad:
        raise BenchError(f"ngspice on {deck.name}: {bad} (see {log})")
    return go_on


def run_side_by_side(calls, width):
    """{name: call} with `width` of them at a time (each call runs its own ngspice); returns {name: result}.
    Every call runs to its end; the first failure, in the order given, is then raised."""
    names = list(calls)
    with ThreadPoolExecutor(max_workers=width) as pool:
        futures = {name: pool.submit(calls[name]) for name in names}
    return {name: futures[name].result() for name in names}


CPU_FILE = "bench_cpu.txt"     # in the run folder: the bench's CPU line (scripts/ci_jobs.py reads it)


def cpu_line(self_usage, child_usage):
    """The bench's line on CPU: user plus system seconds of the bench's own process and of every child it waited
    for (ngspice, Icarus, OpenROAD), as resource.getrusage gives them. scripts/ci_jobs.py reads it."""
    own = self_usage.ru_utime + self_usage.ru_stime
    children = child_usage.ru_utime + child_usage.ru_stime
    return f"bench cpu: {own + children:.1f} s ({own:.1f} s the bench's own process, {children:.1f} s its children)"


def _write_cpu_at_exit(folder):
    import resource
    line = cpu_line(resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN))
    try:
        (Path(folder) / CPU_FILE).write_text(line + "\n")
    except OSError:
        pass                # a run folder gone at exit: the bench's own outcome stands, its CPU is not written


def report_cpu_at_exit():
    """Under signoff (SIGNOFF_DIR set), write cpu_line into CPU_FILE of the run folder when the bench's process
    ends, whatever its outcome. It goes to a file, not to the bench's output, whose last line on a failure is the
    bench's own reason (signoff quotes it, and a fault's `says` is read from it)."""
    import atexit
    folder = os.environ.get("SIGNOFF_DIR")
    if folder:
        atexit.register(_write_cpu_at_exit, folder)


def proc_cpu_seconds(stat_line, ticks_per_second):
    """User plus system CPU seconds of a process from its /proc/<pid>/stat line (fields 14 and 15; the command
    name, field 2, is in parentheses and may hold spaces). Raises MeasureError on a garbled line."""
    if ticks_per_second <= 0:
        raise measure.MeasureError("the clock's ticks a second must be positive")
    close = stat_line.rfind(")")
    rest = stat_line[close + 1:].split() if close > 0 else []
    if len(rest) < 13 or not rest[11].isdigit() or not rest[12].isdigit():
        raise measure.MeasureError(f"not a /proc/<pid>/stat line: {stat_line[:60]!r}")
    return (int(rest[11]) + int(rest[12])) / ticks_per_second


def figure_line(name, value, unit_note=""):
    """One figure the way signoff reads it: 'name = number', then its note."""
    return f"{name} = {value:.6g}" + (f"   {unit_note}" if unit_note else "")


def emit(name, value, unit_note=""):
    """Print one figure the way signoff reads it (figure_line)."""
    print(figure_line(name, value, unit_note), flush=True)


# Every command bench that imports this module writes its CPU line at its end under signoff (docs/ci.md).
report_cpu_at_exit()
