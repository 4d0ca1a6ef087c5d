"""scripts/merge_parallel.py: parallel fingers of an extracted netlist merged into one device with m."""
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import merge_parallel as mp  # noqa: E402

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"


def netlist(*body):
    return "\n".join(["* test", ".subckt top A B G VDD VSS"] + list(body) + [".ends top"]) + "\n"


def devices(text):
    return [line.split() for line in text.splitlines() if "fet" in line and not line.startswith("*")]


def params(words):
    return dict(word.split("=", 1) for word in words[6:])


def test_two_mirrored_fingers_become_one_device_with_each_nets_area():
    # finger 1: drain A (0.2 um2), source B (0.4); finger 2 drawn mirrored: drain B (0.6), source A (0.3).
    # On A: 0.2 + 0.3 = 0.5, on B: 0.4 + 0.6 = 1.0, so m = 2 with ad 0.25 and as 0.5 (not 0.4 and 0.35,
    # which a merge that ignores the mirroring would give)
    text, read, written = mp.merge(netlist(
        f"X1 A G B VSS {NFET} ad=0.2 pd=1.8 as=0.4 ps=3.6 w=1.5 l=0.15",
        f"X2 B G A VSS {NFET} ad=0.6 pd=5.4 as=0.3 ps=2.7 w=1.5 l=0.15"))
    assert (read, written) == (2, 1)
    [device] = devices(text)
    assert device[:6] == ["X1", "A", "G", "B", "VSS", NFET]
    p = params(device)
    assert float(p["m"]) == 2
    assert float(p["ad"]) == pytest.approx(0.25) and float(p["as"]) == pytest.approx(0.5)
    assert float(p["pd"]) == pytest.approx(2.25) and float(p["ps"]) == pytest.approx(4.5)
    assert (p["w"], p["l"]) == ("1.5", "0.15")


def test_devices_that_differ_in_a_net_or_a_size_stay_apart():
    text, read, written = mp.merge(netlist(
        f"X1 A G B VSS {NFET} ad=0.2 as=0.2 pd=1 ps=1 w=1 l=0.15",
        f"X2 A G B VSS {NFET} ad=0.2 as=0.2 pd=1 ps=1 w=2 l=0.15",      # another w
        f"X3 A B B VSS {NFET} ad=0.2 as=0.2 pd=1 ps=1 w=1 l=0.15",      # another gate
        f"X4 A G B VDD {NFET} ad=0.2 as=0.2 pd=1 ps=1 w=1 l=0.15",      # another bulk
        f"X5 A G VSS VSS {NFET} ad=0.2 as=0.2 pd=1 ps=1 w=1 l=0.15",    # another source
        f"X6 A G B VDD {PFET} ad=0.2 as=0.2 pd=1 ps=1 w=1 l=0.15"))     # another model
    assert (read, written) == (6, 6)
    assert all("m" not in params(device) for device in devices(text))


def test_a_finger_with_m_counts_m_times_in_the_means():
    # X1 carries m=3 at ad 0.1, X2 one finger at ad 0.5: m = 4, ad (0.3 + 0.5) / 4 = 0.2
    text, _, written = mp.merge(netlist(
        f"X1 A G B VSS {NFET} ad=0.1 as=0.1 pd=1 ps=1 w=1 l=0.15 m=3",
        f"X2 A G B VSS {NFET} ad=0.5 as=0.1 pd=1 ps=1 w=1 l=0.15"))
    assert written == 1
    p = params(devices(text)[0])
    assert float(p["m"]) == 4 and float(p["ad"]) == pytest.approx(0.2) and float(p["as"]) == pytest.approx(0.1)


def test_every_other_line_is_kept_in_its_place():
    body = [f"X1 A G B VSS {NFET} ad=0.2 as=0.2 pd=1 ps=1 w=1 l=0.15",
            "C1 A VSS 1.5e-15",
            "X7 A B VSS sky130_fd_pr__res_high_po_0p35 l=1.15",
            f"X2 B G A VSS {NFET} ad=0.2 as=0.2 pd=1 ps=1 w=1 l=0.15",
            "C2 A B 2e-16"]
    text, _, _ = mp.merge(netlist(*body))
    lines = text.splitlines()
    assert lines[2].startswith("X1 ") and lines[3:] == [body[1], body[2], body[4], ".ends top"]


def test_total_width_is_kept():
    body = [f"X{k} {'AB'[k % 2]} G {'BA'[k % 2]} VSS {NFET} ad=0.3 as=0.3 pd=2 ps=2 w=2 l=0.5" for k in range(7)]
    text, read, written = mp.merge(netlist(*body))
    assert (read, written) == (7, 1)
    p = params(devices(text)[0])
    assert float(p["w"]) * float(p["m"]) == pytest.approx(14)


def test_continuation_lines_are_read():
    text, read, written = mp.merge(netlist(f"X1 A G B VSS {NFET} ad=0.2 as=0.2", "+ pd=1 ps=1 w=1 l=0.15",
                                           f"X2 A G B VSS {NFET} ad=0.2 as=0.2 pd=1 ps=1 w=1 l=0.15"))
    assert (read, written) == (2, 1)


@pytest.mark.parametrize("body, says", [
    ([f"X1 A G B {NFET} ad=0.2 w=1 l=0.15"], "four nets"),
    ([f"X1 A G B VSS {NFET} ad=0.2 l=0.15"], "without w"),
    ([f"X1 A G B VSS {NFET} ad=0.2x w=1 l=0.15"], "not a number"),
    ([f"X1 A G B VSS {NFET} 0.2 w=1 l=0.15"], "NAME=VALUE"),
])
def test_a_garbled_device_fails(body, says):
    with pytest.raises(mp.MergeError, match=says):
        mp.merge(netlist(*body))


def test_a_netlist_without_its_subckt_or_its_ends_fails():
    with pytest.raises(mp.MergeError, match="no .subckt"):
        mp.merge(f"X1 A G B VSS {NFET} w=1 l=0.15\n")
    with pytest.raises(mp.MergeError, match="without its .ends"):
        mp.merge(".subckt top A\nC1 A 0 1f\n")


def test_the_command_writes_its_header_and_fails_on_a_missing_file(tmp_path):
    source = tmp_path / "in.spice"
    source.write_text(netlist(f"X1 A G B VSS {NFET} ad=0.2 as=0.2 pd=1 ps=1 w=1 l=0.15",
                              f"X2 B G A VSS {NFET} ad=0.2 as=0.2 pd=1 ps=1 w=1 l=0.15"))
    target = tmp_path / "out.spice"
    assert mp.main(["merge_parallel.py", str(source), str(target)]) == 0
    first = target.read_text().splitlines()[0]
    assert first.startswith("* generated by scripts/merge_parallel.py") and "2 MOSFETs into 1" in first
    assert mp.main(["merge_parallel.py", str(tmp_path / "none.spice"), str(target)]) == 1
