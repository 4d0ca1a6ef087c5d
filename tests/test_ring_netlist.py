"""mdllbench.ring_flat and mux_net: the drawn ring's flat extraction against the schematic's hierarchy."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import mdllbench as mb  # noqa: E402

FLAT = """* extracted
.subckt mdll_ring VDD VSS REF SEL RUN EN VCTRL VBN VBP B0 B1 B2 B3 B4 RING
X0 n1 xmux_sm VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
"""
HIER = """* schematic
.subckt mdll_mux VDD VSS REF FB SEL RUN VCN VCP OUT
.ends mdll_mux
.SUBCKT mdll_ring VDD VSS REF SEL RUN EN VCTRL VBN VBP B0 B1 B2 B3 B4 RING
xmux VDD VSS REF RING SEL RUN VCN VCP n1 mdll_mux
.ends mdll_ring
"""


def test_flat_and_hierarchical(tmp_path):
    flat, hier = tmp_path / "flat.sp", tmp_path / "hier.sp"
    flat.write_text(FLAT)
    hier.write_text(HIER)
    assert mb.ring_flat(flat) is True
    assert mb.ring_flat(hier) is False
    assert mb.mux_net("sm", True) == "xmux_sm"
    assert mb.mux_net("sm", False) == "xmux.sm"


def test_no_ring_fails(tmp_path):
    other = tmp_path / "other.sp"
    other.write_text(".subckt mdll_dac VDD VSS\n.ends\n")
    with pytest.raises(mb.BenchError):
        mb.ring_flat(other)
    with pytest.raises(FileNotFoundError):
        mb.ring_flat(tmp_path / "missing.sp")


def test_stopped_state_names():
    flat = mb.stopped_state(1.8, True)
    hier = mb.stopped_state(1.8, False)
    assert "v(xcore.xring.xmux_sm)=0" in flat and "xmux." not in flat
    assert "v(xcore.xring.xmux.sm)=0" in hier and "xmux_" not in hier
    # the ring's own nodes are the same in both: n1 high, n2 low, RING high
    for text in (flat, hier):
        assert "v(xcore.xring.n1)=1.8" in text and "v(xcore.xring.n2)=0" in text and "v(xcore.ring)=1.8" in text
