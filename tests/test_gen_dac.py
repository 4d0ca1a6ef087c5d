"""circuits/mdll_dac.sp is scripts/gen_dac.py's output, and its decoder selects exactly the code's tap: the netlist's
predecoders, deglitch lines and tap NANDs evaluated as logic for every code (a swapped bit, polarity or tap fails)."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import gen_dac  # noqa: E402


def test_the_committed_netlist_is_the_generators():
    assert (ROOT / "circuits/mdll_dac.sp").read_text() == gen_dac.text()


def lines_of(text, prefix):
    return [line.split() for line in text.splitlines() if line.startswith(prefix)]


def selected_taps(text, code):
    level = {f"DT{i}": (code >> i) & 1 for i in range(5)} | {f"DB{i}": 1 - ((code >> i) & 1) for i in range(5)}
    nets = {}
    for words in lines_of(text, "xpd") + lines_of(text, "xqd"):
        inputs, out = words[1:-4], words[-4]
        nets[out] = 0 if all(level[x] for x in inputs) else 1          # NAND
    for words in lines_of(text, "xpg") + lines_of(text, "xqg"):
        nets[words[2]] = 1 - nets[words[1]]                           # the deglitched line, settled
    taps = []
    for words in lines_of(text, "xsn"):
        a, b, selb = words[1], words[2], words[3]
        if nets[a] and nets[b]:                                       # NAND low: the tap's gate on
            j = int(selb[len("SELB"):])
            gate = next(w for w in lines_of(text, f"xt{j} ") if w[0] == f"xt{j}")
            assert gate[3:5] == [f"SEL{j}", selb]
            taps.append(gate[1])
    return taps


def test_every_code_selects_its_own_tap_alone():
    text = gen_dac.text()
    for code in range(32):
        assert selected_taps(text, code) == [f"S{34 + code}"], code


def test_a_swapped_bit_is_caught():
    text = gen_dac.text().replace("xpd1 DB1 DT0 PB1", "xpd1 DT1 DT0 PB1")
    assert any(selected_taps(text, code) != [f"S{34 + code}"] for code in range(32))


def test_the_deglitch_turns_on_late_and_off_early():
    # Y = NOR(XB, XB through two inverters): Y rises only when XB and its delayed copy are both low
    text = gen_dac.text()
    body = text[text.index(".subckt mdll_dac_glitch"):text.index(".ends mdll_dac_glitch")]
    assert re.search(r"^xd1 XB XD1 VDD VSS mdll_dac_invl$", body, re.M)
    assert re.search(r"^xd2 XD1 XD2 VDD VSS mdll_dac_invl$", body, re.M)
    assert re.search(r"^xo XB XD2 Y VDD VSS mdll_dac_nor2$", body, re.M)
