# ==========================================================================
# test_flow.py  known answers for the flow's report parsing
# ==========================================================================

import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "flow"))

import sequencer_flow as flow                                      # noqa: E402


def case(name):
    return flow.read_report(CASES / name)


# --------------------------------------------------------------------------
# Known answers
# --------------------------------------------------------------------------

@pytest.mark.parametrize("count, report, expected", [
    (flow.worst_slack,     "flow_timing_setup_worse.log", pytest.approx(-0.1234)),
    (flow.worst_slack,     "flow_timing_hold_worse.log",  pytest.approx(-0.0237)),
    (flow.route_drc_count, "flow_drc_two.rpt",            2),
    (flow.route_drc_count, "flow_drc_clean.rpt",          0),
    (flow.antenna_count,   "flow_antennas.log",           3),
    (flow.antenna_count,   "flow_antennas_clean.log",     0),
])
def test_report_known_answer(count, report, expected):
    assert count(case(report)) == expected


def test_slack_either_order():
    for setup, hold in ((0.5, 0.25), (0.25, 0.5)):
        text = f"worst slack max {setup}\nworst slack min {hold}\n"
        assert flow.worst_slack(text) == 0.25


# --------------------------------------------------------------------------
# Garbled and incomplete reports
# --------------------------------------------------------------------------

@pytest.mark.parametrize("count, report", [
    (flow.worst_slack,     "flow_timing_garbled.log"),      # infinite slack
    (flow.route_drc_count, "flow_drc_garbled.rpt"),         # entry without a box
])
def test_garbled_report_fails(count, report):
    with pytest.raises(flow.FlowError):
        count(case(report))


@pytest.mark.parametrize("count, text", [
    (flow.worst_slack,     "worst slack max 1.0\n"),                                            # no hold
    (flow.worst_slack,     "worst slack max 1.0\nworst slack max 2.0\nworst slack min 0.5\n"),  # setup twice
    (flow.route_drc_count, "Number of violations = 0\n"),                                       # stray text
    (flow.antenna_count,   "[INFO ANT-0002] Found 0 net violations.\n"),                        # no pin count
])
def test_incomplete_text_fails(count, text):
    with pytest.raises(flow.FlowError):
        count(text)


# --------------------------------------------------------------------------
# Missing reports and tools
# --------------------------------------------------------------------------

def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.read_report(tmp_path / "5_route_drc.rpt")


def test_missing_tool_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(flow, "WORK", tmp_path / "flow")
    monkeypatch.setattr(flow.shutil, "which", lambda tool: None if tool == "openroad" else tool)
    with pytest.raises(flow.FlowError, match="openroad"):
        flow.main()
    assert not (tmp_path / "flow").exists()


def test_failed_step_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(flow, "WORK", tmp_path)
    with pytest.raises(flow.FlowError):
        flow.run(["false"], tmp_path / "step.log")
