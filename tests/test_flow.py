# ----------------------------------------------------------------------------
# tests/test_flow.py
# Report parsing and set-up of the flow bench
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sortail import flow                                          # noqa: E402
from sortail.flow import (FlowError, parse_route_violations, parse_slacks,  # noqa: E402
                          read_report, worst)

CASES = Path(__file__).parent / "cases"


def case(name):
    return read_report(CASES / name)


# ---------------------------------------------------------------- route

def test_route_takes_last_iteration():
    assert parse_route_violations(case("flow_route_good.log")) == 0


def test_route_counts_what_is_left():
    assert parse_route_violations(case("flow_route_left.log")) == 3


@pytest.mark.parametrize("name", ["flow_route_garbled.log", "flow_route_unfinished.log"])
def test_route_garbled_or_unfinished_fails(name):
    with pytest.raises(FlowError):
        parse_route_violations(case(name))


def test_route_empty_log_fails():
    with pytest.raises(FlowError):
        parse_route_violations("")


# ---------------------------------------------------------------- slack

def test_slack_good_report():
    slacks = parse_slacks(case("flow_slack_good.rpt"))
    assert len(slacks) == 6
    assert slacks["max", "CSB"] == 0.1983
    assert slacks["min", "asynchronous"] == 0.5683


@pytest.mark.parametrize("name", ["flow_slack_good.rpt", "flow_slack_reversed.rpt"])
def test_slack_worst_in_either_order(name):
    slacks = parse_slacks(case(name))
    assert worst(slacks, "max") == 0.1608
    assert worst(slacks, "min") == 0.5683


def test_slack_negative_is_kept():
    slacks = parse_slacks(case("flow_slack_negative.rpt"))
    assert worst(slacks, "max") == -0.042
    assert worst(slacks, "min") == -0.013


@pytest.mark.parametrize("name, reason", [
    ("flow_slack_garbled.rpt", "garbled"),
    ("flow_slack_infinite.rpt", "unconstrained"),
    ("flow_slack_no_paths.rpt", "no paths"),
    ("flow_slack_short.rpt", "no slack reported"),
])
def test_slack_bad_report_fails(name, reason):
    with pytest.raises(FlowError, match=reason):
        parse_slacks(case(name))


@pytest.mark.parametrize("value", ["inf", "INF", "-inf", "nan", "0.1.2"])
def test_slack_non_number_fails(value):
    text = case("flow_slack_good.rpt").replace("slack min SCK 0.8588", f"slack min SCK {value}")
    with pytest.raises(FlowError):
        parse_slacks(text)


def test_slack_given_twice_fails():
    text = case("flow_slack_good.rpt") + "slack max SCK 0.5\n"
    with pytest.raises(FlowError, match="twice"):
        parse_slacks(text)


def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError, match="missing"):
        read_report(tmp_path / "slack_slow.rpt")


# ---------------------------------------------------------------- set-up

def test_work_folder_follows_signoff(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert flow.work_folder() == tmp_path
    monkeypatch.delenv("SIGNOFF_DIR")
    assert flow.work_folder() == ROOT / "build" / "flow"


@pytest.mark.parametrize("home", ["", None])
def test_empty_home_gets_a_work_folder(monkeypatch, tmp_path, home):
    monkeypatch.setenv("FLOW_HOME", "/flow")
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    monkeypatch.setattr(flow.shutil, "which", lambda tool: f"/bin/{tool}")
    if home is None:
        monkeypatch.delenv("HOME", raising=False)
    else:
        monkeypatch.setenv("HOME", home)
    environment = flow.flow_environment(tmp_path)
    assert environment["HOME"] == str(tmp_path / "home")
    assert environment["WORK_HOME"] == str(tmp_path)


def test_missing_tool_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("FLOW_HOME", "/flow")
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    monkeypatch.setattr(flow.shutil, "which", lambda tool: None if tool == "openroad" else "/bin/x")
    with pytest.raises(FlowError, match="openroad"):
        flow.flow_environment(tmp_path)


def test_failing_command_fails(tmp_path):
    with pytest.raises(FlowError, match="exited with 1"):
        flow.run(["false"], tmp_path / "false.log", None, tmp_path)
