"""Figures of the routed logic from its reports"""

from pathlib import Path

import pytest

from rawhide.flowreport import FlowReportError, figures, read_sections, route_violations

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def text(name):
    return (CASES / name).read_text()


def reports(slow=None, fast=None):
    return {"slow": slow or text("slow.rpt"), "fast": fast or text("fast.rpt")}


def with_slacks(corner, setup, hold):
    """A recorded report with its slacks replaced"""
    lines = []
    for line in text(f"{corner}.rpt").splitlines():
        if line.startswith("setup_ns"):
            line = f"setup_ns = {setup}"
        elif line.startswith("hold_ns"):
            line = f"hold_ns = {hold}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def test_known_answer():
    found = figures(reports(), text("route_log.txt"))
    assert found["setup_slack_ns"] == pytest.approx(-202.8456)
    assert found["hold_slack_ns"] == pytest.approx(-5.7177)
    assert found["derate_pct"] == pytest.approx(5.0)
    assert found["route_drc"] == 7
    assert found["antenna_violations"] == 0
    assert found["open_nets"] == 189517
    assert found["violations"] == 7 + 189517


def test_positive_slack_keeps_its_sign():
    found = figures(reports(with_slacks("slow", "0.4210", "0.0850"), with_slacks("fast", "1.2000", "0.0300")),
                    text("route_log.txt"))
    assert found["setup_slack_ns"] == pytest.approx(0.4210)
    assert found["hold_slack_ns"] == pytest.approx(0.0300)


@pytest.mark.parametrize("slow_worse", [True, False])
def test_worst_corner_in_either_order(slow_worse):
    worse, better = ("-0.2000", "0.0100"), ("0.3000", "0.1500")
    slow, fast = (worse, better) if slow_worse else (better, worse)
    found = figures(reports(with_slacks("slow", *slow), with_slacks("fast", *fast)), text("route_log.txt"))
    assert found["setup_slack_ns"] == pytest.approx(-0.2)
    assert found["hold_slack_ns"] == pytest.approx(0.01)


def test_missing_timing_section_fails():
    with pytest.raises(FlowReportError, match=r"\[timing fast\] is missing"):
        figures(reports(fast=text("fast_no_timing.rpt")), text("route_log.txt"))


def test_missing_corner_fails():
    with pytest.raises(FlowReportError, match="fast corner"):
        figures({"slow": text("slow.rpt")}, text("route_log.txt"))


@pytest.mark.parametrize("section", ["antennas", "opens", "derate slow"])
def test_missing_count_or_derate_fails(section):
    kept, skipping = [], False
    for line in text("slow.rpt").splitlines():
        if line.startswith("["):
            skipping = line == f"[{section}]"
        if not skipping:
            kept.append(line)
    with pytest.raises(FlowReportError, match="missing"):
        figures(reports(slow="\n".join(kept)), text("route_log.txt"))


def test_route_log_without_count_fails():
    with pytest.raises(FlowReportError, match="no count"):
        route_violations("[INFO DRT-0198] Complete detail routing.\n")


def test_last_route_count_is_taken():
    assert route_violations(text("route_log.txt")) == 7


def test_missing_derate_kind_fails():
    partial = text("slow.rpt").replace("late_net_delay = 1.0500\n", "")
    with pytest.raises(FlowReportError, match="late_net_delay"):
        figures(reports(slow=partial), text("route_log.txt"))


def test_unreadable_line_fails():
    with pytest.raises(FlowReportError, match="cannot read"):
        read_sections("[timing slow]\nsetup_ns: 0.1\n")


def test_corners_disagreeing_on_antennas_fail():
    changed = text("fast.rpt").replace("[antennas]\nviolations = 0", "[antennas]\nviolations = 3")
    with pytest.raises(FlowReportError, match="disagree"):
        figures(reports(fast=changed), text("route_log.txt"))
