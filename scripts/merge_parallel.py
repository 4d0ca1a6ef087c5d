"""Merge the parallel MOSFETs of an extracted netlist into one device each (m = their count).

Magic extracts every finger of a drawn device as a device of its own: the drawn ring's mdll_ring holds 452
MOSFETs where its schematic has 213 devices with m. A simulator evaluates each instance, so the extracted ring
costs twice the schematic's time a time point. Fingers in parallel are one device electrically: the same drain,
gate, source and bulk nets (drain and source either way round), the same model, w and l. This script writes
them as one device with m = their count, so that ngspice evaluates one model instance and multiplies it:

    m      the sum of the fingers' own m (1 where none is given)
    ad, as, pd, ps   each the m-weighted mean of the fingers' values, taken in the first finger's orientation:
           a finger drawn mirrored (its drain on the first finger's source net) gives its as to ad and its ad to
           as (and pd, ps alike), so that m times the mean is the fingers' total on each net

Every other line (capacitors, resistors, MIMs, comments, other subcircuits) is written unchanged and in its
place; a merged device takes the place and the name of its first finger. The merge is exact for a device
model whose instance has no other per-finger parameter (Magic writes w, l, ad, as, pd and ps): a finger with
any other parameter that differs from its fellows' is not merged with them. Measured on the drawn ring's
extracted deck at tt -40 C (docs/ci.md, What 3600 s needs): f_high_mhz 1114.29 with and without the merge,
the same 4815 time points, transient analysis 44.0 s against 90.4 s.

A line that is not what it should be fails the script (exit 1, nothing written): a MOSFET line with fewer
than four nets and a model, a MOSFET without w or l, a parameter that is not NAME=NUMBER, no .subckt, or a
.subckt without its .ends.

Usage: python3 scripts/merge_parallel.py IN.spice OUT.spice
"""

from __future__ import annotations

import re
import sys
from pathlib import Path

FET_MODEL = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")
AREAS = ("ad", "as", "pd", "ps")
MIRROR = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


class MergeError(Exception):
    pass


def logical_lines(text):
    """The netlist's lines with SPICE continuations ('+' lines) joined to the line they continue."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise MergeError("the netlist begins with a continuation line")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def number(word, value):
    try:
        return float(value)
    except ValueError:
        raise MergeError(f"parameter {word}={value} is not a number") from None


def parse_fet(line):
    """(name, [d, g, s, b], model, {param: text}, [param order]) of a MOSFET instance line, or None for a line
    that is no MOSFET (its model is not one of the kit's fets)."""
    words = line.split()
    if not words or words[0][0] not in "XxMm":
        return None
    model_at = next((k for k, word in enumerate(words) if FET_MODEL.match(word)), None)
    if model_at is None:
        return None
    if model_at != 5:
        raise MergeError(f"a MOSFET needs four nets before its model: {line.strip()}")
    params, order = {}, []
    for word in words[6:]:
        if "=" not in word:
            raise MergeError(f"not a NAME=VALUE parameter ({word}) in: {line.strip()}")
        key, value = word.split("=", 1)
        key = key.lower()
        number(key, value)
        params[key] = value
        order.append(key)
    for key in ("w", "l"):
        if key not in params:
            raise MergeError(f"a MOSFET without {key}: {line.strip()}")
    return words[0], words[1:5], words[5], params, order


def group_key(fet):
    _, (d, g, s, b), model, params, _ = fet
    others = tuple(sorted((k, number(k, v)) for k, v in params.items() if k not in AREAS and k != "m"))
    return model, g, b, frozenset((d, s)), others


def merged_line(fets):
    """One instance line for a group of parallel fingers (see the module's docstring)."""
    name, nets, model, params, order = fets[0]
    drain = nets[0]
    total = 0.0
    sums = dict.fromkeys(AREAS, 0.0)
    for _, (d, _, _, _), _, own, _ in fets:
        m = number("m", own.get("m", "1"))
        if not m > 0:
            raise MergeError(f"m={own.get('m')} of a device on {drain}")
        total += m
        for key in AREAS:
            source = key if d == drain else MIRROR[key]
            if source in own:
                sums[key] += m * number(source, own[source])
    words = [name] + nets + [model]
    for key in order:
        if key == "m":
            continue
        if key in AREAS:
            words.append(f"{key}={sums[key] / total:.6g}")
        else:
            words.append(f"{key}={params[key]}")
    if total != 1:
        words.append(f"m={total:g}")
    return " ".join(words)


def merge(text):
    """(merged text, MOSFETs read, devices written)."""
    lines = logical_lines(text)
    out, inside, groups, slots = [], False, {}, []
    fets_in = fets_out = 0
    seen_subckt = False
    for line in lines:
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            if inside:
                raise MergeError(f"a .subckt inside a .subckt: {line}")
            inside, seen_subckt, groups, slots = True, True, {}, []
            out.append(line)
            continue
        if head == ".ends":
            if not inside:
                raise MergeError(f".ends without its .subckt: {line}")
            for slot in slots:
                if isinstance(slot, str):
                    out.append(slot)
                else:
                    out.append(merged_line(groups[slot]))
                    fets_out += 1
            inside = False
            out.append(line)
            continue
        fet = parse_fet(line) if inside else None
        if fet is None:
            (slots if inside else out).append(line)
            continue
        fets_in += 1
        key = group_key(fet)
        if key not in groups:
            groups[key] = []
            slots.append(key)
        groups[key].append(fet)
    if inside:
        raise MergeError("a .subckt without its .ends")
    if not seen_subckt:
        raise MergeError("no .subckt in the netlist")
    return "\n".join(out) + "\n", fets_in, fets_out


def main(argv):
    if len(argv) != 3:
        print("usage: merge_parallel.py IN.spice OUT.spice", file=sys.stderr)
        return 2
    source, target = Path(argv[1]), Path(argv[2])
    try:
        text, fets_in, fets_out = merge(source.read_text())
    except (OSError, MergeError) as error:
        print(f"merge_parallel: {source}: {error}", file=sys.stderr)
        return 1
    header = (f"* generated by scripts/merge_parallel.py from {source}: parallel MOSFETs (same nets, model, w and l) "
              f"merged into one device with m, {fets_in} MOSFETs into {fets_out}; every other line unchanged\n")
    target.write_text(header + text)
    print(f"merge_parallel: {fets_in} MOSFETs into {fets_out} devices, {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
