"""The band-bank and DAC-filter benches' measurements (benches/bank.py, benches/dacfilter.py): known answers."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import bank  # noqa: E402
import dacfilter  # noqa: E402
import mdllbench as mb  # noqa: E402
from mdllbench import measure  # noqa: E402

UNIT = 5e-15
RESIDUAL = 20e-15


def log_of(caps):
    return "\n".join(f"cap {node} {code} = {value:.9e}" for (node, code), value in caps.items()) + "\n"


def binary_caps(bit4_units=16, node_b_bit2_units=4):
    """A bank whose units are UNIT each: code c switches the units of its set bits out."""
    caps = {}
    for node in bank.NODES:
        weights = {0: 1, 1: 2, 2: 4 if node == "na" else node_b_bit2_units, 3: 8, 4: bit4_units}
        total = sum(weights.values())
        for code in bank.CODES:
            out = sum(weights[bit] for bit in range(5) if (code >> bit) & 1)
            caps[node, code] = RESIDUAL + (total - out) * UNIT
    return caps


def test_binary_bank_reads_its_weights():
    caps = bank.read_caps(log_of(binary_caps()))
    unit, weights, residual = bank.weights(caps, "na")
    assert unit == pytest.approx(UNIT, rel=1e-6)
    assert weights == pytest.approx({1: 2, 2: 4, 3: 8, 4: 16}, rel=1e-6)
    assert residual == pytest.approx(RESIDUAL, rel=1e-6)
    assert max(bank.weight_errors(caps).values()) == pytest.approx(0, abs=1e-6)


def test_bit4_with_bit3s_weight_is_half_off():
    errors = bank.weight_errors(bank.read_caps(log_of(binary_caps(bit4_units=8))))
    (node, bit), worst = max(errors.items(), key=lambda item: item[1])
    assert bit == 4 and worst == pytest.approx(50, rel=1e-6)


def test_the_worse_node_is_found_either_way():
    # node nb's bit 2 at 5 units (25 % off) against na's exact 4: the error is nb's, whichever node is read first
    caps = bank.read_caps(log_of(binary_caps(node_b_bit2_units=5)))
    errors = bank.weight_errors(caps)
    assert max(errors, key=errors.get) == ("nb", 2)
    assert errors["nb", 2] == pytest.approx(25, rel=1e-6)
    assert errors["na", 2] == pytest.approx(0, abs=1e-6)


def test_missing_duplicate_or_garbled_capacitance_fails():
    caps = binary_caps()
    text = log_of(caps)
    with pytest.raises(mb.BenchError, match="lacks"):
        bank.read_caps(text.replace("cap nb 16 =", "cap nb 17 ="))
    with pytest.raises(mb.BenchError, match="twice"):
        bank.read_caps(text + "cap na 0 = 1e-13\n")
    with pytest.raises(mb.BenchError, match="unreadable"):
        bank.read_caps(text.replace(f"cap na 4 = {caps['na', 4]:.9e}", "cap na 4 = 1.2.3e-14"))
    with pytest.raises(mb.BenchError, match="positive"):
        bank.read_caps(text.replace(f"cap na 31 = {caps['na', 31]:.9e}", "cap na 31 = -2e-14"))
    with pytest.raises(mb.BenchError, match="lacks"):
        bank.read_caps("")


def test_the_filter_check_reads_its_step_with_the_models_fit():
    # benches/dacfilter.py reads VCTRL's step with model/fit.py first_order_step (tested with the model): the
    # bounds it holds the time constant and the ripple to
    assert dacfilter.TAU_MAX_NS == 120.0
    assert dacfilter.T_STOP - dacfilter.T_STEP > 6 * dacfilter.TAU_MAX_NS * 1e-9
    # the ripple bound at each corner is the one-pole filter's measured 16/17 ripple there
    assert dacfilter.RIPPLE_MAX_LSB == {"tt": 0.218, "ss": 0.138, "ff": 0.336}


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_the_filter_check_judges_ripple_and_time_constant(corner):
    bound = dacfilter.RIPPLE_MAX_LSB[corner]
    dacfilter.judge(corner, 0.9 * bound, 30.0)
    with pytest.raises(mb.BenchError, match=dacfilter.MISSED):
        dacfilter.judge(corner, 1.1 * bound, 30.0)
    with pytest.raises(mb.BenchError, match=dacfilter.MISSED):
        dacfilter.judge(corner, 0.5 * bound, 130.0)
    with pytest.raises(mb.BenchError, match=dacfilter.MISSED):
        dacfilter.judge(corner, float("nan"), 30.0)


def test_the_filter_check_fails_at_a_corner_with_no_bound():
    with pytest.raises(mb.BenchError, match="no ripple bound"):
        dacfilter.judge("sf", 0.01, 30.0)


def test_the_filter_checks_ripple_deck_toggles_d0_every_reference_cycle():
    lines = dacfilter.code_lines(1.8, "ripple")
    d0 = next(line for line in lines if line.startswith("vs0 "))
    words = d0[d0.index("(") + 1:-1].split()
    points = [(float(t), float(v)) for t, v in zip(words[::2], words[1::2])]
    rises = [t for (t, v), (_, before) in zip(points[1:], points) if v > before]
    falls = [t for (t, v), (_, before) in zip(points[1:], points) if v < before]
    assert rises[0] == pytest.approx(dacfilter.T_STEP + 100e-12) and falls[0] == pytest.approx(rises[0] + 10e-9)
    assert points[-1][0] > dacfilter.RIPPLE_STOP            # toggling past the record's end
    # code 16 otherwise: D4 high, D1..D3 low, as DC levels
    assert "vs4 s4 0 dc 1.8" in lines and "vs1 s1 0 dc 0.0" in lines
    step = dacfilter.code_lines(1.8, "step")
    assert "vs0 s0 0 dc 0.0" in step and any(line.startswith("vs1 s1 0 pwl(") for line in step)


def test_the_filter_checks_ripple_reading():
    import numpy as np
    t = np.arange(0, 400e-9, 0.1e-9)
    v = 0.8 + 0.0015 * np.sign(np.sin(2 * np.pi * 50e6 * t))
    assert dacfilter.ripple_pp(t, v, 220e-9, 320e-9) == pytest.approx(0.003)
    with pytest.raises(measure.MeasureError):
        dacfilter.ripple_pp(t, v, 500e-9, 600e-9)


def fake_corner():
    from types import SimpleNamespace
    return SimpleNamespace(name="tt", vdd=1.8, temp=27, header=Path("/h.spice"), netlist=Path("/n.spice"))


def test_the_drawn_deck_probes_the_rings_own_nodes_with_the_generator_off():
    lines = bank.drawn_deck(fake_corner())
    assert "vna xring.n1 0 dc 0.9 ac 1" in lines and "vnb xring.n2 0 dc 0.9 ac 1" in lines
    # EN from the low source: no stage drives n1 or n2 against the probes
    assert "xen slo 0 0 vdd vdd en sky130_fd_sc_hd__buf_2" in lines
    assert any(line.startswith("xring ") and line.endswith(" mdll_ring") for line in lines)
    # every code of CODES is run and echoed for both nodes, as the schematic deck's
    for code in bank.CODES:
        assert f"echo cap na {code} = $&c_na_{code}" in lines and f"echo cap nb {code} = $&c_nb_{code}" in lines
    assert bank.control_lines(1.8) == bank.deck(fake_corner())[-len(bank.control_lines(1.8)):]


def test_the_bench_refuses_an_unknown_argument(monkeypatch, tmp_path):
    monkeypatch.setattr(bank.mb.Corner, "from_environment", classmethod(lambda cls: fake_corner()))
    with pytest.raises(bank.mb.BenchError, match="none taken"):
        bank.main(["bank.py", "--drawn"])


FLAT_RING = (".subckt mdll_ring VDD VSS REF SEL RUN EN VCTRL VBN VBP B0 B1 B2 B3 B4 RING\n"
             "X0 n1 xband_m0a sky130_fd_pr__cap_mim_m3_1 l=1.71 w=1.71\n.ends\n")
SCHEMATIC_RING = (".subckt mdll_ring VDD VSS REF SEL RUN EN VCTRL VBN VBP B0 B1 B2 B3 B4 RING\n.ends mdll_ring\n"
                  ".subckt mdll_mux VDD VSS\n.ends\n.subckt mdll_band VDD VSS B0 B1 B2 B3 B4 NA NB\n.ends mdll_band\n")


def corner_with(tmp_path, text):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(text)
    corner = fake_corner()
    corner.netlist, corner.folder = netlist, tmp_path
    return corner


def test_the_netlist_sets_the_deck(tmp_path):
    # the drawn ring's flat extraction: the ring's own nodes probed; the schematic's hierarchy: the bank alone
    lines, what, drawn = bank.deck_for(corner_with(tmp_path, FLAT_RING))
    assert "vna xring.n1 0 dc 0.9 ac 1" in lines and not any(line.startswith("xbank ") for line in lines)
    assert what.startswith("the drawn bank") and drawn
    lines, what, drawn = bank.deck_for(corner_with(tmp_path, SCHEMATIC_RING))
    assert "xbank vdd 0 b0 b1 b2 b3 b4 na nb mdll_band" in lines and "vna na 0 dc 0.9 ac 1" in lines
    assert not any(line.startswith("xring ") for line in lines) and what.startswith("the schematic's bank alone")
    assert not drawn and not any(line.startswith("echo latch") for line in lines)


def test_a_netlist_without_the_ring_or_the_bank_fails(tmp_path):
    with pytest.raises(bank.mb.BenchError, match="no mdll_ring"):
        bank.deck_for(corner_with(tmp_path, ".subckt mdll_band VDD VSS B0 B1 B2 B3 B4 NA NB\n.ends\n"))
    with pytest.raises(bank.mb.BenchError, match="no mdll_band"):
        bank.deck_for(corner_with(tmp_path, SCHEMATIC_RING.replace("mdll_band", "mdll_bank")))


@pytest.mark.parametrize("text, instance", [(FLAT_RING, "xring "), (SCHEMATIC_RING, "xbank ")])
def test_the_bench_runs_the_netlists_deck_and_judges_it(monkeypatch, tmp_path, capsys, text, instance):
    corner = corner_with(tmp_path, text)
    monkeypatch.setattr(bank.mb.Corner, "from_environment", classmethod(lambda cls: corner))
    decks = []

    def fake_run(lines, folder, name, minutes):
        decks.append(lines)
        return log_of(binary_caps(bit4_units=8)) + released_log()

    monkeypatch.setattr(bank.mb, "run_ngspice", fake_run)
    with pytest.raises(bank.mb.BenchError, match=bank.MISSED + ": bit 4 on na weighs 8.00 units against 16"):
        bank.main(["bank.py"])
    assert len(decks) == 1 and any(line.startswith(instance) for line in decks[0])
    assert "weight_err_pct = 50" in capsys.readouterr().out


def released_log(levels=None):
    levels = levels or {code: 1e-6 for code in bank.CODES}
    return "".join(f"latch {code} = {value:.6e}\n" for code, value in levels.items())


def test_the_drawn_deck_holds_the_mux_latches_released_and_reads_the_run_latch_at_every_code():
    lines = bank.drawn_deck(fake_corner())
    nodeset = [line for line in lines if line.startswith(".nodeset ")]
    assert len(nodeset) == 1 and "v(xring.xmux_rune)=0 " in nodeset[0] and "v(xring.xmux_runeb)=1.8 " in nodeset[0]
    assert "v(xring.xmux_smbr)=0 " in nodeset[0] and "outb" not in nodeset[0]
    # the schematic's hierarchy names the same nets xmux.NAME
    assert "v(xring.xmux.rune)=0 " in [line for line in bank.drawn_deck(fake_corner(), flat=False)
                                         if line.startswith(".nodeset ")][0]
    for code in bank.CODES:
        at = lines.index(f"echo latch {code} = $&v(xring.xmux_rune)")
        assert lines[at - 1] == "op" and lines[at + 2].startswith("ac lin")


def test_a_run_latch_found_set_or_missing_fails():
    assert bank.read_released(released_log(), 1.8)[16] == pytest.approx(1e-6)
    levels = {code: 1e-6 for code in bank.CODES}
    levels[8] = 1.79
    with pytest.raises(bank.mb.BenchError, match="run latch is set .* at code 8"):
        bank.read_released(released_log(levels), 1.8)
    with pytest.raises(bank.mb.BenchError, match="lacks the run latch's level at code 31"):
        bank.read_released(released_log().replace("latch 31 =", "latch 30 ="), 1.8)
    with pytest.raises(bank.mb.BenchError, match="twice"):
        bank.read_released(released_log() + "latch 0 = 0\n", 1.8)
    with pytest.raises(bank.mb.BenchError, match="unreadable"):
        bank.read_released(released_log().replace("latch 4 = 1.000000e-06", "latch 4 = 1.0.0"), 1.8)


def test_the_drawn_bench_fails_on_a_set_run_latch_before_judging_the_weights(monkeypatch, tmp_path):
    corner = corner_with(tmp_path, FLAT_RING)
    monkeypatch.setattr(bank.mb.Corner, "from_environment", classmethod(lambda cls: corner))
    levels = {code: 1e-6 for code in bank.CODES}
    levels[31] = 1.8
    monkeypatch.setattr(bank.mb, "run_ngspice", lambda *args, **kwargs: log_of(binary_caps()) + released_log(levels))
    with pytest.raises(bank.mb.BenchError, match="run latch is set .* at code 31"):
        bank.main(["bank.py"])
