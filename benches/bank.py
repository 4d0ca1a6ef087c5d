"""Band-bank bench: the switched capacitance of each bit of the ring's band bank, against its binary weight.

The ring's band bank (circuits/mdll_band.sp) is a five-bit binary bank of switched MIM units on two of the
ring's nodes (NA, NB): bit i switches 2^i units out of each node. The bands continue one another (the band
bench's overlap row) only while each bit removes twice the capacitance of the bit below it; a bit drawn with
the wrong number of units breaks the bank's ladder long before the band bench's 32 bands show it. This bench
measures that ladder directly, in a few seconds. The netlist it is given sets the deck (mdllbench.ring_flat):

The drawn bank (every run of signoff/mdll.toml and signoff/ring.toml, whose mdll_ring is the drawn ring's flat
extraction): the bank is drawn inside mdll_ring and extracted flat with it, so it is measured through the ring's
own nodes n1 (the bank's NA) and n2 (NB), with the whole ring: EN = 0 (standby: the generator off, so that no
stage drives n1 or n2 against the probes), RUN = 0, SEL = 0, REF high, its bias and control from copies of
mdll_bias and mdll_dac (code 16) connected as in the core, the bit inputs B0..B4 driven by DC sources through
1 kOhm (static levels: the bank's own bit inverters drive its switches), n1 and n2 each held at VDD / 2 (the
ring nodes' mid-swing) by a DC source with an AC amplitude of 1 V, the mux's latches released as in the stopped
ring by a .nodeset (RELEASED), the run latch's level read at each code's operating point (the bench fails if it is
set there). The ring's own share of each node is then the same at every code, so it drops out of every weight and
stays in the residual; unit_ff includes the switched-out bottom plate's wiring, which the drawn bank adds to each
bit.

The schematic's bank alone (signoff sim ... --schematic, whose mdll_ring is the schematic's hierarchy): mdll_band
at this corner, the same bit levels, NA and NB held and probed as above.

For the band codes 0 (every unit in), 2^i (bit i out alone, i = 0..4) and 31 (every unit out), an AC analysis at
F_AC (1 GHz, the ring's frequency) gives each node's capacitance C = -Im(I) / (2 pi f), I the current into the
node from its source (the kit's MIM, the switch's channel and junctions, the wires). Figures (each node, the worst
of the two printed):
  unit_ff           C(0) - C(1): the capacitance bit 0 removes (one unit less its switched-out residual)
  weight_bI         (C(0) - C(2^I)) / unit: bit I's weight in units, I = 1..4 (2^I by design)
  weight_err_pct    the largest |weight_bI / 2^I - 1| over the bits and both nodes, in %
  residual_ff       C(31): the fastest band's residual load on the node
The bench fails when weight_err_pct exceeds WEIGHT_ERR_MAX_PCT (the design's bound: the units sized for their
bottom-plate load and the switches scaled with them give binary weights to within some 7 % at tt, drawn and
schematic alike (circuits/mdll_band.sp, docs/bands.md); the band bench's least overlap is some 6 % against the
specification's 5 %, so a bit 10 % off its weight already eats most of that margin) and prints "band bank weights
off their binary values", with the bit and its weight.
Run: signoff sim signoff/mdll.toml bank --corner tt (the drawn bank; signoff/ring.toml's bench bank is the same),
signoff sim signoff/mdll.toml bank --corner tt --schematic (the schematic's bank alone)
"""

from __future__ import annotations

import math
import re
import sys
from pathlib import Path

import mdllbench as mb
from mdllbench import measure

F_AC = 1e9                  # the ring's frequency: the capacitance the ring sees
BITS = 5
CODES = (0, 1, 2, 4, 8, 16, 31)
NODES = ("na", "nb")
WEIGHT_ERR_MAX_PCT = 10.0   # the largest error of a bit's weight against 2^i that the design allows
MISSED = "band bank weights off their binary values"


def deck(corner):
    """The schematic's bank alone: DC bit levels through 1 kOhm, NA and NB at VDD / 2 with an AC amplitude of 1 V."""
    vdd = corner.vdd
    lines = [f"* band-bank bench at {corner.name}, {vdd} V, {corner.temp} C",
             f".include {corner.header}", f".include {corner.netlist}", ".option method=trap klu",
             f"vdd vdd 0 {vdd}"]
    for bit in range(BITS):
        lines += [f"vb{bit} sb{bit} 0 dc 0", f"rb{bit} sb{bit} b{bit} 1k"]
    lines += [f"vna na 0 dc {vdd / 2:g} ac 1", f"vnb nb 0 dc {vdd / 2:g} ac 1",
              "xbank vdd 0 b0 b1 b2 b3 b4 na nb mdll_band"]
    return lines + control_lines(vdd)


# The mux's latches released, as in the stopped ring (mdllbench.MUX_STOPPED, stopped_state's levels, in units of VDD), held by a
# .nodeset at every code's operating point. outb is left out: it follows n1, which the probe holds at VDD / 2, and
# sits at about 1.3 V there, high enough that the run latch (runeb = NOT(outb rune + RUN)) keeps either state: in a
# deck without the nodeset the solver found it set at one code of the run at ss 125 C (rune high, the feedback
# stack on n1: some 35 fF more on n1 at that code alone).
RELEASED = {name: level for name, level in mb.MUX_STOPPED.items() if name != "outb"}


def released_nodeset(vdd, flat):
    """The .nodeset of RELEASED inside the deck's ring (xring), the mux's nets named as the netlist names them."""
    return ".nodeset " + " ".join(f"v(xring.{mb.mux_net(name, flat)})={level * vdd:g}"
                                  for name, level in RELEASED.items())


def drawn_deck(corner, flat=True):
    """The drawn ring (the extracted mdll_ring, flat) with the bank's nodes n1 and n2 probed, as the module's
    docstring; flat=False names the mux's nets as the schematic's hierarchy does."""
    vdd = corner.vdd
    lines = [f"* drawn band-bank bench at {corner.name}, {vdd} V, {corner.temp} C",
             f".include {corner.header}", f".include {corner.netlist}", f".include {mb.STDCELLS}",
             f".include {mb.ROOT / 'circuits/mdll_bias.sp'}", f".include {mb.ROOT / 'circuits/mdll_dac.sp'}",
             ".option method=trap klu", f"vdd vdd 0 {vdd}"]
    for bit in range(BITS):
        lines += [f"vb{bit} sb{bit} 0 dc 0", f"rb{bit} sb{bit} b{bit} 1k"]
    # EN low (standby: the generator off, so no stage drives n1 or n2 against the probes), RUN and SEL low, REF
    # high, the DAC at code 16 (D4 high), through kit cells
    lines += [f"vhi shi 0 {vdd}", "vlo slo 0 0",
              "xen slo 0 0 vdd vdd en sky130_fd_sc_hd__buf_2", "xref shi 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2",
              "xrun slo 0 0 vdd vdd run sky130_fd_sc_hd__buf_2", "xsel slo 0 0 vdd vdd sel sky130_fd_sc_hd__buf_2",
              "xdh shi 0 0 vdd vdd dh sky130_fd_sc_hd__buf_2", "xdl slo 0 0 vdd vdd dl sky130_fd_sc_hd__buf_2",
              "xbias vdd 0 en vbn vbp mdll_bias", "xdac vdd 0 en dl dl dl dl dh vbp vctrl mdll_dac",
              "xring vdd 0 ref sel run en vctrl vbn vbp b0 b1 b2 b3 b4 ring mdll_ring",
              f"vna xring.n1 0 dc {vdd / 2:g} ac 1", f"vnb xring.n2 0 dc {vdd / 2:g} ac 1",
              released_nodeset(vdd, flat)]
    return lines + control_lines(vdd, latch=f"xring.{mb.mux_net('rune', flat)}")


SUBCKT = r"^\.subckt\s+{}\s"


def deck_for(corner):
    """(deck lines, what it measures, drawn) for the corner's netlist: the drawn ring's flat extraction gives the
    drawn deck, the schematic's hierarchy (which must hold mdll_band) the bank alone; a netlist with no mdll_ring
    fails."""
    if mb.ring_flat(corner.netlist):
        return drawn_deck(corner), "the drawn bank: the extracted mdll_ring's nodes n1 (NA) and n2 (NB)", True
    if not re.search(SUBCKT.format("mdll_band"), Path(corner.netlist).read_text(), re.M | re.I):
        raise mb.BenchError(f"{corner.netlist} holds the schematic's mdll_ring but no mdll_band")
    return deck(corner), "the schematic's bank alone: mdll_band's NA and NB", False


def control_lines(vdd, latch=None):
    """The AC runs at every code of CODES, each node's capacitance echoed as 'cap NODE CODE = VALUE'; with latch
    (the drawn deck's run-latch net), an operating point first at each code, its level echoed as
    'latch CODE = VALUE' (read_released)."""
    control = [".control", "set num_threads=1", "option numdgt=9"]
    for code in CODES:
        for bit in range(BITS):
            control.append(f"alter vb{bit} dc = {vdd if (code >> bit) & 1 else 0}")
        if latch:
            control += ["op", f"echo latch {code} = $&v({latch})", "destroy all"]
        control.append(f"ac lin 1 {F_AC:g} {F_AC:g}")
        for node in NODES:
            control += [f"let c_{node}_{code} = -imag(i(v{node})) / (2 * pi * {F_AC:g})",
                        f"echo cap {node} {code} = $&c_{node}_{code}"]
        control.append("destroy all")
    return control + ["quit", ".endc"]


CAP_LINE = re.compile(r"^cap (na|nb) (\d+) = (\S+)\s*$", re.MULTILINE)


def read_caps(text):
    """{(node, code): farads} from the deck's 'cap NODE CODE = VALUE' lines; every node and code of CODES
    must be there once, with a positive value."""
    caps = {}
    for node, code, value in CAP_LINE.findall(text):
        key = (node, int(code))
        if key in caps:
            raise mb.BenchError(f"the log gives the capacitance of {node} at code {code} twice")
        try:
            caps[key] = float(value)
        except ValueError:
            raise mb.BenchError(f"unreadable capacitance {value!r} of {node} at code {code}") from None
    missing = [f"{node} {code}" for node in NODES for code in CODES if (node, code) not in caps]
    if missing:
        raise mb.BenchError("the log lacks the capacitance of " + ", ".join(missing))
    bad = [f"{node} {code}" for (node, code), value in caps.items() if not (value > 0 and math.isfinite(value))]
    if bad:
        raise mb.BenchError("not a positive capacitance: " + ", ".join(bad))
    return caps


LATCH_LINE = re.compile(r"^latch (\d+) = (\S+)\s*$", re.MULTILINE)


def read_released(text, vdd):
    """The drawn deck's run latch at every code of CODES, from its 'latch CODE = VALUE' lines: each must be there
    once and below VDD / 2 (released, as RELEASED holds it); a latch found set fails the bench, since the feedback
    stack then loads n1 at that code alone."""
    levels = {}
    for code, value in LATCH_LINE.findall(text):
        if int(code) in levels:
            raise mb.BenchError(f"the log gives the run latch at code {code} twice")
        try:
            levels[int(code)] = float(value)
        except ValueError:
            raise mb.BenchError(f"unreadable run-latch level {value!r} at code {code}") from None
    missing = [str(code) for code in CODES if code not in levels]
    if missing:
        raise mb.BenchError("the log lacks the run latch's level at code " + ", ".join(missing))
    stuck = [f"{code} ({level:.3g} V)" for code, level in sorted(levels.items()) if not level < vdd / 2]
    if stuck:
        raise mb.BenchError("the mux's run latch is set (rune high) at code " + ", ".join(stuck)
                            + ": n1 is not the stopped ring's there")
    return levels


def weights(caps, node):
    """(unit, {bit: weight in units}, residual) of one node: bit i's weight is C(0) - C(2^i) over C(0) - C(1)."""
    unit = caps[node, 0] - caps[node, 1]
    if not unit > 0:
        raise mb.BenchError(f"bit 0 removes no capacitance from {node} ({unit * 1e15:.3f} fF)")
    return unit, {bit: (caps[node, 0] - caps[node, 1 << bit]) / unit for bit in range(1, BITS)}, caps[node, 31]


def weight_errors(caps):
    """{(node, bit): |weight / 2^bit - 1| in %} over both nodes and bits 1..4."""
    errors = {}
    for node in NODES:
        _, bit_weights, _ = weights(caps, node)
        for bit, weight in bit_weights.items():
            errors[node, bit] = abs(weight / (1 << bit) - 1) * 100
    return errors


def main(argv):
    if argv[1:]:
        raise mb.BenchError(f"unknown arguments {argv[1:]} (none taken: the netlist sets the deck)")
    corner = mb.Corner.from_environment()
    lines, what, drawn = deck_for(corner)
    print(f"measured: {what}", flush=True)
    text = mb.run_ngspice(lines, corner.folder, "bank", minutes=10)
    if drawn:
        read_released(text, corner.vdd)
    caps = read_caps(text)
    for node in NODES:
        unit, bit_weights, residual = weights(caps, node)
        print(f"{node}: C(code 0) {caps[node, 0] * 1e15:.2f} fF, unit {unit * 1e15:.3f} fF, weights "
              + ", ".join(f"bit {bit} {weight:.3f}" for bit, weight in bit_weights.items())
              + f", residual (code 31) {residual * 1e15:.2f} fF")
    units = [weights(caps, node)[0] for node in NODES]
    mb.emit("unit_ff", min(units) * 1e15, "the capacitance bit 0 removes, the smaller of NA and NB")
    for bit in range(1, BITS):
        worst = max(NODES, key=lambda node: abs(weights(caps, node)[1][bit] / (1 << bit) - 1))
        mb.emit(f"weight_b{bit}", weights(caps, worst)[1][bit], f"units, node {worst} (the one further from {1 << bit})")
    mb.emit("residual_ff", max(caps[node, 31] for node in NODES) * 1e15, "every unit switched out, the larger node")
    errors = weight_errors(caps)
    (node, bit), worst = max(errors.items(), key=lambda item: item[1])
    mb.emit("weight_err_pct", worst, f"bit {bit}, node {node}")
    if worst > WEIGHT_ERR_MAX_PCT:
        weight = weights(caps, node)[1][bit]
        raise mb.BenchError(f"{MISSED}: bit {bit} on {node} weighs {weight:.2f} units against {1 << bit} "
                            f"({worst:.1f} % off, more than {WEIGHT_ERR_MAX_PCT:g} %)")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (mb.BenchError, measure.MeasureError) as error:
        print(f"bank bench failed: {error}", flush=True)
        sys.exit(1)
