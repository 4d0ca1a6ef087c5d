"""Writes this folder's synthetic loop record (loop.txt) and deck (loop.sp, only the lines that
scripts/loop_trace.py reads), the known-answer case of tests/test_loop_trace.py. Generated files: rerun
`python3 tests/cases/loop_trace/make_case.py` after a change here.

N = 8 (nominal output period 1.25 ns), VDD 1.8 V, REF rising at 5, 15, 25 and 35 ns. In reference cycle k the
ring's rising edge in the SEL window lies OFFSET[k] from the REF edge (negative: the ring early), the output
(CKOUT) follows the ring 0.1 ns later, the injected output period is INJECTED[k], the next six 1.26 ns, and
the seventh fills up to the next window's edge. The DAC code changes 1 ns after each REF edge to CODE[k];
VCTRL ramps 10 mV a ns from 0.7 V. The standby request rises at 36 ns. The phase probe's record (probe.txt)
has REF rising at 5, 15, ..., 55 ns and the core's buffered REF (refi) REFI_DELAY later: the derived EARLY reads
the ring then, so a ring edge OFFSET after the REF edge reads early (1) when OFFSET < REFI_DELAY. Every edge is a step between two
points 5 ps either side of it, so its interpolated crossing is exact.
"""

from pathlib import Path

VDD = 1.8
REFS = [5e-9, 15e-9, 25e-9, 35e-9]
OFFSET = [-0.2e-9, 0.3e-9, -0.1e-9]
INJECTED = [1.27e-9, 1.29e-9, 1.23e-9]
FREE = 1.26e-9
CODE = [15, 16, 12]
STBY = 36e-9
STOP = 40e-9
PRESET = (21, 15)             # band, code
REFI_DELAY = 0.25e-9


def ring_rises():
    rises = []
    for k, t_ref in enumerate(REFS[:-1]):
        t0 = t_ref + OFFSET[k]
        rises += [t0, t0 + INJECTED[k]] + [t0 + INJECTED[k] + FREE * j for j in range(1, 7)]
    rises.append(REFS[-1] - 0.2e-9)
    return [round(t, 15) for t in rises]


def square(rises, t, half_of=None):
    """High from each rise for half of the period to the next rise (the last: 0.6 ns)."""
    level = 0.0
    for i, r in enumerate(rises):
        width = 0.5 * (rises[i + 1] - r) if i + 1 < len(rises) else 0.6e-9
        if r < t < r + width:
            level = VDD
    return level


def edges_of(rises):
    out = []
    for i, r in enumerate(rises):
        width = 0.5 * (rises[i + 1] - r) if i + 1 < len(rises) else 0.6e-9
        out += [r, r + width]
    return out


def main():
    here = Path(__file__).resolve().parent
    ring = ring_rises()
    out = [r + 0.1e-9 for r in ring]
    refs = REFS
    sel = [(t - 0.8e-9, t + 0.5e-9) for t in REFS[:-1]]
    code_times = [(t + 1e-9, c) for t, c in zip(REFS, CODE)]
    edges = edges_of(ring) + edges_of(out) + [t for t in refs] + [t + 5e-9 for t in refs]
    edges += [e for pair in sel for e in pair] + [t for t, _ in code_times] + [STBY]
    points = {round(k * 0.5e-9, 15) for k in range(int(STOP / 0.5e-9) + 1)}
    points = {p for p in points if all(abs(p - e) > 6e-12 for e in edges)}
    for e in edges:
        points |= {round(e - 5e-12, 15), round(e + 5e-12, 15)}
    points = sorted(p for p in points if 0 <= p <= STOP)

    def ref_level(t):
        return VDD if any(r < t < r + 5e-9 for r in refs) else 0.0

    def code_at(t):
        code = PRESET[1]
        for when, c in code_times:
            if t > when:
                code = c
        return code

    names = ["v(ref)", "v(xcore.ring)", "v(xcore.sel)", "v(ckout)", "v(xcore.vctrl)", "v(stby)",
             "v(d0)", "v(d1)", "v(d2)", "v(d3)", "v(d4)"]
    lines = [" ".join(["time"] + names)]
    for t in points:
        code = code_at(t)
        values = [ref_level(t), square(ring, t), VDD if any(a < t < b for a, b in sel) else 0.0, square(out, t),
                  0.7 + 0.01 * t * 1e9, VDD if t > STBY else 0.0] + [VDD * ((code >> i) & 1) for i in range(5)]
        lines.append(" ".join([f"{t:.6e}"] + [f"{v:.6g}" for v in values]))
    (here / "loop.txt").write_text("\n".join(lines) + "\n")
    probe_refs = [5e-9 + 10e-9 * k for k in range(6)]
    probe_edges = sorted(probe_refs + [t + REFI_DELAY for t in probe_refs] + [t + 5e-9 for t in probe_refs]
                         + [t + 5e-9 + REFI_DELAY for t in probe_refs])
    probe_points = sorted({p for e in probe_edges for p in (round(e - 5e-12, 15), round(e + 5e-12, 15))} | {0.0})
    probe = ["time v(ref) v(xcore.refi)"]
    for t in probe_points:
        ref = VDD if any(r < t < r + 5e-9 for r in probe_refs) else 0.0
        refi = VDD if any(r + REFI_DELAY < t < r + 5e-9 + REFI_DELAY for r in probe_refs) else 0.0
        probe.append(f"{t:.6e} {ref:.6g} {refi:.6g}")
    (here / "probe.txt").write_text("\n".join(probe) + "\n")
    band, code = PRESET
    deck = ["* synthetic loop deck: only the lines scripts/loop_trace.py reads (tests/cases/loop_trace/make_case.py)",
            f"vip vdd 0 {VDD}", "v_nsel0 nsel0 0 0", "v_nsel1 nsel1 0 0", "v_manual manual 0 1.8"]
    deck += [f"v_pb{i} pb{i} 0 {VDD if (band >> i) & 1 else 0}" for i in range(5)]
    deck += [f"v_pc{i} pc{i} 0 {VDD if (code >> i) & 1 else 0}" for i in range(5)]
    (here / "loop.sp").write_text("\n".join(deck) + "\n")


if __name__ == "__main__":
    main()
