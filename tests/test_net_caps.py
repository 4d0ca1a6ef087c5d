import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import net_caps  # noqa: E402

CASE = os.path.join(os.path.dirname(__file__), "cases", "net_caps_case.spice")


def test_known_totals():
    pairs = net_caps.read_caps(CASE)
    tot, parts = net_caps.net_total(pairs, "n1")
    assert tot == pytest.approx(4.0)
    assert parts[0] == ("VSS", pytest.approx(2.5))
    tot2, _ = net_caps.net_total(pairs, "n2")
    assert tot2 == pytest.approx(2.5)


def test_units():
    assert net_caps.value_ff("3.2e-15") == pytest.approx(3.2)
    assert net_caps.value_ff("0.0032p") == pytest.approx(3.2)
    assert net_caps.value_ff("3200a") == pytest.approx(3.2)


def test_missing_net_raises():
    with pytest.raises(KeyError):
        net_caps.net_total(net_caps.read_caps(CASE), "RING")


def test_garbled_value_raises(tmp_path):
    p = tmp_path / "bad.spice"
    p.write_text("C0 a b 3.2x?\n")
    with pytest.raises(ValueError):
        net_caps.read_caps(str(p))


def test_missing_file_raises():
    with pytest.raises(OSError):
        net_caps.read_caps("tests/cases/no_such_netlist.spice")
