"""Tests of the flow bench's report readers (benches/flowbench.py) on hand-written excerpts in tests/cases/flow/."""

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import flowbench as fb  # noqa: E402

CASES = ROOT / "tests" / "cases" / "flow"


def text(name):
    return (CASES / name).read_text()


# --- slack at the corners


def test_corner_report_known_answer():
    sections = fb.parse_corner_slacks(text("corners_slow_worst.rpt"))
    assert set(sections) == {("slow", "max"), ("slow", "min"), ("fast", "max"), ("fast", "min")}
    assert sections[("slow", "max")]["path delay"] == pytest.approx(-0.4120)   # a group name with a space
    assert sections[("fast", "min")]["DIV"] == pytest.approx(0.0423)
    setup, hold = fb.worst_slacks(sections)
    assert setup == pytest.approx(-0.4120)      # negative kept negative
    assert hold == pytest.approx(0.0423)


def test_worst_of_the_other_order():
    setup, hold = fb.worst_slacks(fb.parse_corner_slacks(text("corners_fast_worst.rpt")))
    assert setup == pytest.approx(0.1250)       # the fast corner's REF, under the slow corner's 0.35
    assert hold == pytest.approx(0.0310)        # the slow corner's asynchronous, under the fast corner's 0.07


def test_worst_does_not_depend_on_the_order_of_corners():
    sections = fb.parse_corner_slacks(text("corners_slow_worst.rpt"))
    assert fb.worst_slacks(sections, ("slow", "fast")) == fb.worst_slacks(sections, ("fast", "slow"))


@pytest.mark.parametrize("name", ["corners_cut.rpt", "corners_garbled.rpt", "corners_empty_group.rpt"])
def test_broken_corner_reports_raise(name):
    with pytest.raises(fb.FlowError):
        fb.worst_slacks(fb.parse_corner_slacks(text(name)))


def test_a_missing_corner_raises():
    sections = fb.parse_corner_slacks(text("corners_no_fast.rpt"))
    with pytest.raises(fb.FlowError, match="fast"):
        fb.worst_slacks(sections)


def test_empty_corner_report_raises():
    with pytest.raises(fb.FlowError):
        fb.parse_corner_slacks("")


def test_stock_worst_setup():
    assert fb.parse_finish_worst_setup(text("finish_excerpt.rpt")) == pytest.approx(-0.41)
    with pytest.raises(fb.FlowError):
        fb.parse_finish_worst_setup("finish report_tns\ntns max 0.00\n")


# --- derate as timed


def test_derate_as_write_sdc_gives_it():
    assert fb.derate_pct(fb.parse_derates(text("as_timed_global.sdc"))) == pytest.approx(5.0)


def test_derate_least_of_cell_and_net():
    factors = fb.parse_derates(text("as_timed_split.sdc"))
    assert factors[("late", "cell_delay", "data", "rise")] == pytest.approx(1.05)   # the named cell's 1.2 left out
    assert fb.derate_pct(factors) == pytest.approx(3.0)


@pytest.mark.parametrize("name", ["as_timed_cells_only.sdc", "as_timed_late_data_only.sdc", "as_timed_garbled.sdc"])
def test_incomplete_or_broken_derates_raise(name):
    with pytest.raises(fb.FlowError):
        fb.derate_pct(fb.parse_derates(text(name)))


def test_no_derate_raises():
    with pytest.raises(fb.FlowError):
        fb.derate_pct(fb.parse_derates("create_clock -name REF -period 10 [get_ports ref_clk]\n"))


# --- violations


def test_drc_markers_and_router_log():
    assert fb.count_drc_markers(text("route_drc_two.rpt")) == 2
    assert fb.parse_route_log_violations(text("route_log_two.log")) == 2    # the last count, not the first 839
    assert fb.parse_route_log_violations(text("route_log_clean.log")) == 0
    assert fb.count_drc_markers("") == 0


def test_drc_broken_inputs_raise():
    with pytest.raises(fb.FlowError):
        fb.count_drc_markers(text("route_drc_garbled.rpt"))
    with pytest.raises(fb.FlowError):
        fb.parse_route_log_violations("[INFO DRT-0194] Start detail routing.\n")


def test_antennas():
    assert fb.parse_antennas(text("antennas_one.log")) == (1, 1)
    assert fb.parse_antennas(text("antennas_clean.log")) == (0, 0)
    with pytest.raises(fb.FlowError):
        fb.parse_antennas("")


# --- a whole run folder


def fake_run(tmp_path, corners="corners_slow_worst.rpt", drc="route_drc_two.rpt", route_log="route_log_two.log",
             finish="finish_excerpt.rpt", antennas="antennas_one.log", antenna_details="Net: _0815_\n"):
    reports, logs, results = (tmp_path / d / fb.SUB for d in ("reports", "logs", "results"))
    for d in (reports, logs, results):
        d.mkdir(parents=True)
    shutil.copy(CASES / corners, reports / "6_mdll_corners.rpt")
    shutil.copy(CASES / finish, reports / "6_finish.rpt")
    shutil.copy(CASES / drc, reports / "5_route_drc.rpt")
    (reports / "drt_antennas.log").write_text(antenna_details)
    shutil.copy(CASES / "as_timed_global.sdc", reports / "6_mdll_as_timed.sdc")
    (logs / "5_2_route.log").write_text(text(route_log) + text(antennas))
    (results / "6_final.odb").write_text("database")
    (results / "6_final.gds").write_text("stream")
    return tmp_path


def test_figures_of_a_run(tmp_path):
    got = fb.figures(fake_run(tmp_path))
    assert got["setup_slack_ns"] == pytest.approx(-0.4120)
    assert got["hold_slack_ns"] == pytest.approx(0.0423)
    assert got["violations"] == 3                  # 2 route markers and 1 antenna pin
    assert got["derate_pct"] == pytest.approx(5.0)


def test_a_run_that_did_not_finish_raises(tmp_path):
    work = fake_run(tmp_path)
    (work / "results" / fb.SUB / "6_final.gds").unlink()
    with pytest.raises(fb.FlowError, match="6_final.gds"):
        fb.figures(work)


def test_a_missing_report_raises(tmp_path):
    work = fake_run(tmp_path)
    (work / "reports" / fb.SUB / "6_mdll_as_timed.sdc").unlink()
    with pytest.raises(fb.FlowError, match="missing"):
        fb.figures(work)


def test_drc_report_and_log_must_agree(tmp_path):
    with pytest.raises(fb.FlowError, match="router"):
        fb.figures(fake_run(tmp_path, route_log="route_log_clean.log"))


def test_antenna_details_without_a_count_raise(tmp_path):
    with pytest.raises(fb.FlowError, match="drt_antennas"):
        fb.figures(fake_run(tmp_path, antennas="antennas_clean.log"))


def test_a_clean_route(tmp_path):
    got = fb.figures(fake_run(tmp_path, drc="route_drc_two.rpt", route_log="route_log_two.log",
                              antennas="antennas_clean.log", antenna_details=""))
    assert got["violations"] == 2


def test_corner_report_and_stock_report_must_agree(tmp_path):
    with pytest.raises(fb.FlowError, match="6_finish"):
        fb.figures(fake_run(tmp_path, corners="corners_fast_worst.rpt"))
