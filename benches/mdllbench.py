"""Shared parts of the MDLL's command benches (bands, loop): the corner, deck pieces and ngspice runs.

A command bench starts in the project's root with SIGNOFF_HEADER (the kit's models at this corner),
SIGNOFF_NETLIST (the cells' netlists), SIGNOFF_DIR (its own run folder) and SIGNOFF_VDD, _TEMP, _CORNER
and its parameters set. It writes its decks into SIGNOFF_DIR, runs ngspice there on one thread, and prints
its figures as "name = number". Nothing is cached: each bench measures what it needs at its own corner.
"""

from __future__ import annotations

import os
import subprocess
import sys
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
    ]


# The operating point: a plain Newton iteration first, then, if it fails, 100 ns of pseudo-transient
# in 1 ns steps, skipping gmin and source stepping. At 125 C those two failed on the core and took
# about 7 minutes before ngspice's own pseudo-transient found the same point, which this finds in
# seconds (docs/failures/loop-op-125c.md).
OP_CONTROL = "optran 1 0 0 1n 100n 0"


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
    """The serializer's clock input on CKOUT: four kit flip-flops' clock pins and 30 fF of wire."""
    lines = [f"cwire_{net} {net} 0 30f"]
    for index in range(4):
        lines.append(f"xload{index} {net} 0 0 0 vddb vddb qload{index} sky130_fd_sc_hd__dfxtp_1")
    return lines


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
    return ["xcore vdd 0 ref ckout en run inj rstb n0 n1 d0 d1 d2 d3 d4 b0 b1 b2 b3 b4 early div mdll_core"]


def logic_loads():
    """The logic reads EARLY and DIV through kit buffers: the same load in open-loop runs."""
    return [
        "xbuf_early early 0 0 vdd vdd early_l sky130_fd_sc_hd__buf_2",
        "xbuf_div div 0 0 vdd vdd div_l sky130_fd_sc_hd__buf_2",
    ]


def open_loop_deck(corner, title, levels, points, t_stop, t_max, data_prefix, probes, extra_control=()):
    """The core started open loop (injection off) from its stopped phase at each (band, DAC code) point.

    levels: the static logic levels (CORE_INPUTS; RUN is replaced by a step at 1 ns); each point alters
    the band and code sources, runs a transient to t_stop with steps of at most t_max, and writes
    `data_prefix`{band}_c{code}.txt with the probes.
    """
    vdd = corner.vdd
    lines = deck_head(corner, title) + supplies(vdd) + reference(vdd, 2e-9)
    lines += [line for line in static_inputs(vdd, levels) if not line.startswith("v_run ")]
    # RUN starts the ring from its fixed stopped phase, after an operating point with the DAC settled
    lines.append(f"v_run run_l 0 pulse(0 {vdd} 1e-9 50p 50p 1 2)")
    lines += core_instance() + logic_loads() + serializer_load()
    control = [".control", "set num_threads=1", OP_CONTROL, "set wr_singlescale", "set wr_vecnames", *extra_control]
    for band, code in points:
        for pin, bit in zip(("b0", "b1", "b2", "b3", "b4"), bits(band, 5)):
            control.append(f"alter v_{pin} dc = {vdd if bit else 0}")
        for pin, bit in zip(("d0", "d1", "d2", "d3", "d4"), bits(code, 5)):
            control.append(f"alter v_{pin} dc = {vdd if bit else 0}")
        control += [f"tran 5p {t_stop:.4e} 0 {t_max:.3e}", f"wrdata {data_prefix}{band}_c{code}.txt {' '.join(probes)}",
                    "destroy all"]
    return lines + control + ["quit", ".endc"]


def bits(value, count):
    return [(value >> index) & 1 for index in range(count)]


def run_ngspice(deck_lines, folder, name, minutes=30):
    """Write deck `name`.sp into folder and run ngspice on it in batch mode; return the log's text.

    Where the short pseudo-transient operating point of OP_CONTROL fails (it skips gmin and source
    stepping, which some corners need), the deck runs once more with ngspice's own operating-point
    sequence, and the log says so.
    """
    try:
        return _run_once(deck_lines, folder, name, minutes)
    except BenchError as error:
        if "Transient op failed" not in str(error) or OP_CONTROL not in deck_lines:
            raise
        print(f"note: {name}: the short pseudo-transient operating point failed; rerun with ngspice's own "
              "gmin and source stepping", flush=True)
        return _run_once([line for line in deck_lines if line != OP_CONTROL], folder, name, minutes)


def _run_once(deck_lines, folder, name, minutes):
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
    for bad in ("Error:", "error:", "Timestep too small", "could not find a valid modelname", "Cannot open",
                "failed to load", "No such file"):
        if bad in text:
            line = next(row for row in text.splitlines() if bad in row)
            raise BenchError(f"ngspice on {deck.name}: {line.strip()} (see {log})")
    return text


def emit(name, value, unit_note=""):
    """Print one figure the way signoff reads it."""
    print(f"{name} = {value:.6g}" + (f"   {unit_note}" if unit_note else ""), flush=True)
