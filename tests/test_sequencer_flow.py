# -----------------------------------------------------------------------------
# test_sequencer_flow.py    slack and DRC readout of the sequencer flow
# -----------------------------------------------------------------------------
from pathlib import Path

import pytest

from gislatch import sequencer_flow
from gislatch.sequencer_flow import FlowError, corner_slack, route_violations

CASES = Path(__file__).parent / "cases"


def report(slow_setup, slow_hold, fast_setup, fast_hold, order=("slow", "fast")):
    values = {"slow": (slow_setup, slow_hold), "fast": (fast_setup, fast_hold)}
    return "".join(f"corner {corner} setup slack {values[corner][0]} ns at row[1]\n"
                   f"corner {corner} hold slack {values[corner][1]} ns at dq[3]$_DFF_PN0_/D\n"
                   for corner in order)


# ---------------------------------------------------------------------------
# Slack
# ---------------------------------------------------------------------------

def test_routed_report():
    setup, hold = corner_slack((CASES / "sequencer_corner_slack.rpt").read_text())
    assert setup == pytest.approx(-0.3119)
    assert hold == pytest.approx(-0.2017)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_of_both_corners(order):
    assert corner_slack(report(1.25, 0.40, 2.50, 0.20, order)) == (1.25, 0.20)
    assert corner_slack(report(2.50, 0.20, 1.25, 0.40, order)) == (1.25, 0.20)


def test_negative_slack_keeps_its_sign():
    assert corner_slack(report(-0.5, 0.1, 0.3, -0.25)) == (-0.5, -0.25)


@pytest.mark.parametrize("text", [
    report(1.0, 0.1, 1.0, 0.1).replace("corner fast hold", "corner fast  hold"),
    report(1.0, 0.1, 1.0, 0.1).replace("0.1 ns", "nan? ns", 1),
    report(1.0, 0.1, 1.0, 0.1).replace("0.1 ns", "INF ns", 1),
    report(1.0, 0.1, 1.0, 0.1).replace("1.0 ns", "1.0", 1),
    report(1.0, 0.1, 1.0, 0.1) + "worst slack max 1.0\n",
])
def test_garbled_slack_fails(text):
    with pytest.raises(FlowError):
        corner_slack(text)


def test_missing_corner_fails():
    text = "".join(line + "\n" for line in report(1.0, 0.1, 2.0, 0.2).splitlines()
                   if "fast hold" not in line)
    with pytest.raises(FlowError, match="hold at fast"):
        corner_slack(text)
    with pytest.raises(FlowError):
        corner_slack("")


def test_repeated_corner_fails():
    with pytest.raises(FlowError, match="twice"):
        corner_slack(report(1.0, 0.1, 2.0, 0.2) + "corner slow setup slack 3.0 ns at le\n")


# ---------------------------------------------------------------------------
# Routing violations
# ---------------------------------------------------------------------------

def test_violations_counted():
    assert route_violations((CASES / "sequencer_route_drc.rpt").read_text()) == 3


def test_clean_route_is_empty():
    assert route_violations("") == 0


def test_garbled_drc_report_fails():
    text = (CASES / "sequencer_route_drc.rpt").read_text()
    with pytest.raises(FlowError):
        route_violations("Number of violations = 0\n")
    with pytest.raises(FlowError):
        route_violations("\tsrcs: net12 VSS\n" + text)
    with pytest.raises(FlowError):
        route_violations(text.replace("violation type: Cut", "violation: Cut"))


# ---------------------------------------------------------------------------
# Missing reports
# ---------------------------------------------------------------------------

def test_missing_reports_fail(tmp_path, monkeypatch):
    monkeypatch.setattr("sys.argv", ["sequencer_flow", "--work", str(tmp_path), "--reports-only"])
    with pytest.raises(FlowError, match="final report"):
        sequencer_flow.main()

    reports = tmp_path / "orfs" / "reports" / sequencer_flow.STAGE
    reports.mkdir(parents=True)
    (reports / "6_finish.rpt").write_text("finish report_wns\n")
    (reports / "6_corner_slack.rpt").write_text((CASES / "sequencer_corner_slack.rpt").read_text())
    with pytest.raises(FlowError, match="5_route_drc.rpt is missing"):
        sequencer_flow.main()
