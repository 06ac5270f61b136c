import math
import re
from dataclasses import dataclass
from pathlib import Path


class ReportError(ValueError):
    pass


CHECKS = {"setup": "max", "hold": "min"}
LARGEST_SLACK_NS = 1e3                          # OpenSTA gives 1e30 where nothing is constrained
AGREEMENT_NS = 1e-3

HEADER = re.compile(r"^corner (\S+) (\S+)$")
WORST = re.compile(r"^worst slack (\S+) (\S+)$")
GROUP_TITLE = re.compile(r"^Group\s+Slack$")
GROUP_ROW = re.compile(r"^(\S.*?)\s+(-?\d+\.\d+)$")
RULE = re.compile(r"^-+$")
PATH_CORNER = re.compile(r"^Corner: (\S+)$")
PATH_TYPE = re.compile(r"^Path Type: (\S+)$")
TOOL_ERROR = re.compile(r"\[ERROR [A-Z]+-\d+\]|^Error:")

ROUTE_DONE = re.compile(r"^\[INFO DRT-0198\] Complete detail routing\.$")
ROUTE_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$")
ANTENNA_COUNT = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$")
MARKER_LINES = ("violation type:", "srcs:", "comment:", "bbox =")
DERATE = re.compile(r"^set_timing_derate\s+(.*)$")


@dataclass
class Violations:
    routing: int                                # markers left by the detailed router
    antenna: int                                # nets that break the antenna rule after routing

    @property
    def total(self):
        return self.routing + self.antenna


def read_text(path, what):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no {what}")
    return path.read_text(errors="replace")


# CORNER SLACK

def corner_slacks(text):
    """Worst slack in ns for each (corner, check) of a corner report, setup from the max paths
    and hold from the min paths."""
    sections = {}
    current = None
    for line in text.splitlines():
        line = line.rstrip()
        if TOOL_ERROR.search(line):
            raise ReportError(f"the report holds a tool error: {line.strip()}")
        match = HEADER.match(line)
        if match:
            current = match.groups()
            if current[1] not in CHECKS:
                raise ReportError(f"unknown check '{current[1]}' for corner {current[0]}")
            if current in sections:
                raise ReportError(f"corner {current[0]} {current[1]} appears twice")
            sections[current] = []
        elif current is not None:
            sections[current].append(line)
    if not sections:
        raise ReportError("the report has no corner section")
    return {key: section_slack(*key, lines) for key, lines in sections.items()}


def section_slack(corner, check, lines):
    name = f"corner {corner} {check}"
    side = CHECKS[check]
    worst = None
    groups = []
    in_groups = False
    for line in lines:
        if in_groups:
            if not line.strip():
                in_groups = False
            elif not RULE.match(line):
                match = GROUP_ROW.match(line)
                if match is None:
                    raise ReportError(f"{name}: cannot read the group line '{line}'")
                groups.append(float(match.group(2)))
            continue
        if GROUP_TITLE.match(line):
            if groups:
                raise ReportError(f"{name}: two group tables")
            in_groups = True
        elif line.startswith("worst slack"):
            match = WORST.match(line)
            if match is None:
                raise ReportError(f"{name}: cannot read '{line}'")
            if worst is not None:
                raise ReportError(f"{name}: two worst slacks")
            if match.group(1) != side:
                raise ReportError(f"{name}: the worst slack is of the {match.group(1)} paths, not {side}")
            worst = number(match.group(2), name)
        elif line.startswith("Corner:"):
            match = PATH_CORNER.match(line)
            if match is None or match.group(1) != corner:
                raise ReportError(f"{name}: holds a path of '{line}'")
        elif line.startswith("Path Type:"):
            match = PATH_TYPE.match(line)
            if match is None or match.group(1) != side:
                raise ReportError(f"{name}: holds a path of '{line}'")
        elif line.strip() == "No paths found.":
            raise ReportError(f"{name}: no constrained path")

    if worst is None:
        raise ReportError(f"{name}: no worst slack")
    if not groups:
        raise ReportError(f"{name}: no path group")
    if abs(worst) >= LARGEST_SLACK_NS:
        raise ReportError(f"{name}: worst slack {worst:g} ns means nothing is constrained")
    if abs(min(groups) - worst) > AGREEMENT_NS:
        raise ReportError(f"{name}: worst slack {worst} ns differs from the worst group, {min(groups)} ns")
    return worst


def number(word, name):
    try:
        value = float(word)
    except ValueError:
        raise ReportError(f"{name}: '{word}' is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{name}: the slack is {word}")
    return value


def slack_figures(slacks, corners=("slow", "fast")):
    """The bench's figures, named CHECK_CORNER_ns."""
    figures = {}
    for check in CHECKS:
        for corner in corners:
            if (corner, check) not in slacks:
                raise ReportError(f"the report has no {check} slack at corner {corner}")
            figures[f"{check}_{corner}_ns"] = slacks[(corner, check)]
    return figures


# ROUTING VIOLATIONS

def route_violations(log_text, drc_text):
    """Violations of the routed block from the routing log and the router's DRC report,
    which must agree."""
    counts, antenna, finished = [], [], False
    for line in log_text.splitlines():
        line = line.strip()
        if TOOL_ERROR.search(line):
            raise ReportError(f"the routing log holds a tool error: {line}")
        if ROUTE_DONE.match(line):
            finished = True
        elif line.startswith("[INFO DRT-0199]"):
            match = ROUTE_COUNT.match(line)
            if match is None:
                raise ReportError(f"cannot read '{line}'")
            counts.append(int(match.group(1)))
        elif line.startswith("[INFO ANT-0002]"):
            match = ANTENNA_COUNT.match(line)
            if match is None:
                raise ReportError(f"cannot read '{line}'")
            antenna.append(int(match.group(1)))
    if not finished or not counts:
        raise ReportError("the routing log does not show a finished detailed route")
    if not antenna:
        raise ReportError("the routing log has no antenna check")

    markers = 0
    for line in drc_text.splitlines():
        line = line.strip()
        if not line:
            continue
        if not line.startswith(MARKER_LINES):
            raise ReportError(f"cannot read the DRC report line '{line}'")
        if line.startswith("violation type:"):
            markers += 1
    if markers != counts[-1]:
        raise ReportError(f"the DRC report holds {markers} violations and the routing log {counts[-1]}")
    return Violations(routing=counts[-1], antenna=antenna[-1])


# DERATES

def derates(sdc_text):
    """Global early and late derates of an SDC as written by OpenSTA."""
    found = {}
    for line in sdc_text.splitlines():
        match = DERATE.match(line.strip())
        if match is None:
            continue
        words = match.group(1).split()
        if len(words) != 2 or words[0] not in ("-early", "-late"):
            raise ReportError(f"cannot read '{line.strip()}'")
        side = words[0][1:]
        if side in found:
            raise ReportError(f"two {side} derates")
        found[side] = number(words[1], "set_timing_derate")
    for side in ("early", "late"):
        if side not in found:
            raise ReportError(f"the SDC has no global {side} derate")
    return found
