import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from iguzero.flow_report import (ReportError, Violations, corner_slacks, derates, read_text, route_violations,
                                 slack_figures)

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
BENCH = ROOT / "benches" / "flow.py"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)

KNOWN = {
    ("slow", "setup"): 1.6797,
    ("slow", "hold"): 0.6257,
    ("fast", "setup"): 3.8958,
    ("fast", "hold"): 0.1668,
}


def corners_case():
    return (CASES / "flow_corners.rpt").read_text()


def sections(text):
    """The report cut before each section's rule, so that sections can be dropped or reordered."""
    parts = re.split(r"\n(?====)", text)
    return parts[0], parts[1:]


def replace_once(text, old, new):
    assert text.count(old) >= 1
    return text.replace(old, new, 1)


# CORNER SLACK

def test_known_report():
    assert corner_slacks(corners_case()) == KNOWN


def test_figure_names():
    figures = slack_figures(corner_slacks(corners_case()))
    assert figures == {"setup_slow_ns": 1.6797, "setup_fast_ns": 3.8958,
                       "hold_slow_ns": 0.6257, "hold_fast_ns": 0.1668}


def test_section_order_does_not_matter():
    head, parts = sections(corners_case())
    assert len(parts) == 4
    assert corner_slacks(head + "\n" + "\n".join(reversed(parts))) == KNOWN


@pytest.mark.parametrize("order", ["as written", "reversed"])
def test_worst_group_in_either_order(order):
    rows = ["path delay                              8.9254", "clk4                                   -0.4100"]
    if order == "reversed":
        rows.reverse()
    text = corners_case().replace(
        "path delay                              8.9254\nclk4                                    1.6797",
        "\n".join(rows), 1)
    text = replace_once(text, "worst slack max 1.6797", "worst slack max -0.4100")
    assert corner_slacks(text)[("slow", "setup")] == -0.41


@pytest.mark.parametrize("old, new", [
    ("worst slack max 1.6797", "worst slack min 1.6797"),
    ("Path Type: max\nCorner: slow", "Path Type: min\nCorner: slow"),
    ("Path Type: max\nCorner: slow", "Path Type: max\nCorner: fast"),
    ("corner fast hold", "corner fast setup"),
])
def test_swapped_check_or_corner_fails(old, new):
    with pytest.raises(ReportError):
        corner_slacks(replace_once(corners_case(), old, new))


@pytest.mark.parametrize("old, new", [
    ("worst slack max 1.6797", "worst slack max abc"),
    ("worst slack max 1.6797", "worst slack max nan"),
    ("worst slack max 1.6797", "worst slack max 1000000000000000019884624838656.0000"),
    ("worst slack max 1.6797", "worst slack max 2.5000"),
    ("worst slack max 1.6797\n", ""),
    ("worst slack max 1.6797", "worst slack max 1.6797\nworst slack max 1.6797"),
    ("worst slack max 1.6797", "[ERROR STA-0562] report_worst_slack -corner is not a known keyword or flag."),
    ("clk4                                    1.6797", "clk4                                    x.y"),
    ("Group                                    Slack\n----------------------------------------------\nclk4"
     "                                    0.6257\n", "No paths found.\n"),
    ("corner slow hold", "corner slow hold\nworst slack min 0.6257"),
    ("corner slow hold", "corner slow setup"),
    ("corner slow setup", "corner slow timing"),
])
def test_garbled_report_fails(old, new):
    with pytest.raises(ReportError):
        corner_slacks(replace_once(corners_case(), old, new))


@pytest.mark.parametrize("text", ["", "worst slack max 1.6797\n"])
def test_empty_report_fails(text):
    with pytest.raises(ReportError):
        corner_slacks(text)


def test_missing_report_fails(tmp_path):
    with pytest.raises(ReportError):
        read_text(tmp_path / "6_corners.rpt", "corner report")


@pytest.mark.parametrize("dropped", ["corner fast setup", "corner fast hold", "corner slow hold"])
def test_missing_corner_fails(dropped):
    head, parts = sections(corners_case())
    kept = [part for part in parts if dropped not in part]
    assert len(kept) == 3
    slacks = corner_slacks(head + "\n" + "\n".join(kept))
    with pytest.raises(ReportError):
        slack_figures(slacks)


# ROUTING VIOLATIONS

def test_clean_route():
    violations = route_violations((CASES / "flow_route.log").read_text(), "")
    assert violations == Violations(routing=0, antenna=0)
    assert violations.total == 0


def test_route_with_violations():
    violations = route_violations((CASES / "flow_route_violations.log").read_text(),
                                  (CASES / "flow_route_drc.rpt").read_text())
    assert violations == Violations(routing=2, antenna=1)
    assert violations.total == 3


@pytest.mark.parametrize("log, drc", [
    ("flow_route_violations.log", None),
    ("flow_route.log", "flow_route_drc.rpt"),
])
def test_log_and_report_must_agree(log, drc):
    drc_text = (CASES / drc).read_text() if drc else ""
    with pytest.raises(ReportError):
        route_violations((CASES / log).read_text(), drc_text)


@pytest.mark.parametrize("pattern, new", [
    (r"\[INFO DRT-0199\].*\n", ""),
    (r"Number of violations = 0\.", "Number of violations = many."),
    (r"\[INFO DRT-0198\].*\n", ""),
    (r"\[INFO ANT-0002\].*\n", ""),
    (r"Design area", "[ERROR DRT-0073] No access point for _41_/A.\nDesign area"),
])
def test_unreadable_routing_log_fails(pattern, new):
    log = (CASES / "flow_route.log").read_text()
    changed = re.sub(pattern, new, log)
    assert changed != log
    with pytest.raises(ReportError):
        route_violations(changed, "")


def test_unreadable_drc_report_fails():
    drc = (CASES / "flow_route_drc.rpt").read_text().replace("\tbbox", "\tbox", 1)
    with pytest.raises(ReportError):
        route_violations((CASES / "flow_route_violations.log").read_text(), drc)


# DERATES

def test_derates():
    assert derates((CASES / "flow_final.sdc").read_text()) == {"early": 0.95, "late": 1.05}


@pytest.mark.parametrize("old, new", [
    ("set_timing_derate -late 1.0500\n", ""),
    ("set_timing_derate -early 0.9500\n", ""),
    ("set_timing_derate -late 1.0500", "set_timing_derate -late -cell_delay 1.0500"),
])
def test_missing_or_unread_derate_fails(old, new):
    with pytest.raises(ReportError):
        derates(replace_once((CASES / "flow_final.sdc").read_text(), old, new))


# BENCH

def run_bench(tmp_path, environment):
    environment = dict(environment, SIGNOFF_DIR=str(tmp_path))
    return subprocess.run([sys.executable, str(BENCH)], capture_output=True, text=True, timeout=60,
                          env=environment)


def test_missing_tool_fails(tmp_path):
    result = run_bench(tmp_path, {"PATH": str(tmp_path), "FLOW_HOME": os.environ.get("FLOW_HOME", "")})
    assert result.returncode != 0
    assert FIGURE.findall(result.stdout) == []


def test_missing_flow_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "FLOW_HOME"}
    result = run_bench(tmp_path, environment)
    assert result.returncode != 0
    assert FIGURE.findall(result.stdout) == []
