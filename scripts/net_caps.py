"""A net's total capacitance in an extracted SPICE netlist (signoff extract's build/extracted/CELL.spice).

Run: python3 scripts/net_caps.py build/extracted/mdll_ring.spice n1 n2 RING [--top K]
Sums every capacitor (a line whose name begins with C) that touches the net, to ground or coupling, and
prints the net's total in fF and, with --top K, its K largest partners. A net that no capacitor touches,
a value that can't be read, or a missing file raises.
"""
import argparse
import re
import sys
from collections import defaultdict

SCALE = {"": 1e15, "f": 1.0, "p": 1e3, "n": 1e6, "u": 1e9, "a": 1e-3}
VALUE = re.compile(r"^([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)$")


def value_ff(text):
    """A SPICE capacitance (3.2e-15, 3.2f, 0.0032p, 3.2fF) in fF."""
    m = VALUE.match(text)
    if not m:
        raise ValueError("not a capacitance: %r" % text)
    unit = m.group(2).lower()
    if unit.startswith("meg"):
        raise ValueError("not a capacitance: %r" % text)
    key = unit[:1]
    if key not in SCALE:
        raise ValueError("unknown unit in %r" % text)
    return float(m.group(1)) * SCALE[key]


def read_caps(path):
    """{(a, b): fF} for every capacitor line, both orders."""
    pairs = defaultdict(float)
    with open(path) as f:
        for line in f:
            t = line.split()
            if not t or t[0][0] not in "Cc" or t[0].startswith("*"):
                continue
            if len(t) < 4:
                raise ValueError("capacitor line too short: %r" % line)
            v = value_ff(t[3])
            pairs[(t[1], t[2])] += v
            pairs[(t[2], t[1])] += v
    return pairs


def net_total(pairs, net):
    """(total fF, [(partner, fF)] largest first) of one net; raises if no capacitor touches it."""
    parts = sorted(((b, v) for (a, b), v in pairs.items() if a == net), key=lambda p: -p[1])
    if not parts:
        raise KeyError("no capacitor touches net %s" % net)
    return sum(v for _, v in parts), parts


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("netlist")
    ap.add_argument("nets", nargs="+")
    ap.add_argument("--top", type=int, default=0)
    a = ap.parse_args(argv)
    pairs = read_caps(a.netlist)
    for n in a.nets:
        tot, parts = net_total(pairs, n)
        extra = "" if not a.top else "  " + ", ".join("%s %.1f" % p for p in parts[:a.top])
        print("%s %.1f fF%s" % (n, tot, extra))


if __name__ == "__main__":
    sys.exit(main())
