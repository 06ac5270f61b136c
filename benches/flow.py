#!/usr/bin/env python3
"""The sequencer through the kit's stock OpenROAD flow, and its slack and violations."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from iguzero.flow_report import (ReportError, corner_slacks, derates, read_text,  # noqa: E402
                                 route_violations, slack_figures)
from iguzero.tools import BenchError, tool  # noqa: E402

SCRIPT = ROOT / "flow" / "run.sh"
DESIGN = Path("sky130hd") / "sequencer" / "base"
DERATE = 0.05
# The flow's work is capped by its iteration counts in flow/config.mk. This limit only
# stops a tool that hangs, at about twenty times the normal run.
TIMEOUT_S = 1800


def run_flow(folder):
    for name in ("make", "yosys", "openroad", "klayout"):
        tool(name)
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise BenchError("FLOW_HOME does not point at the ORFS flow")
    if not os.environ.get("PDK_ROOT"):
        raise BenchError("PDK_ROOT is not set")

    # STALE RESULTS
    # ORFS skips every step whose outputs look newer than its inputs, so a stale run
    # folder would be reported again. It is removed first.
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    log = folder / "flow.log"
    try:
        with open(log, "w") as output:
            result = subprocess.run([tool("sh"), str(SCRIPT), str(folder)], cwd=ROOT, stdout=output,
                                    stderr=subprocess.STDOUT, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"the flow ran longer than {TIMEOUT_S} s") from None
    if result.returncode != 0:
        sys.stderr.write("".join(log.read_text(errors="replace").splitlines(keepends=True)[-40:]))
        raise BenchError(f"the flow exited with {result.returncode}, see {log}")


def read_results(folder):
    results = folder / "results" / DESIGN
    reports = folder / "reports" / DESIGN
    logs = folder / "logs" / DESIGN
    for name in ("6_final.odb", "6_final.gds", "6_final.spef"):
        if not (results / name).is_file():
            raise BenchError(f"the flow wrote no {name}")

    factors = derates(read_text(results / "6_final.sdc", "routed SDC"))
    if factors["early"] > 1 - DERATE + 1e-9 or factors["late"] < 1 + DERATE - 1e-9:
        raise BenchError(f"the routed SDC derates by {factors}, less than {DERATE:.0%}")

    slacks = slack_figures(corner_slacks(read_text(reports / "6_corners.rpt", "corner report")))
    violations = route_violations(read_text(logs / "5_2_route.log", "routing log"),
                                  read_text(reports / "5_route_drc.rpt", "DRC report"))
    return slacks, violations


def main():
    if os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve() / "flow"
    else:
        folder = ROOT / "build" / "flow"
    try:
        run_flow(folder)
        slacks, violations = read_results(folder)
    except (BenchError, ReportError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for check in ("setup", "hold"):
        for corner in ("slow", "fast"):
            print(f"worst {check} slack at the {corner} corner: {slacks[f'{check}_{corner}_ns']:.3f} ns")
    print(f"routing DRC violations: {violations.routing}, nets breaking the antenna rule: {violations.antenna}")
    for name, value in slacks.items():
        print(f"{name} = {value:.4f}")
    print(f"violations = {violations.total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
