import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from scripts import flow_report

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
STA = (CASES / "flow_sta.log").read_text()


def text(name):
    return (CASES / name).read_text()


def with_slacks(slow_hold, fast_hold, slow_setup="9154.7393", fast_setup="9155.0342"):
    """The known OpenSTA log with other clk slacks at each corner."""
    sections = {"slow setup": slow_setup, "slow hold": slow_hold, "fast setup": fast_setup, "fast hold": fast_hold}
    log = STA
    for name, value in sections.items():
        start = log.index(f"begin slack {name}")
        end = log.index("end slack", start)
        body = log[start:end]
        old = next(line for line in body.splitlines() if line.startswith("clk "))
        log = log[:start] + body.replace(old, f"clk {value:>43}") + log[end:]
    return log


def test_known_answer():
    slacks = flow_report.corner_slacks(STA)
    assert slacks[("slow", "setup")] == pytest.approx(9154.7393)
    assert slacks[("fast", "hold")] == pytest.approx(0.1265)
    assert flow_report.worst_over_corners(slacks, "setup") == pytest.approx(9154.7393)
    assert flow_report.worst_over_corners(slacks, "hold") == pytest.approx(0.1265)


def test_worst_group_within_a_corner():
    # the asynchronous group's removal slack, 0.3306 ns at fast, is worse than a clk slack of 2 ns
    slacks = flow_report.corner_slacks(with_slacks("2.0", "2.0"))
    assert slacks[("fast", "hold")] == pytest.approx(0.3306)
    assert slacks[("slow", "hold")] == pytest.approx(0.8161)


@pytest.mark.parametrize("slow, fast, worst", [("-0.0500", "0.1265", -0.05), ("0.1265", "-0.0500", -0.05)])
def test_worst_hold_of_two_corners_in_both_orders(slow, fast, worst):
    slacks = flow_report.corner_slacks(with_slacks(slow, fast))
    assert flow_report.worst_over_corners(slacks, "hold") == pytest.approx(worst)


@pytest.mark.parametrize("slow, fast, worst", [("-3.5000", "12.0000", -3.5), ("12.0000", "-3.5000", -3.5)])
def test_worst_setup_of_two_corners_in_both_orders(slow, fast, worst):
    slacks = flow_report.corner_slacks(with_slacks("0.3004", "0.1265", slow, fast))
    assert flow_report.worst_over_corners(slacks, "setup") == pytest.approx(worst)


def test_missing_corner_fails():
    start = STA.index("begin slack fast hold")
    with pytest.raises(flow_report.FlowError, match="fast hold"):
        flow_report.corner_slacks(STA[:start])


@pytest.mark.parametrize("value", ["INF", "-", "0.12.5"])
def test_garbled_slack_fails(value):
    with pytest.raises(flow_report.FlowError, match="garbled"):
        flow_report.corner_slacks(with_slacks(value, "0.1265"))


def test_no_paths_fails():
    start = STA.index("begin slack slow setup")
    end = STA.index("end slack", start)
    log = STA[:start] + "begin slack slow setup\nNo paths found.\n" + STA[end:]
    with pytest.raises(flow_report.FlowError, match="header"):
        flow_report.corner_slacks(log)


def test_annotation_passes_dangling_drivers_only():
    flow_report.check_annotation(STA)
    with pytest.raises(flow_report.FlowError, match="clkload1/Y"):
        flow_report.check_annotation(STA.replace("dangling clkload1/Y\n", ""))
    with pytest.raises(flow_report.FlowError, match="counted"):
        flow_report.check_annotation(STA.replace("Found 2 unannotated", "Found 3 unannotated"))
    with pytest.raises(flow_report.FlowError, match="annotation"):
        flow_report.check_annotation(STA.replace("begin annotation", "begin other"))


def test_unconstrained_endpoints_fail():
    flow_report.check_constraints(STA)
    log = STA.replace("begin constraints\n", "begin constraints\nWarning: There are 3 unconstrained endpoints.\n")
    with pytest.raises(flow_report.FlowError, match="unconstrained"):
        flow_report.check_constraints(log)


def test_clean_route():
    assert flow_report.violations(text("flow_route_clean.log"), "") == (0, 0)


def test_route_and_antenna_violations():
    # the last router pass leaves 2, the last antenna check 1 net (2 pins)
    assert flow_report.violations(text("flow_route_violations.log"), text("flow_route_drc.rpt")) == (2, 1)


def test_drc_report_must_agree_with_the_router():
    with pytest.raises(flow_report.FlowError, match="lists 2"):
        flow_report.violations(text("flow_route_clean.log"), text("flow_route_drc.rpt"))


@pytest.mark.parametrize("old, new, message", [
    ("Number of violations = 0.", "Number of violations = none.", "garbled violation"),
    ("[INFO DRT-0199]", "[INFO DRT-0000]", "no violation count"),
    ("Found 0 net violations.", "Found some net violations.", "garbled antenna net"),
    ("[INFO ANT-0001]", "[INFO ANT-9999]", "no antenna pin"),
])
def test_garbled_or_missing_route_counts_fail(old, new, message):
    with pytest.raises(flow_report.FlowError, match=message):
        flow_report.violations(text("flow_route_clean.log").replace(old, new), "")


def test_missing_routed_design_fails(tmp_path):
    flow = tmp_path / "flow"
    stage = flow / "results" / flow_report.STAGE
    stage.mkdir(parents=True)
    for name in ("6_final.sdc", "6_final.spef"):
        (stage / name).write_text("")
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "flow_report.py"), "--flow", str(flow),
                             "--work", str(tmp_path / "work")], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "6_final.odb" in result.stderr
    assert "setup_slack_ns" not in result.stdout


def test_missing_route_report_fails(tmp_path):
    flow = tmp_path / "flow"
    stage = flow / "results" / flow_report.STAGE
    stage.mkdir(parents=True)
    for name in ("6_final.odb", "6_final.sdc", "6_final.spef"):
        (stage / name).write_text("")
    logs = flow / "logs" / flow_report.STAGE
    logs.mkdir(parents=True)
    shutil.copy(CASES / "flow_route_clean.log", logs / "5_2_route.log")
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "flow_report.py"), "--flow", str(flow),
                             "--work", str(tmp_path / "work")], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "5_route_drc.rpt" in result.stderr
