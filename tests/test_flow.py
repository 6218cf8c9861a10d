import re
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(ROOT / "flow"))

import report  # noqa: E402


# each corner's own timing run
def test_corner_known_answer():
    assert report.corner_slack(CASES / "flow_corner_slow.rpt", "slow") == 0.4007
    assert report.corner_slack(CASES / "flow_corner_fast.rpt", "fast") == 0.1598


def test_setup_and_hold_in_both_orders():
    assert report.corner_slack(CASES / "flow_corner_setup_worse.rpt", "slow") == 0.31
    assert report.corner_slack(CASES / "flow_corner_slow.rpt", "slow") == 0.4007


def test_negative_slack_kept():
    assert report.corner_slack(CASES / "flow_corner_negative.rpt", "fast") == -0.082


@pytest.mark.parametrize("case, corner", [
    ("flow_corner_slow.rpt", "fast"),
    ("flow_corner_fast.rpt", "slow"),
    ("flow_corner_wrong_library.rpt", "slow"),
])
def test_corners_swapped(case, corner):
    with pytest.raises(report.ReportError):
        report.corner_slack(CASES / case, corner)


@pytest.mark.parametrize("case", ["flow_corner_garbled.rpt", "flow_corner_untimed.rpt", "flow_missing.rpt"])
def test_corner_unreadable(case):
    with pytest.raises(report.ReportError):
        report.corner_slack(CASES / case, "slow")


# routing, antennas and the final report
def test_route_known_answer():
    # three routing violations and one antenna net after repair
    assert report.route_violations(CASES / "flow_route_drc.rpt", CASES / "flow_route.log") == 4


def test_route_clean(tmp_path):
    empty = tmp_path / "5_route_drc.rpt"
    empty.write_text("")
    assert report.route_violations(empty, CASES / "flow_route_clean.log") == 0


def test_route_count_from_the_log(tmp_path):
    empty = tmp_path / "5_route_drc.rpt"
    empty.write_text("")
    assert report.route_violations(empty, CASES / "flow_route.log") == 4


@pytest.mark.parametrize("drc, log", [
    ("flow_route_garbled.rpt", "flow_route.log"),
    ("flow_route_drc.rpt", "flow_route_cut.log"),
    ("flow_missing.rpt", "flow_route.log"),
])
def test_route_unreadable(drc, log):
    with pytest.raises(report.ReportError):
        report.route_violations(CASES / drc, CASES / log)


def test_finish_known_answer():
    assert report.finish_violations(CASES / "flow_finish.rpt") == 3


@pytest.mark.parametrize("case", ["flow_finish_cut.rpt", "flow_missing.rpt"])
def test_finish_unreadable(case):
    with pytest.raises(report.ReportError):
        report.finish_violations(CASES / case)


# the kit's DRC deck
def test_klayout_known_answer():
    assert report.klayout_violations(CASES / "flow_drc.lyrdb") == (1, 2)


@pytest.mark.parametrize("case", ["flow_drc_cut.lyrdb", "flow_drc_unknown.lyrdb", "flow_missing.lyrdb"])
def test_klayout_unreadable(case):
    with pytest.raises(report.ReportError):
        report.klayout_violations(CASES / case)


# the whole work folder
def work_folder(tmp_path, slow="flow_corner_slow.rpt", fast="flow_corner_negative.rpt", design="sel_register"):
    reports = tmp_path / f"reports/ihp-sg13g2/{design}/base"
    logs = tmp_path / f"logs/ihp-sg13g2/{design}/base"
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    for case, target in [
        ("flow_route_drc.rpt", reports / "5_route_drc.rpt"),
        ("flow_finish.rpt", reports / "6_finish.rpt"),
        ("flow_drc.lyrdb", reports / "6_drc.lyrdb"),
        (slow, reports / "corner_slow.rpt"),
        (fast, reports / "corner_fast.rpt"),
        ("flow_route.log", logs / "5_2_route.log"),
        ("flow_report.json", logs / "6_report.json"),
    ]:
        shutil.copy(CASES / case, target)
    return tmp_path


def test_figures(tmp_path):
    assert report.figures(work_folder(tmp_path)) == {
        "violations": 4 + 3 + 1,
        "density_errors": 2,
        "slack_slow_ns": 0.4007,
        "slack_fast_ns": -0.082,
        "cells": 33,
        "area_um2": 339.293,
    }


def test_figures_of_the_eight_input_register(tmp_path):
    assert report.figures(work_folder(tmp_path, design="sel_register8"))["slack_slow_ns"] == 0.4007


def test_figures_of_two_designs_refused(tmp_path):
    work_folder(tmp_path)
    (tmp_path / "reports/ihp-sg13g2/sel_register8/base").mkdir(parents=True)
    with pytest.raises(report.ReportError, match="one design"):
        report.figures(tmp_path)


def test_figures_of_no_design_refused(tmp_path):
    with pytest.raises(report.ReportError, match="none"):
        report.figures(tmp_path)


def test_figures_corner_reports_swapped(tmp_path):
    work = work_folder(tmp_path, slow="flow_corner_fast.rpt", fast="flow_corner_slow.rpt")
    with pytest.raises(report.ReportError):
        report.figures(work)


def test_figures_report_missing(tmp_path):
    work = work_folder(tmp_path)
    (work / "reports/ihp-sg13g2/sel_register/base/6_finish.rpt").unlink()
    with pytest.raises(report.ReportError):
        report.figures(work)


# the constraints that the slack rows assume
def test_constraints():
    sdc = (ROOT / "flow/sel_register.sdc").read_text()
    assert re.search(r"^set clk_period 20(\.0)?$", sdc, re.MULTILINE)
    assert re.search(r"^set_timing_derate -early 0\.95$", sdc, re.MULTILINE)
    assert re.search(r"^set_timing_derate -late 1\.05$", sdc, re.MULTILINE)
    assert report.PERIOD_NS == 20.0
