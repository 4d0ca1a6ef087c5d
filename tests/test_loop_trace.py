"""Known answers of the loop bench's per-cycle trace (measure.loop_trace, write_trace, read_trace,
code_mean_before; scripts/loop_trace.py on a run folder), on the synthetic record of tests/cases/loop_trace
(written by its make_case.py, whose constants give the answers here)."""

import importlib.util
import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import loop_trace  # noqa: E402
import measure  # noqa: E402

CASE = ROOT / "tests/cases/loop_trace"
spec = importlib.util.spec_from_file_location("make_case", CASE / "make_case.py")
make_case = importlib.util.module_from_spec(spec)
spec.loader.exec_module(make_case)


def expected():
    k_max = len(make_case.OFFSET)
    rows = []
    for k in range(k_max):
        t0 = make_case.REFS[k] + make_case.OFFSET[k]
        t_next = make_case.REFS[k + 1] + (make_case.OFFSET[k + 1] if k + 1 < k_max else -0.2e-9)
        fill = t_next - t0 - make_case.INJECTED[k] - 6 * make_case.FREE
        free = (6 * (make_case.FREE - 1.25e-9) + fill - 1.25e-9) / 7
        rows.append((make_case.CODE[k], 0.7 + 0.01 * (make_case.REFS[k] * 1e9 + 5),
                     (make_case.INJECTED[k] - 1.25e-9) * 1e12, free * 1e12,
                     1 if make_case.OFFSET[k] < make_case.REFI_DELAY else 0))
    return rows


@pytest.fixture
def folder(tmp_path):
    target = tmp_path / "run"
    shutil.copytree(CASE, target)
    return target


def test_folder_trace_known_answers(folder):
    rows, code, final, name = loop_trace.trace_folder(folder, final_cycles=3)
    assert name == "loop.txt" and code == 15
    want = expected()
    assert len(rows) == len(want)
    for row, (c, v, inj, free, early) in zip(rows, want):
        assert row["code"] == c
        assert row["vctrl_v"] == pytest.approx(v, abs=1e-5)
        assert row["inj_err_ps"] == pytest.approx(inj, abs=0.01)
        assert row["free_err_ps"] == pytest.approx(free, abs=0.01)
        assert row["early"] == early
    assert [row["t_ref_ns"] for row in rows] == pytest.approx([5.0, 15.0, 25.0], abs=1e-4)
    # preset 15 against codes 15, 16, 12
    assert final == pytest.approx(43 / 3) and code - final == pytest.approx(2 / 3)
    again, notes = measure.read_trace(folder / loop_trace.TRACE_NAME)
    assert [r["code"] for r in again] == [15, 16, 12]
    assert again[1]["inj_err_ps"] == pytest.approx(40.0)
    assert any("derived" in note and "250.0 ps" in note for note in notes)


def test_part_record_used_when_the_whole_one_is_missing(folder):
    (folder / "loop.txt").rename(folder / "loop_part.txt")
    assert loop_trace.trace_folder(folder, final_cycles=3)[3] == "loop_part.txt"


def test_main_prints_the_code_offset(folder, capsys):
    # 20 cycles are not in the synthetic record: the command fails, it does not print a mean of three
    assert loop_trace.main(["loop_trace.py", str(folder)]) == 1
    assert "20 needed" in capsys.readouterr().err


def test_missing_and_garbled_inputs_fail(folder, tmp_path):
    with pytest.raises(measure.MeasureError):
        loop_trace.trace_folder(tmp_path / "nowhere")
    text = (folder / "loop.txt").read_text().splitlines()
    (folder / "loop.txt").write_text("\n".join(text[:40] + ["1.0e-8 garbled"] + text[41:]) + "\n")
    with pytest.raises(measure.MeasureError):
        loop_trace.trace_folder(folder, final_cycles=3)
    (folder / "loop.txt").unlink()
    with pytest.raises(measure.MeasureError):
        loop_trace.trace_folder(folder, final_cycles=3)


def test_missing_probe_fails_without_early(folder):
    (folder / "probe.txt").unlink()
    with pytest.raises(measure.MeasureError, match="probe"):
        loop_trace.trace_folder(folder, final_cycles=3)


def test_deck_without_straps_fails(folder):
    deck = folder / "loop.sp"
    deck.write_text("\n".join(line for line in deck.read_text().splitlines() if not line.startswith("v_pc3")))
    with pytest.raises(measure.MeasureError):
        loop_trace.trace_folder(folder, final_cycles=3)


def synthetic():
    wave = measure.read_wrdata(CASE / "loop.txt", loop_trace.PROBES)
    return wave, [wave[f"v(d{i})"] for i in range(5)]


def test_nominal_period_and_early_column():
    wave, bits = synthetic()
    args = (wave["time"], wave["v(ref)"], wave["v(xcore.ring)"], wave["v(ckout)"], wave["v(xcore.sel)"],
            wave["v(xcore.vctrl)"], bits, 0.9)
    at8 = measure.loop_trace(*args, 1.25e-9)
    at_half = measure.loop_trace(*args, 0.625e-9)
    # halving the nominal period adds 625 ps to every error
    assert at_half[0]["inj_err_ps"] - at8[0]["inj_err_ps"] == pytest.approx(625.0, abs=0.01)
    # an EARLY column is read half a reference period after the edge: a constant high reads 1 everywhere
    high = np.full_like(wave["time"], 1.8)
    assert [r["early"] for r in measure.loop_trace(*args, 1.25e-9, early=high)] == [1, 1, 1]
    # derived at the REF edge itself (no delay): the ring edge 0.3 ns late reads 0, so does none other here
    assert [r["early"] for r in at8] == [1, 0, 1]
    delayed = measure.loop_trace(*args, 1.25e-9, sample_delay=0.35e-9)
    assert [r["early"] for r in delayed] == [1, 1, 1]
    with pytest.raises(measure.MeasureError):
        measure.loop_trace(*args, 1.25e-9, sample_delay=-1e-12)


def test_trace_refuses_bad_inputs():
    wave, bits = synthetic()
    args = [wave["time"], wave["v(ref)"], wave["v(xcore.ring)"], wave["v(ckout)"], wave["v(xcore.sel)"],
            wave["v(xcore.vctrl)"], bits, 0.9, 1.25e-9]
    with pytest.raises(measure.MeasureError):
        measure.loop_trace(*args[:6], bits[:4], *args[7:])
    short = list(args)
    short[1] = wave["v(ref)"][:-1]
    with pytest.raises(measure.MeasureError):
        measure.loop_trace(*short)
    flat = list(args)
    flat[1] = np.zeros_like(wave["time"])
    with pytest.raises(measure.MeasureError):
        measure.loop_trace(*flat)


def test_read_trace_refuses_garbled_files(tmp_path):
    path = tmp_path / "t.txt"
    rows = [{"t_ref_ns": 5.0, "code": 15, "vctrl_v": 0.8, "inj_err_ps": math.nan, "free_err_ps": 1.0, "early": 1},
            {"t_ref_ns": 15.0, "code": 16, "vctrl_v": 0.8, "inj_err_ps": 2.0, "free_err_ps": 1.0, "early": 0}]
    measure.write_trace(rows, path, ["a note"])
    back, notes = measure.read_trace(path)
    assert notes == ["a note"] and math.isnan(back[0]["inj_err_ps"]) and back[1]["early"] == 0
    for bad in ("t_ref_ns code vctrl_v\n5 15 0.8\n", " ".join(measure.TRACE_COLUMNS) + "\n5 15 0.8 1 1\n",
                " ".join(measure.TRACE_COLUMNS) + "\n5 40 0.8 1 1 1\n",
                " ".join(measure.TRACE_COLUMNS) + "\n15 15 0.8 1 1 1\n5 15 0.8 1 1 1\n",
                " ".join(measure.TRACE_COLUMNS) + "\n5 x 0.8 1 1 1\n", ""):
        path.write_text(bad)
        with pytest.raises(measure.MeasureError):
            measure.read_trace(path)
    with pytest.raises(measure.MeasureError):
        measure.read_trace(tmp_path / "missing.txt")
    with pytest.raises(measure.MeasureError):
        measure.write_trace([], path)


def test_code_mean_before_counts_only_earlier_cycles():
    rows = [{"t_ref_ns": 10.0 * k, "code": k} for k in range(30)]
    assert measure.code_mean_before(rows, 200e-9, 5) == pytest.approx(17.0)
    with pytest.raises(measure.MeasureError):
        measure.code_mean_before(rows, 30e-9, 5)
