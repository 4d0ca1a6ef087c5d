"""Writes circuits/mdll_dac.sp (the DAC's netlist: string, a two-level serpentine switch matrix with its decoder,
two-pole RC filter). The header text and every size are here; run `python3 scripts/gen_dac.py` after an edit and
commit both files.
"""

from __future__ import annotations

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "circuits" / "mdll_dac.sp"

UNITS = 65                  # string units; tap j (j = 0..31) sits 34 + j units above VSS
TAP0 = 34
RES_UNIT = "w=5.73 l=1.77"
C1_SIDE = 19.0              # cap_mim_m3_1 side at F (um): about 0.74 pF (the header gives the reasons)
C2_SIDE = 15.5              # cap_mim_m3_1 side at VCTRL (um): about 0.49 pF
RF = "w=1 l=40"             # res_high_po, about 14 kOhm

HEADER = Path(__file__).with_name("gen_dac_header.txt")


def fet(name, d, g, s, b, kind, w, l):
    ad = w * 0.29
    return (f"{name} {d} {g} {s} {b} sky130_fd_pr__{kind}fet_01v8 w={w:g} l={l:g} ad={ad:.4g} as={ad:.4g} "
            f"pd={2 * w + 0.58:.4g} ps={2 * w + 0.58:.4g}")


def tgate(name, about, wn, wp):
    """A transmission gate A-B, on when C=1 (CB=0): nfet wn / pfet wp, l=0.15."""
    return [f".subckt {name} A B C CB VDD VSS", f"* {about}",
            fet("xn", "A", "C", "B", "VSS", "n", wn, 0.15), fet("xp", "A", "CB", "B", "VDD", "p", wp, 0.15),
            f".ends {name}"]


def inverter(name, about, wn, wp, l=0.15):
    """An inverter A -> Y: nfet wn / pfet wp at length l."""
    return [f".subckt {name} A Y VDD VSS", f"* {about}",
            fet("xn", "Y", "A", "VSS", "VSS", "n", wn, l), fet("xp", "Y", "A", "VDD", "VDD", "p", wp, l),
            f".ends {name}"]


def cells():
    out = []
    out += tgate("mdll_dac_tg", "tap (column) transmission gate nfet w=1 / pfet w=2 l=0.15, on when C=1 (CB=0)", 1, 2)
    out += inverter("mdll_dac_inv", "inverter nfet w=2 / pfet w=4 l=0.15 (the enable and code inputs)", 2, 4)
    out += tgate("mdll_dac_tgr", "row transmission gate nfet w=3 / pfet w=6 l=0.15, on when C=1 (CB=0): a group node "
                 "to TOUT", 3, 6)
    out += tgate("mdll_dac_tgs", "small transmission gate nfet w=0.84 / pfet w=1.68 (the column code's exclusive-or)",
                 0.84, 1.68)
    out += inverter("mdll_dac_invf", "small inverter nfet w=0.42 / pfet w=0.84 l=0.15 (ahead of a row complement's "
                    "driver)", 0.42, 0.84)
    out += inverter("mdll_dac_invq", "row line driver, slow both ways: nfet w=0.42 / pfet w=0.84 l=0.6 into one row "
                    "gate (some 0.4 ns edges)", 0.42, 0.84, 0.6)
    out += [".subckt mdll_dac_nand2 A B Y VDD VSS", "* NAND2 nfet w=0.84 (series) / pfet w=0.84 l=0.15",
            fet("xn1", "Y", "A", "m", "VSS", "n", 0.84, 0.15), fet("xn2", "m", "B", "VSS", "VSS", "n", 0.84, 0.15),
            fet("xp1", "Y", "A", "VDD", "VDD", "p", 0.84, 0.15), fet("xp2", "Y", "B", "VDD", "VDD", "p", 0.84, 0.15),
            ".ends mdll_dac_nand2"]
    out += [".subckt mdll_dac_nand3 A B C Y VDD VSS", "* NAND3 nfet w=1.26 (series) / pfet w=0.84 l=0.15",
            fet("xn1", "Y", "A", "m1", "VSS", "n", 1.26, 0.15), fet("xn2", "m1", "B", "m2", "VSS", "n", 1.26, 0.15),
            fet("xn3", "m2", "C", "VSS", "VSS", "n", 1.26, 0.15),
            fet("xp1", "Y", "A", "VDD", "VDD", "p", 0.84, 0.15), fet("xp2", "Y", "B", "VDD", "VDD", "p", 0.84, 0.15),
            fet("xp3", "Y", "C", "VDD", "VDD", "p", 0.84, 0.15), ".ends mdll_dac_nand3"]
    return out


def body():
    out = [".subckt mdll_dac VDD VSS EN D0 D1 D2 D3 D4 VBP VCTRL",
           "* enable buffering: ENB = not EN, ENX = EN buffered",
           "xie EN ENB VDD VSS mdll_dac_inv", "xie2 ENB ENX VDD VSS mdll_dac_inv",
           "* RC-delayed enable for the isolation gate",
           "xrd ENX ND VSS sky130_fd_pr__res_high_po w=0.35 l=200",
           "xcd ND VSS sky130_fd_pr__cap_mim_m3_1 w=27 l=27",
           "* ND is emptied at once when EN falls (nfet gate ENB), so the isolation delay after a wake always starts "
           "from 0 V",
           "* (a short standby once left ND high: the gate closed before the bias was back and VCTRL collapsed on wake,",
           "* docs/failures/dac-wake-hold-lost.md)",
           fet("xndd", "ND", "ENB", "VSS", "VSS", "n", 1, 0.15),
           "* ISOB = NAND(ENX, ND); ISO = not ISOB",
           fet("xna1", "ISOB", "ENX", "NA", "VSS", "n", 1, 0.15), fet("xna2", "NA", "ND", "VSS", "VSS", "n", 1, 0.15),
           fet("xnp1", "ISOB", "ENX", "VDD", "VDD", "p", 1, 0.15), fet("xnp2", "ISOB", "ND", "VDD", "VDD", "p", 1, 0.15),
           "xiso ISOB ISO VDD VSS mdll_dac_inv",
           "* string current: series switch and 10 x unit pfet mirror of VBP",
           "xmsw NS ENB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 m=6 ad=2.32 as=2.32 pd=16.58 ps=16.58",
           f"xmcs S{UNITS} VBP NS VDD sky130_fd_pr__pfet_01v8 w=4 l=1 m=10 ad=1.16 as=1.16 pd=8.58 ps=8.58",
           f"* resistor string: {UNITS} units, node Sk at k units above VSS; tap j = S({TAP0}+j)"]
    for k in range(1, UNITS + 1):
        low = "VSS" if k == 1 else f"S{k - 1}"
        out.append(f"xs{k} {low} S{k} VSS sky130_fd_pr__res_high_po {RES_UNIT}")
    out.append("* code inputs: DBi = not Di, DTi = Di buffered")
    for i in range(5):
        out += [f"xdb{i} D{i} DB{i} VDD VSS mdll_dac_inv", f"xdt{i} DB{i} DT{i} VDD VSS mdll_dac_inv"]
    out.append("* serpentine column code: odd groups run their taps downwards, so that the column stays put at every "
               "group boundary")
    out.append("* XC_i = D_i xor D2 (i = 0, 1) and its complement XCB_i, from pass gates on D2 (D2 = 0 passes DT_i)")
    for i in range(2):
        out += [f"xxa{i} DT{i} XC{i} DB2 DT2 VDD VSS mdll_dac_tgs",
                f"xxb{i} DB{i} XC{i} DT2 DB2 VDD VSS mdll_dac_tgs",
                f"xxc{i} DB{i} XCB{i} DB2 DT2 VDD VSS mdll_dac_tgs",
                f"xxd{i} DT{i} XCB{i} DT2 DB2 VDD VSS mdll_dac_tgs"]
    out.append("* predecode, active low: PB_c = NAND(XC1 XC0 = c), QB_b = NAND(D4 D3 D2 = b); each line driven by a "
               "slow-rise inverter (P_c, Q_b: on slowly, off at once) and its complement (PN_c, QN_b)")
    for c in range(4):
        x0 = "XC0" if c & 1 else "XCB0"
        x1 = "XC1" if c & 2 else "XCB1"
        out += [f"xpd{c} {x1} {x0} PB{c} VDD VSS mdll_dac_nand2", f"xpl{c} PB{c} P{c} VDD VSS mdll_dac_inv",
                f"xpn{c} P{c} PN{c} VDD VSS mdll_dac_inv"]
    for b in range(8):
        x2 = "DT2" if b & 1 else "DB2"
        x3 = "DT3" if b & 2 else "DB3"
        x4 = "DT4" if b & 4 else "DB4"
        out += [f"xqd{b} {x4} {x3} {x2} QB{b} VDD VSS mdll_dac_nand3", f"xql{b} QB{b} Q{b} VDD VSS mdll_dac_invq",
                f"xqf{b} QB{b} QF{b} VDD VSS mdll_dac_invf", f"xqn{b} QF{b} QN{b} VDD VSS mdll_dac_invq"]
    out.append("* tap j = 4b + a: a column switch from tap j to its group node G_b on column c = a (b even) or 3 - a "
               "(b odd), and a row switch from each group node to TOUT on Q_b")
    for j in range(32):
        a, b = j & 3, j >> 2
        c = a if b % 2 == 0 else 3 - a
        out.append(f"xt{j} S{TAP0 + j} G{b} P{c} PN{c} VDD VSS mdll_dac_tg")
    for b in range(8):
        out.append(f"xg{b} G{b} TOUT Q{b} QN{b} VDD VSS mdll_dac_tgr")
    out += ["* isolation gate (same size as a tap switch), first capacitor, filter resistor, second capacitor",
            fet("xisn", "TOUT", "ISO", "F", "VSS", "n", 3, 0.15), fet("xisp", "TOUT", "ISOB", "F", "VDD", "p", 6, 0.15),
            f"xcf1 F VSS sky130_fd_pr__cap_mim_m3_1 w={C1_SIDE:g} l={C1_SIDE:g}",
            f"xrf F VCTRL VSS sky130_fd_pr__res_high_po {RF}",
            f"xcf VCTRL VSS sky130_fd_pr__cap_mim_m3_1 w={C2_SIDE:g} l={C2_SIDE:g}",
            "* estimated wire loads"]
    for net, c in (("ENB", 2), ("ENX", 1), ("ND", 2), ("NA", 1), ("ISOB", 2), ("ISO", 2), ("NS", 2), ("F", 2),
                   ("TOUT", 8), ("VCTRL", 3)):
        out.append(f"cw_{net.lower()} {net} VSS {c}f")
    for k in range(1, UNITS + 1):
        out.append(f"cw_s{k} S{k} VSS 1f")
    for i in range(5):
        out += [f"cw_db{i} DB{i} VSS 3f", f"cw_dt{i} DT{i} VSS 3f"]
    for i in range(2):
        out += [f"cw_xc{i} XC{i} VSS 2f", f"cw_xcb{i} XCB{i} VSS 2f"]
    for c in range(4):
        out += [f"cw_pb{c} PB{c} VSS 1f", f"cw_p{c} P{c} VSS 6f", f"cw_pn{c} PN{c} VSS 6f"]
    for b in range(8):
        out += [f"cw_qb{b} QB{b} VSS 1f", f"cw_qf{b} QF{b} VSS 1f", f"cw_q{b} Q{b} VSS 3f", f"cw_qn{b} QN{b} VSS 3f",
                f"cw_g{b} G{b} VSS 3f"]
    out.append(".ends mdll_dac")
    return out


def text():
    header = HEADER.read_text().rstrip("\n").splitlines()
    bad = [line for line in header if not line.startswith("*")]
    if bad:
        raise SystemExit(f"{HEADER}: a header line that is not a comment: {bad[0]!r}")
    return "\n".join(header + [""] + cells() + body()) + "\n"


def main():
    OUT.write_text(text())
    print(f"wrote {OUT}")


if __name__ == "__main__":
    sys.exit(main())
