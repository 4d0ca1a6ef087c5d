"""The loop bench's per-cycle trace of a run folder (benches/loop.py writes it at the end of each run; this
script makes it again from a run folder that holds the main run's record).

    python3 scripts/loop_trace.py RUN_FOLDER

RUN_FOLDER is the bench's own folder (the one with loop.sp and loop.txt; a folder above it that holds exactly
one such folder is searched). The record is loop.txt, or loop_part.txt (the record up to the main run's
checkpoint) when loop.txt is missing. From loop.sp: the multiplication (the nsel straps), the preset band and
DAC code (the manual mode's straps) and VDD (the IP's supply source). Writes loop_trace.txt into the folder
(measure.loop_trace: one row a reference cycle) and prints the preset code minus the mean DAC code over the
20 reference cycles before the standby request (v(stby) rising; the record's end when it has none).
The record's EARLY is v(early) when the record holds it; otherwise each row's EARLY is derived from the ring's
level at the quantizer's clock edge, the REF edge plus the delay from REF to the core's buffered REF (refi, the
quantizer's clock) that the phase probe's record (probe.txt or probe_part.txt) shows (the median over its last
REFI_EDGES rising edges), and the trace's notes say so. Exits 1 on a missing or garbled input.
"""

from __future__ import annotations

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402

F_REF = 100e6
T_REF = 1 / F_REF
PROBES = ["v(ref)", "v(xcore.ring)", "v(xcore.sel)", "v(ckout)", "v(xcore.vctrl)", "v(stby)",
          "v(d0)", "v(d1)", "v(d2)", "v(d3)", "v(d4)"]
TRACE_NAME = "loop_trace.txt"
FINAL_CYCLES = 20
REFI_EDGES = 4


def refi_delay(folder):
    """The delay from REF to the core's buffered REF (the quantizer's clock) in the phase probe's record."""
    for name in ("probe.txt", "probe_part.txt"):
        if (folder / name).is_file():
            wave = measure.read_wrdata(folder / name, ["v(ref)", "v(xcore.refi)"])
            break
    else:
        raise measure.MeasureError(f"{folder}: no phase probe record (probe.txt, probe_part.txt) for the REF-to-refi "
                                   "delay, and the loop record holds no v(early)")
    half = 0.5 * float(np.max(wave["v(ref)"]))
    ref = measure.crossings(wave["time"], wave["v(ref)"], half, "rise")
    refi = measure.crossings(wave["time"], wave["v(xcore.refi)"], half, "rise")
    pairs = [float(b - a) for a in ref for b in refi[(refi > a) & (refi < a + 2e-9)][:1]]
    if len(pairs) < REFI_EDGES:
        raise measure.MeasureError(f"{folder / name}: {len(pairs)} REF edges followed by refi, {REFI_EDGES} needed")
    return float(np.median(pairs[-REFI_EDGES:])), name


def bench_folder(folder):
    """The folder holding loop.sp: `folder` itself or its one subfolder (at any depth) that holds one."""
    folder = Path(folder)
    if (folder / "loop.sp").is_file():
        return folder
    found = sorted(path.parent for path in folder.rglob("loop.sp"))
    if len(found) != 1:
        raise measure.MeasureError(f"{folder}: {len(found)} loop bench folders (loop.sp) found, one needed")
    return found[0]


def deck_straps(deck):
    """(N, preset band, preset code, VDD) from a loop deck's static sources."""
    text = Path(deck).read_text()
    levels = {name: float(value) for name, value in re.findall(r"^v_(\w+) \w+ 0 ([-+0-9.eE]+)\s*$", text, re.M)}
    supply = re.search(r"^vip vdd 0 ([-+0-9.eE]+)\s*$", text, re.M)
    if supply is None:
        raise measure.MeasureError(f"{deck}: no supply source vip")
    vdd = float(supply.group(1))

    def word(prefix, width):
        names = [f"{prefix}{i}" for i in range(width)]
        if any(name not in levels for name in names):
            raise measure.MeasureError(f"{deck}: the straps {prefix}0..{prefix}{width - 1} are not all static sources")
        return sum(int(levels[name] > vdd / 2) << i for i, name in enumerate(names))

    return 8 + word("nsel", 2), word("pb", 5), word("pc", 5), vdd


def trace_folder(folder, final_cycles=FINAL_CYCLES):
    """Write the folder's trace (final_cycles: the cycles of the final code mean); returns (rows, preset code, final code mean, the record's name)."""
    folder = bench_folder(folder)
    n, band, code, vdd = deck_straps(folder / "loop.sp")
    record = folder / "loop.txt"
    if not record.is_file():
        record = folder / "loop_part.txt"
    header = record.read_text().split("\n", 1)[0].lower().split() if record.is_file() else []
    names = PROBES + (["v(early)"] if "v(early)" in header else [])
    wave = measure.read_wrdata(record, names)
    half = vdd / 2
    has_early = "v(early)" in names
    delay, probe = (0.0, None) if has_early else refi_delay(folder)
    rows = measure.loop_trace(wave["time"], wave["v(ref)"], wave["v(xcore.ring)"], wave["v(ckout)"],
                              wave["v(xcore.sel)"], wave["v(xcore.vctrl)"], [wave[f"v(d{i})"] for i in range(5)],
                              half, 1 / (n * F_REF), T_REF, wave.get("v(early)"), sample_delay=delay)
    stby = measure.crossings(wave["time"], wave["v(stby)"], half, "rise")
    t_to = float(stby[0]) if len(stby) else float(wave["time"][-1])
    final = measure.code_mean_before(rows, t_to, final_cycles)
    notes = [f"loop bench trace, N = {n}, preset band {band}, preset DAC code {code}, from {record.name}",
             "EARLY: " + ("v(early) half a reference period after the edge" if has_early else
                          f"derived: the ring's level {delay * 1e12:.1f} ps after the REF edge (REF to refi in "
                          f"{probe}; the record holds no v(early))"),
             f"preset_code - final_code_mean = {code - final:.4f} (final: the {final_cycles} cycles before "
             f"{t_to * 1e9:.1f} ns)"]
    measure.write_trace(rows, folder / TRACE_NAME, notes)
    return rows, code, final, record.name


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip().splitlines()[2].strip(), file=sys.stderr)
        return 2
    try:
        rows, code, final, name = trace_folder(argv[1])
    except (measure.MeasureError, OSError) as error:
        print(f"loop trace failed: {error}", file=sys.stderr)
        return 1
    print(f"trace: {len(rows)} reference cycles from {name}; preset code {code}, final_code_mean {final:.4f}")
    print(f"preset_minus_final_code = {code - final:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
