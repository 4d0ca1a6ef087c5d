"""circuits/mdll_dac.sp is scripts/gen_dac.py's output, and its switch matrix selects exactly the code's tap: the
netlist's pass-gate exclusive-or, predecoders, line inverters and the two levels of gates evaluated as logic for every
code (a swapped bit, polarity, tap or a column order that is not serpentine fails)."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import gen_dac  # noqa: E402

INVERTERS = ("mdll_dac_inv", "mdll_dac_invq", "mdll_dac_invf")
GATES = ("mdll_dac_tg", "mdll_dac_tgr")


def instances(text):
    body = text[text.index(".subckt mdll_dac VDD"):]
    return [line.split() for line in body.splitlines() if line.startswith("x")]


def evaluate(text, code):
    """Every logic net's level at this code (settled), from the bit buffers on."""
    nets = {f"DT{i}": (code >> i) & 1 for i in range(5)} | {f"DB{i}": 1 - ((code >> i) & 1) for i in range(5)}
    rows = instances(text)
    for words in rows:                      # pass gates first: XC, XCB from DT/DB under D2
        if words[-1] == "mdll_dac_tgs":
            a, b, c, cb = words[1:5]
            assert nets[c] == 1 - nets[cb], words
            if nets[c]:
                assert b not in nets, f"{b} driven twice"
                nets[b] = nets[a]
    for _ in range(3):                      # NANDs and inverters, in as many passes as the chain is deep
        for words in rows:
            kind = words[-1]
            if kind in ("mdll_dac_nand2", "mdll_dac_nand3"):
                inputs, out = words[1:-4], words[-4]
                if all(x in nets for x in inputs):
                    nets[out] = 0 if all(nets[x] for x in inputs) else 1
            elif kind in INVERTERS and words[1] in nets:
                nets[words[2]] = 1 - nets[words[1]]
    return nets


def selected_taps(text, code):
    nets = evaluate(text, code)
    edges = []
    for words in instances(text):
        if words[-1] in GATES:
            a, b, c, cb = words[1:5]
            assert nets[c] == 1 - nets[cb], (code, words)   # both halves of a gate on or both off
            if nets[c]:
                edges.append((a, b))
    reach, grew = {"TOUT"}, True
    while grew:
        grew = False
        for a, b in edges:
            for x, y in ((a, b), (b, a)):
                if y in reach and x not in reach:
                    reach.add(x)
                    grew = True
    return sorted(n for n in reach if n.startswith("S"))


def lines_on(text, code, prefix):
    nets = evaluate(text, code)
    return {n for n, v in nets.items() if v and n[0] == prefix and n[1:].isdigit()}


def test_the_committed_netlist_is_the_generators():
    assert (ROOT / "circuits/mdll_dac.sp").read_text() == gen_dac.text()


def test_every_code_selects_its_own_tap_alone():
    text = gen_dac.text()
    for code in range(32):
        assert selected_taps(text, code) == [f"S{34 + code}"], code


def test_every_step_changes_one_level_only():
    # serpentine: from code k to k + 1 either the column line stays (a group boundary) or the row line does
    text = gen_dac.text()
    for code in range(31):
        same_column = lines_on(text, code, "P") == lines_on(text, code + 1, "P")
        same_row = lines_on(text, code, "Q") == lines_on(text, code + 1, "Q")
        assert same_column != same_row, code
        assert same_column == (code % 4 == 3), code


def test_a_swapped_bit_is_caught():
    text = gen_dac.text().replace("xpd1 XCB1 XC0 PB1", "xpd1 XC1 XC0 PB1")
    assert text != gen_dac.text()
    assert any(selected_taps(text, code) != [f"S{34 + code}"] for code in range(32))


def test_a_plain_column_order_is_caught():
    # odd groups wired like even ones (no serpentine): the tap is wrong in every odd group
    text = gen_dac.text()
    plain = text.replace("xxb0 DB0 XC0 DT2 DB2", "xxb0 DT0 XC0 DT2 DB2").replace(
        "xxd0 DT0 XCB0 DT2 DB2", "xxd0 DB0 XCB0 DT2 DB2")
    assert plain != text
    assert any(selected_taps(plain, code) != [f"S{34 + code}"] for code in range(32))


def test_a_gate_with_its_lines_swapped_is_caught():
    text = gen_dac.text().replace("xg3 G3 TOUT Q3 QN3", "xg3 G3 TOUT QN3 Q3")
    assert text != gen_dac.text()
    failed = 0
    for code in range(32):
        try:
            ok = selected_taps(text, code) == [f"S{34 + code}"]
        except AssertionError:
            ok = False
        failed += not ok
    assert failed == 32
