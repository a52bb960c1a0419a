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
# Worst slack
# --------------------------------------------------------------------------

def test_slack_setup_worse():
    assert flow.worst_slack(case("flow_timing_setup_worse.log")) == pytest.approx(-0.1234)


def test_slack_hold_worse():
    assert flow.worst_slack(case("flow_timing_hold_worse.log")) == pytest.approx(-0.0237)


def test_slack_either_order():
    for setup, hold in ((0.5, 0.25), (0.25, 0.5)):
        text = f"worst slack max {setup}\nworst slack min {hold}\n"
        assert flow.worst_slack(text) == 0.25


def test_slack_infinite_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_slack(case("flow_timing_garbled.log"))


def test_slack_missing_check_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_slack("worst slack max 1.0\n")


def test_slack_repeated_check_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_slack("worst slack max 1.0\nworst slack max 2.0\nworst slack min 0.5\n")


# --------------------------------------------------------------------------
# Routing DRC
# --------------------------------------------------------------------------

def test_drc_two_entries():
    assert flow.route_drc_count(case("flow_drc_two.rpt")) == 2


def test_drc_empty_report_is_clean():
    assert flow.route_drc_count(case("flow_drc_clean.rpt")) == 0


def test_drc_entry_without_box_fails():
    with pytest.raises(flow.FlowError):
        flow.route_drc_count(case("flow_drc_garbled.rpt"))


def test_drc_stray_text_fails():
    with pytest.raises(flow.FlowError):
        flow.route_drc_count("Number of violations = 0\n")


# --------------------------------------------------------------------------
# Antennas
# --------------------------------------------------------------------------

def test_antenna_pins_counted():
    assert flow.antenna_count(case("flow_antennas.log")) == 3


def test_antenna_clean():
    assert flow.antenna_count(case("flow_antennas_clean.log")) == 0


def test_antenna_missing_count_fails():
    with pytest.raises(flow.FlowError):
        flow.antenna_count("[INFO ANT-0002] Found 0 net violations.\n")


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
