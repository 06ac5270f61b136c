#!/usr/bin/env python3
"""Sequencer RTL against its reference model in Icarus."""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from iguzero.tools import BenchError, tool  # noqa: E402

TESTBENCH = ROOT / "tests" / "logic" / "sequencer_tb.sv"
MODEL = ROOT / "tests" / "logic" / "sequencer_model.sv"
SUMMARY = re.compile(r"^SUMMARY checks (\d+) failures (\d+) unknown_outputs (\d+)$")
MINIMUM_CHECKS = 1000
TIMEOUT_S = 300


def execute(command, folder, log):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{Path(command[0]).name} ran longer than {TIMEOUT_S} s") from None
    (folder / log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.stderr.write(result.stdout + result.stderr)
        raise BenchError(f"{Path(command[0]).name} exited with {result.returncode}")
    return result.stdout


def summary(output):
    lines = [line.strip() for line in output.splitlines() if line.strip().startswith("SUMMARY")]
    if not lines:
        raise BenchError("the testbench printed no summary")
    if len(lines) > 1:
        raise BenchError("the testbench printed more than one summary")
    match = SUMMARY.match(lines[0])
    if match is None:
        raise BenchError(f"cannot read the summary '{lines[0]}'")
    checks, failures, unknown_outputs = (int(group) for group in match.groups())
    if checks < MINIMUM_CHECKS:
        raise BenchError(f"the testbench ran only {checks} checks")
    return checks, failures, unknown_outputs


def simulate(rtl, folder):
    iverilog = tool("iverilog")
    vvp = tool("vvp")
    if not rtl.is_file():
        raise BenchError(f"there is no file {rtl}")

    image = folder / "logic.vvp"
    execute([iverilog, "-g2012", "-o", str(image), "-s", "sequencer_tb",
             str(TESTBENCH), str(MODEL), str(rtl)], folder, "logic_compile.log")
    output = execute([vvp, "-n", str(image)], folder, "logic_run.log")

    for line in output.splitlines():
        if line.startswith("mismatch"):
            print(line)
    return summary(output)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", type=Path, default=ROOT / "rtl" / "sequencer.sv")
    arguments = parser.parse_args()

    try:
        if os.environ.get("SIGNOFF_DIR"):
            checks, failures, unknown_outputs = simulate(arguments.rtl.resolve(), Path(os.environ["SIGNOFF_DIR"]))
        else:
            with tempfile.TemporaryDirectory() as folder:
                checks, failures, unknown_outputs = simulate(arguments.rtl.resolve(), Path(folder))
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    print(f"{checks} checks")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown_outputs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
