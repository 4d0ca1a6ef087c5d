"""The closed loop with behavioural stand-ins around the real logic (make behavioural; not signed off).

It chose the loop's parameters before the transistor blocks existed, and it swaps stand-ins for
transistor blocks one at a time, so that a failing lock points at one block:
    make behavioural                       every analog block a stand-in (benches/standins/)
    make behavioural REAL="ring dac"       those blocks as transistors, the rest stand-ins
The deck is the signed-off loop bench's own (benches/loop.py), run at typical with the kit's models
loaded directly; it writes build/behavioural/REAL/ and prints the same figures.
"""

from __future__ import annotations

import os
import sys

import mdllbench as mb
import loop

BLOCKS = {
    "ring": ["circuits/mdll_ring.sp", "circuits/mdll_mux.sp", "circuits/mdll_stage.sp", "circuits/mdll_band.sp"],
    "tspc": ["circuits/mdll_tspc.sp"],
    "count": ["circuits/mdll_count.sp"],
    "dac": ["circuits/mdll_dac.sp"],
    "bias": ["circuits/mdll_bias.sp"],
    "buf": ["circuits/mdll_buf.sp"],
}


def write_state_table(path, n):
    """The counter stand-in's d_state table: states 0..n-1, outputs (last, div), one input tied low."""
    lines = [f"* State table of the behavioural counter stand-in, divide by {n}; written by benches/loop_behavioural.py.",
             "* Columns: state, outputs (last = state n-1, div = upper half), input -> next state."]
    for state in range(n):
        last = "1s" if state == n - 1 else "0s"
        div = "1s" if state >= n // 2 else "0s"
        lines += [f"{state} {last} {div} 0 -> {(state + 1) % n}", f"      1 -> {(state + 1) % n}"]
    path.write_text("\n".join(lines) + "\n")


def main():
    real = sorted(set(os.environ.get("REAL", "").split()))
    unknown = [name for name in real if name not in BLOCKS]
    if unknown:
        raise mb.BenchError(f"unknown blocks {unknown}; choose from {sorted(BLOCKS)}")
    n = int(os.environ.get("NSEL", "10"))
    folder = mb.ROOT / "build/behavioural" / ("-".join(real) or "standins")
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(f".lib {os.environ.get('PDK_ROOT', '/opt/pdk')}/sky130A/libs.tech/combined/sky130.lib.spice tt\n"
                      ".temp 27\n.param vdd=1.8\n")
    cells = []
    for name, files in BLOCKS.items():
        chosen = files if name in real else [f"benches/standins/{name}.sp"]
        text = "\n".join((mb.ROOT / path).read_text() for path in chosen)
        cells.append(text.replace('state_file="STATE_FILE"', f'state_file="{folder / f"count_standin_{n}.txt"}"'))
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join(cells))
    write_state_table(folder / f"count_standin_{n}.txt", n)
    print(f"behavioural loop, N = {n}: transistor blocks {real or 'none'}, stand-ins for the rest")
    loop.main(mb.Corner("tt", 1.8, 27.0, header, netlist, folder, {"nsel": str(n)}))


if __name__ == "__main__":
    try:
        main()
    except (mb.BenchError, loop.measure.MeasureError) as error:
        print(f"behavioural loop failed: {error}", file=sys.stderr)
        sys.exit(1)
