# ════════════════════════════════════════════════════════════════════════════
#  test_flow_reports.py   known answers for the logic flow's report readers
# ════════════════════════════════════════════════════════════════════════════

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))

from flow_reports import (ReportError, cell_count, corner_slack, design_area,  # noqa: E402
                          read_text, route_violations)

CASES = ROOT / "tests" / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


def slack_report(corner, setup, hold):
    return (f"corner {corner}\n time 1ps\n capacitance 1fF\n"
            f"worst slack max {setup}\nworst slack min {hold}\n")


# ── Corner timing ─────────────────────────────────────────────────────────

def test_slow_corner_takes_hold_slack():
    assert corner_slack(case("signoff_slow.rpt"), "slow") == pytest.approx(18.64, abs=0.005)


def test_fast_corner_keeps_negative_sign():
    assert corner_slack(case("signoff_fast.rpt"), "fast") == pytest.approx(-7.25, abs=0.005)


@pytest.mark.parametrize("setup, hold, worst", [
    ("120.5", "35.25", 35.25),
    ("35.25", "120.5", 35.25),
    ("-3.5", "12.0", -3.5),
    ("12.0", "-3.5", -3.5),
])
def test_worst_of_setup_and_hold(setup, hold, worst):
    assert corner_slack(slack_report("slow", setup, hold), "slow") == pytest.approx(worst)


def test_infinite_slack_fails():
    with pytest.raises(ReportError, match="finite"):
        corner_slack(case("signoff_garbled.rpt"), "slow")


@pytest.mark.parametrize("text", [
    "",
    slack_report("slow", "10.0", "5.0").replace("worst slack min 5.0\n", ""),
    slack_report("slow", "10.0", "5.0").replace("worst slack max 10.0\n", ""),
    slack_report("slow", "10.0", "5.0") + "worst slack min 4.0\n",
    slack_report("slow", "10.0", "5.0").replace("1ps", "1ns"),
    slack_report("slow", "10.0", "5.0").replace("time 1ps\n", ""),
    slack_report("slow", "10.0", "five"),
    slack_report("slow", "10.0", "5.0").replace("worst slack min", "worst slack min (ps)"),
])
def test_garbled_slack_report_fails(text):
    with pytest.raises(ReportError):
        corner_slack(text, "slow")


def test_report_of_other_corner_fails():
    with pytest.raises(ReportError, match="corner"):
        corner_slack(case("signoff_fast.rpt"), "slow")


def test_missing_report_fails(tmp_path):
    with pytest.raises(ReportError, match="missing"):
        read_text(tmp_path / "signoff_slow.rpt")


# ── Detailed routing ──────────────────────────────────────────────────────

def test_route_violations_counted():
    assert route_violations(case("5_route_drc.rpt"), case("5_2_route.log")) == 2


def test_clean_route_reads_zero():
    log = case("5_2_route.log").replace("= 2.", "= 0.")
    assert route_violations("", log) == 0


def test_route_log_without_count_fails():
    with pytest.raises(ReportError, match="no violation count"):
        route_violations("", "[INFO DRT-0198] Complete detail routing.\n")


def test_route_report_and_log_disagree_fails():
    with pytest.raises(ReportError, match="log ends"):
        route_violations("", case("5_2_route.log"))


# ── Area and cells ────────────────────────────────────────────────────────

def test_area_and_cells_read():
    text = case("6_report.log")
    assert design_area(text) == pytest.approx(702.0)
    assert cell_count(text) == 5391


def test_final_report_without_area_or_cells_fails():
    with pytest.raises(ReportError):
        design_area("Cell type report:\n  Total  10  2.0\n")
    with pytest.raises(ReportError):
        cell_count("Design area 12 um^2 40% utilization.\n")
