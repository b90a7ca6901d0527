# ============================================================================
# test_flow.py  Slack and violations read from the stock flow
# ============================================================================
import stat
from pathlib import Path

import pytest

import flow
from flow import FlowError

CASES = Path(__file__).resolve().parent / "cases"
SLACK = (CASES / "flow_corner_slack.rpt").read_text()
ROUTE = (CASES / "flow_route.json").read_text()


def sections(text):
    """The report split at its corner titles, each part with its title."""
    parts = text.split("\nCorner: ")
    return [parts[0]] + ["\nCorner: " + part for part in parts[1:]]


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
def test_corner_slacks_know_their_answer():
    slacks = flow.corner_slacks(SLACK)
    assert slacks == {("slow", "setup"): pytest.approx(12.3456), ("slow", "hold"): pytest.approx(0.2465),
                      ("fast", "setup"): pytest.approx(30.5), ("fast", "hold"): pytest.approx(0.1546)}
    assert flow.worst_slacks(slacks) == pytest.approx((12.3456, 0.1546))


def test_negative_slack_keeps_its_sign():
    text = SLACK.replace("clk                                     0.1546",
                         "clk                                    -0.0312")
    assert flow.worst_slacks(flow.corner_slacks(text))[1] == pytest.approx(-0.0312)


def test_route_violations_know_their_answer():
    assert flow.route_violations(ROUTE) == 3


# ----------------------------------------------------------------------------
# Worst picked in both orders
# ----------------------------------------------------------------------------
def test_worst_group_in_both_orders():
    swapped = SLACK.replace("asynchronous                           37.9813\nclk                                    12.3456",
                            "clk                                    12.3456\nasynchronous                           37.9813")
    assert swapped != SLACK
    for text in (SLACK, swapped):
        assert flow.corner_slacks(text)["slow", "setup"] == pytest.approx(12.3456)


def test_worst_corner_in_both_orders():
    head, slow_setup, slow_hold, fast_setup, fast_hold = sections(SLACK)
    reordered = head + fast_setup.rstrip("\n") + "\n" + fast_hold + slow_setup.rstrip("\n") + "\n" + slow_hold
    for text in (SLACK, reordered):
        assert flow.worst_slacks(flow.corner_slacks(text)) == pytest.approx((12.3456, 0.1546))
    assert flow.worst_slacks({("slow", "setup"): 2.0, ("fast", "setup"): 1.0,
                              ("slow", "hold"): 0.1, ("fast", "hold"): 0.3}) == pytest.approx((1.0, 0.1))


# ----------------------------------------------------------------------------
# Missing and garbled reports
# ----------------------------------------------------------------------------
def test_missing_corner_fails():
    head, slow_setup, slow_hold, fast_setup, fast_hold = sections(SLACK)
    with pytest.raises(FlowError, match="hold slack at the fast corner"):
        flow.corner_slacks(head + slow_setup + slow_hold + fast_setup)


def test_empty_section_fails():
    text = SLACK.replace("asynchronous                            0.7418\nclk                                     0.1546\n", "")
    with pytest.raises(FlowError, match="hold slack at the fast corner"):
        flow.corner_slacks(text)


def test_garbled_slack_fails():
    with pytest.raises(FlowError, match="no slack"):
        flow.corner_slacks(SLACK.replace("30.5000", "30.5OOO"))
    with pytest.raises(FlowError, match="unparsed"):
        flow.corner_slacks(SLACK.replace("clk                                    30.5000", "clk 30.5000 (MET)"))
    with pytest.raises(FlowError, match="unknown section"):
        flow.corner_slacks(SLACK.replace("Corner: fast hold", "Corner: fast removal"))


def test_missing_or_garbled_route_count_fails():
    with pytest.raises(FlowError, match="no count"):
        flow.route_violations(ROUTE.replace('"detailedroute__route__drc_errors": 3,', ""))
    with pytest.raises(FlowError, match="no count"):
        flow.route_violations(ROUTE.replace('"detailedroute__route__drc_errors": 3', '"detailedroute__route__drc_errors": "3"'))
    with pytest.raises(FlowError, match="unreadable"):
        flow.route_violations(ROUTE[:60])


# ----------------------------------------------------------------------------
# Whole bench without the flow
# ----------------------------------------------------------------------------
def fake_root(tmp_path, script):
    """A project root whose flow script is the given shell text."""
    root = tmp_path / "root"
    (root / "flow").mkdir(parents=True)
    runner = root / "flow" / "run_flow.sh"
    runner.write_text("#!/usr/bin/env bash\n" + script)
    runner.chmod(runner.stat().st_mode | stat.S_IXUSR)
    return root


def test_failed_flow_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(flow, "ROOT", fake_root(tmp_path, "exit 2\n"))
    assert flow.main([str(tmp_path / "run")]) != 0
    assert "=" not in capsys.readouterr().out


def test_missing_report_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(flow, "ROOT", fake_root(tmp_path, "mkdir -p \"$1\"\n"))
    assert flow.main([str(tmp_path / "run")]) != 0
    assert "=" not in capsys.readouterr().out


def test_bench_prints_the_three_figures(tmp_path, monkeypatch, capsys):
    script = (f'reports="$1/reports/{flow.STAGES}"\nlogs="$1/logs/{flow.STAGES}"\n'
              'mkdir -p "$reports" "$logs"\n'
              f'cp {CASES / "flow_corner_slack.rpt"} "$reports/6_corner_slack.rpt"\n'
              f'cp {CASES / "flow_route.json"} "$logs/5_2_route.json"\n')
    monkeypatch.setattr(flow, "ROOT", fake_root(tmp_path, script))
    assert flow.main([str(tmp_path / "run")]) == 0
    assert capsys.readouterr().out.split("\n") == [
        "setup_slack_ns = 12.3456", "hold_slack_ns = 0.1546", "route_violations = 3", ""]
